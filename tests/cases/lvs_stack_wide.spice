* LVS gate case (issue 14): lvs_stack.spice with one device 0.5 um wide instead of 0.42 um: the netlists match
* uniquely, with a property error on w.
.subckt lvs_stack D G1 G2 VSS
X0 D G1 M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 M G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends lvs_stack
