.subckt cc_rect_n2 RFP RFN VOUT VSS ISO
* ISO: n-well ring of the deep n-wells; no device terminal, kept as a port for LVS
XCCP1 X1 RFP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1
XCCN1 Y1 RFN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1
XMN1_1 X1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 mult=2 m=2
XMN2_1 Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 mult=2 m=2
XMP1_1 X1 Y1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=7 m=7
XMP2_1 Y1 X1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=7 m=7
XCCP2 X2 RFP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1
XCCN2 Y2 RFN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1
XMN1_2 X2 Y2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 mult=2 m=2
XMN2_2 Y2 X2 V1 V1 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 mult=2 m=2
XMP1_2 X2 Y2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=7 m=7
XMP2_2 Y2 X2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=7 m=7
XCH1 V1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=2 m=2
XCST VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=8 m=8
.ends cc_rect_n2
