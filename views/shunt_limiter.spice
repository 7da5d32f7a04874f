.subckt shunt_limiter VOUT VSS TRIM0 TRIM1 TRIM2
XRT2_0 VOUT G2_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_1 G2_0 G2_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_2 G2_1 G2_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_3 G2_2 G2_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_4 G2_3 G2_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_5 G2_4 G2_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_6 G2_5 G2_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT2_7 G2_6 G2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT1_0 G2 G1_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT1_1 G1_0 G1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT1_2 G1_1 G1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT1_3 G1_2 G1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT0_0 G1 G0_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRT0_1 G0_0 G0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU0 G0 T0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU1 T0 T1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU2 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU3 T2 T3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU4 T3 T4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU5 T4 T5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU6 T5 T6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU7 T6 T7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU8 T7 T8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU9 T8 T9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU10 T9 T10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU11 T10 T11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU12 T11 T12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU13 T12 T13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU14 T13 T14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU15 T14 T15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU16 T15 T16 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU17 T16 T17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU18 T17 T18 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU19 T18 T19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU20 T19 T20 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRU21 T20 A VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB0 A B0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB1 B0 B1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB4 B3 B4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB5 B4 B5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB6 B5 B6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB7 B6 B7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB8 B7 B8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB9 B8 B9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB10 B9 B10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB11 B10 B11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB12 B11 B12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB13 B12 B13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB14 B13 B14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRB15 B14 F VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XMSW2 G2 TRIM2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSW1 G1 TRIM1 G2 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSW0 G0 TRIM0 G1 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM1 D A E VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMD F F E VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=1
XRPU0 VOUT P1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRPU1 P1 P2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRPU2 P2 P3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XRPU3 P3 D VSS sky130_fd_pr__res_xhigh_po_0p69 l=80 mult=1 m=1
XMS VSS D VOUT VOUT sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
.ends shunt_limiter
