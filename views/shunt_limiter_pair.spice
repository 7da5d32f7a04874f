.subckt shunt_limiter_pair VOUT VSS TRIM0 TRIM1 TRIM2
XRT2_u0 VOUT RT2_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u1 RT2_0 RT2_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u2 RT2_1 RT2_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u3 RT2_2 RT2_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u4 RT2_3 RT2_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u5 RT2_4 RT2_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u6 RT2_5 RT2_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT2_u7 RT2_6 G2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT1_u0 G2 RT1_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT1_u1 RT1_0 RT1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT1_u2 RT1_1 RT1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT1_u3 RT1_2 G1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT0_u0 G1 RT0_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRT0_u1 RT0_0 G0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u0 G0 RTOP_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u1 RTOP_0 RTOP_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u2 RTOP_1 RTOP_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u3 RTOP_2 RTOP_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u4 RTOP_3 RTOP_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u5 RTOP_4 RTOP_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u6 RTOP_5 RTOP_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u7 RTOP_6 RTOP_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u8 RTOP_7 RTOP_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u9 RTOP_8 RTOP_9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u10 RTOP_9 RTOP_10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u11 RTOP_10 RTOP_11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u12 RTOP_11 RTOP_12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u13 RTOP_12 RTOP_13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u14 RTOP_13 RTOP_14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u15 RTOP_14 RTOP_15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u16 RTOP_15 RTOP_16 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u17 RTOP_16 RTOP_17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u18 RTOP_17 RTOP_18 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u19 RTOP_18 RTOP_19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u20 RTOP_19 RTOP_20 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u21 RTOP_20 RTOP_21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u22 RTOP_21 RTOP_22 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u23 RTOP_22 RTOP_23 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u24 RTOP_23 RTOP_24 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u25 RTOP_24 RTOP_25 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u26 RTOP_25 RTOP_26 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u27 RTOP_26 RTOP_27 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u28 RTOP_27 RTOP_28 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u29 RTOP_28 RTOP_29 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u30 RTOP_29 RTOP_30 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u31 RTOP_30 RTOP_31 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u32 RTOP_31 RTOP_32 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u33 RTOP_32 RTOP_33 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u34 RTOP_33 RTOP_34 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u35 RTOP_34 RTOP_35 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u36 RTOP_35 RTOP_36 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u37 RTOP_36 RTOP_37 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u38 RTOP_37 RTOP_38 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u39 RTOP_38 RTOP_39 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u40 RTOP_39 RTOP_40 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u41 RTOP_40 RTOP_41 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u42 RTOP_41 RTOP_42 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u43 RTOP_42 RTOP_43 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u44 RTOP_43 RTOP_44 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u45 RTOP_44 RTOP_45 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u46 RTOP_45 RTOP_46 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u47 RTOP_46 RTOP_47 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u48 RTOP_47 RTOP_48 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u49 RTOP_48 RTOP_49 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u50 RTOP_49 RTOP_50 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u51 RTOP_50 RTOP_51 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u52 RTOP_51 RTOP_52 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u53 RTOP_52 RTOP_53 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u54 RTOP_53 RTOP_54 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u55 RTOP_54 RTOP_55 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u56 RTOP_55 RTOP_56 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u57 RTOP_56 RTOP_57 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u58 RTOP_57 RTOP_58 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u59 RTOP_58 RTOP_59 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u60 RTOP_59 RTOP_60 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u61 RTOP_60 RTOP_61 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u62 RTOP_61 RTOP_62 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u63 RTOP_62 RTOP_63 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u64 RTOP_63 RTOP_64 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u65 RTOP_64 RTOP_65 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u66 RTOP_65 RTOP_66 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRTOP_u67 RTOP_66 N VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u0 N RMID_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u1 RMID_0 RMID_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u2 RMID_1 RMID_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u3 RMID_2 RMID_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u4 RMID_3 RMID_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRMID_u5 RMID_4 A VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u0 A RX_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u1 RX_0 RX_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u2 RX_1 RX_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u3 RX_2 RX_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u4 RX_3 RX_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u5 RX_4 RX_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u6 RX_5 RX_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u7 RX_6 RX_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u8 RX_7 RX_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u9 RX_8 RX_9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u10 RX_9 RX_10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u11 RX_10 RX_11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u12 RX_11 RX_12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u13 RX_12 RX_13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u14 RX_13 RX_14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u15 RX_14 RX_15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u16 RX_15 RX_16 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u17 RX_16 RX_17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u18 RX_17 RX_18 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u19 RX_18 RX_19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u20 RX_19 RX_20 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u21 RX_20 RX_21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u22 RX_21 RX_22 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRX_u23 RX_22 A2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u0 A2 RBOT_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u1 RBOT_0 RBOT_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u2 RBOT_1 RBOT_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u3 RBOT_2 RBOT_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u4 RBOT_3 RBOT_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u5 RBOT_4 RBOT_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u6 RBOT_5 RBOT_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u7 RBOT_6 RBOT_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u8 RBOT_7 RBOT_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u9 RBOT_8 RBOT_9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u10 RBOT_9 RBOT_10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u11 RBOT_10 RBOT_11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u12 RBOT_11 RBOT_12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u13 RBOT_12 RBOT_13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u14 RBOT_13 RBOT_14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRBOT_u15 RBOT_14 E VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u0 N RG_0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u1 RG_0 RG_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u2 RG_1 RG_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u3 RG_2 RG_3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u4 RG_3 RG_4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u5 RG_4 RG_5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u6 RG_5 RG_6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u7 RG_6 RG_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u8 RG_7 RG_8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u9 RG_8 RG_9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u10 RG_9 RG_10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u11 RG_10 RG_11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u12 RG_11 RG_12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u13 RG_12 RG_13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u14 RG_13 RG_14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u15 RG_14 RG_15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u16 RG_15 RG_16 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u17 RG_16 RG_17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u18 RG_17 RG_18 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u19 RG_18 RG_19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u20 RG_19 RG_20 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u21 RG_20 RG_21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u22 RG_21 RG_22 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u23 RG_22 RG_23 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u24 RG_23 RG_24 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u25 RG_24 RG_25 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u26 RG_25 RG_26 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u27 RG_26 RG_27 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u28 RG_27 RG_28 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u29 RG_28 RG_29 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u30 RG_29 RG_30 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u31 RG_30 RG_31 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u32 RG_31 RG_32 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u33 RG_32 RG_33 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u34 RG_33 RG_34 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u35 RG_34 RG_35 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u36 RG_35 RG_36 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u37 RG_36 RG_37 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u38 RG_37 RG_38 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u39 RG_38 RG_39 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u40 RG_39 RG_40 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u41 RG_40 RG_41 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u42 RG_41 RG_42 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u43 RG_42 RG_43 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u44 RG_43 RG_44 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u45 RG_44 RG_45 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u46 RG_45 RG_46 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u47 RG_46 RG_47 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u48 RG_47 RG_48 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u49 RG_48 RG_49 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u50 RG_49 RG_50 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u51 RG_50 RG_51 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u52 RG_51 RG_52 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u53 RG_52 RG_53 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u54 RG_53 RG_54 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u55 RG_54 RG_55 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u56 RG_55 RG_56 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u57 RG_56 RG_57 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u58 RG_57 RG_58 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u59 RG_58 RG_59 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u60 RG_59 RG_60 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u61 RG_60 RG_61 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u62 RG_61 RG_62 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u63 RG_62 RG_63 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u64 RG_63 RG_64 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u65 RG_64 RG_65 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u66 RG_65 RG_66 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u67 RG_66 RG_67 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u68 RG_67 RG_68 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u69 RG_68 RG_69 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u70 RG_69 RG_70 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u71 RG_70 RG_71 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u72 RG_71 RG_72 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u73 RG_72 RG_73 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u74 RG_73 RG_74 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u75 RG_74 RG_75 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u76 RG_75 RG_76 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u77 RG_76 RG_77 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u78 RG_77 RG_78 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u79 RG_78 RG_79 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u80 RG_79 RG_80 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u81 RG_80 RG_81 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u82 RG_81 RG_82 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u83 RG_82 RG_83 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u84 RG_83 RG_84 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u85 RG_84 RG_85 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u86 RG_85 RG_86 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u87 RG_86 RG_87 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u88 RG_87 RG_88 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u89 RG_88 RG_89 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u90 RG_89 RG_90 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u91 RG_90 RG_91 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u92 RG_91 RG_92 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u93 RG_92 RG_93 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u94 RG_93 RG_94 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u95 RG_94 RG_95 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u96 RG_95 RG_96 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u97 RG_96 RG_97 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u98 RG_97 RG_98 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u99 RG_98 RG_99 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u100 RG_99 RG_100 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u101 RG_100 RG_101 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u102 RG_101 RG_102 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u103 RG_102 RG_103 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u104 RG_103 RG_104 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u105 RG_104 RG_105 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u106 RG_105 RG_106 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u107 RG_106 RG_107 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u108 RG_107 RG_108 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u109 RG_108 RG_109 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u110 RG_109 RG_110 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u111 RG_110 RG_111 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u112 RG_111 RG_112 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u113 RG_112 RG_113 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u114 RG_113 RG_114 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u115 RG_114 RG_115 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u116 RG_115 RG_116 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u117 RG_116 RG_117 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u118 RG_117 RG_118 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u119 RG_118 RG_119 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u120 RG_119 RG_120 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u121 RG_120 RG_121 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u122 RG_121 RG_122 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u123 RG_122 RG_123 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u124 RG_123 RG_124 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u125 RG_124 RG_125 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u126 RG_125 RG_126 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u127 RG_126 RG_127 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u128 RG_127 RG_128 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u129 RG_128 RG_129 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u130 RG_129 RG_130 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u131 RG_130 RG_131 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u132 RG_131 RG_132 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u133 RG_132 RG_133 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u134 RG_133 RG_134 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u135 RG_134 RG_135 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u136 RG_135 RG_136 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u137 RG_136 RG_137 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u138 RG_137 RG_138 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u139 RG_138 RG_139 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u140 RG_139 RG_140 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u141 RG_140 RG_141 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u142 RG_141 RG_142 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u143 RG_142 RG_143 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u144 RG_143 RG_144 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u145 RG_144 RG_145 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u146 RG_145 RG_146 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u147 RG_146 RG_147 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u148 RG_147 RG_148 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u149 RG_148 RG_149 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u150 RG_149 RG_150 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u151 RG_150 RG_151 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u152 RG_151 RG_152 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u153 RG_152 RG_153 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u154 RG_153 RG_154 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u155 RG_154 RG_155 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u156 RG_155 RG_156 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u157 RG_156 RG_157 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u158 RG_157 RG_158 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u159 RG_158 RG_159 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u160 RG_159 RG_160 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u161 RG_160 RG_161 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u162 RG_161 RG_162 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u163 RG_162 RG_163 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u164 RG_163 RG_164 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u165 RG_164 RG_165 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u166 RG_165 RG_166 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u167 RG_166 RG_167 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u168 RG_167 RG_168 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u169 RG_168 RG_169 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u170 RG_169 RG_170 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u171 RG_170 RG_171 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u172 RG_171 RG_172 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u173 RG_172 RG_173 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u174 RG_173 RG_174 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u175 RG_174 RG_175 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u176 RG_175 RG_176 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u177 RG_176 RG_177 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u178 RG_177 RG_178 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u179 RG_178 RG_179 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u180 RG_179 RG_180 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u181 RG_180 RG_181 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u182 RG_181 RG_182 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u183 RG_182 RG_183 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u184 RG_183 RG_184 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u185 RG_184 RG_185 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u186 RG_185 RG_186 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u187 RG_186 RG_187 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u188 RG_187 RG_188 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u189 RG_188 RG_189 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u190 RG_189 RG_190 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u191 RG_190 RG_191 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u192 RG_191 RG_192 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u193 RG_192 RG_193 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u194 RG_193 RG_194 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u195 RG_194 RG_195 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u196 RG_195 RG_196 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u197 RG_196 RG_197 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u198 RG_197 RG_198 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u199 RG_198 RG_199 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u200 RG_199 RG_200 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u201 RG_200 RG_201 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u202 RG_201 RG_202 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u203 RG_202 RG_203 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u204 RG_203 RG_204 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u205 RG_204 RG_205 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u206 RG_205 RG_206 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u207 RG_206 RG_207 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u208 RG_207 RG_208 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XRG_u209 RG_208 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 mult=1 m=1
XMSW2 G2 TRIM2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSW1 G1 TRIM1 G2 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSW0 G0 TRIM0 G1 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=1
XM1 DM A S S sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=64 m=64
XM2 O A2 S S sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XMN1 DM DM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMN2 O DM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMT S E VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMS VOUT O VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=64 m=64
.ends shunt_limiter_pair
