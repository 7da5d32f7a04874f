v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {shunt_limiter_pair.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l_vout sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 100 0 0 1 {name=l_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l_trim0 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -100 0 0 0 {name=l_trim1 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -100 20 0 0 {name=l_trim2 sig_type=std_logic lab=trim2}
