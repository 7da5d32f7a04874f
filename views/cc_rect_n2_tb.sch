v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cc_rect_n2.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l_rfp sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} -100 0 0 0 {name=l_rfn sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l_vout sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 100 0 0 1 {name=l_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 20 0 1 {name=l_iso sig_type=std_logic lab=iso}
