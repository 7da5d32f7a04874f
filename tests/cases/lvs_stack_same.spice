* LVS gate case (issue 14): the same circuit as lvs_stack.spice, written as an extraction would be
* (other instance and internal net names, other device order): must be LVS clean.
.subckt lvs_stack D G1 G2 VSS
X7 a_mid G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 D G1 a_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lvs_stack
