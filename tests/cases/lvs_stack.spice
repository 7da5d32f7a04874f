* LVS gate case (issue 14, tests/test_gates_signoff.py): the reference ("schematic") side.
* Two nfets in series with their gates on separate pins, so every device and net is told apart by the pins.
.subckt lvs_stack D G1 G2 VSS
X0 D G1 M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 M G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lvs_stack
