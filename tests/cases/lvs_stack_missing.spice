* LVS gate case (issue 14): lvs_stack.spice with the lower device missing: the netlists do not match.
.subckt lvs_stack D G1 G2 VSS
X0 D G1 M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lvs_stack
