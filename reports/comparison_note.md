**Pin set and budget.** The brief's -25..0 dBm sweep could not finish: on this shared machine (load 10-16 on 8
cores, AFAR_JOBS=2) an extracted R+C point took 10-40 min. The coarser set -25, -20, -16, -15, -10, -5, 0 dBm
was planned at tt and at the worst corner. Points ran in this order: the spec rows (-15 dBm, then -16 dBm, tt
before the worst corner); then -20 and -10 dBm at tt; then -20 and -10 dBm at the worst corner; then the ends
(-25, -5, 0 dBm) and the schematic Dickson sweep for the model. The run was stopped at the time budget. The
table above lists exactly what settled. Not run: -25, -5 and 0 dBm everywhere, -10 dBm at every worst corner,
the -20 dBm worst-corner points that the table shows as not run, and the schematic Dickson model sweep.
Consequences:
- The curves have 3-4 points per series.
- Sensitivity is interpolated where -20 dBm and a higher point both settled. Elsewhere it is a bound.
- The Vout @ 0 dBm column is n/a.
- The Q > 30 flag covers only the points that ran.
Same command as before:
`AFAR_JOBS=2 python -m afar.reports.comparison --screen-corners ss_m20C,ss_85C,ff_m20C,ff_85C --reuse-screen
--resume --pins=-25,-20,-16,-15,-10,-5,0`. With `--resume` it runs only the missing points. This report was
rebuilt from the point log with `--report-only`.

- **Netlist frozen per layout.** Magic's R+C extraction does not give reproducible text: node suffixes and
  resistor order change between runs. So every re-extraction missed the content-keyed run cache and re-ran
  every point. The reduced netlist is now frozen, keyed by the GDS (fixed timestamp) and the reduction
  settings, in `build/comparison/<cell>/netlist_rc.json`. Re-extractions with different text gave -15 dBm
  results equal to the previous session's to the printed digits. The cross-coupled -16 dBm points are the
  previous session's, from an earlier extraction of the same layout.
- **Static cell, points that did not settle.** At tt, -16 dBm and -20 dBm did not settle: after 10 pre-charge
  iterations the output was still moving. At -16 dBm it fell from 1.12 V to about 1.02 V across the
  iterations, with a late slope of -3.4e4 V/s. At -20 dBm the last slope was +3.7e4 V/s. The bench therefore
  gives no -16 dBm row value for the static cell at tt. This is a logged error, not a value. Whether the upper
  state still exists at tt -16 dBm is not shown either way.
- **Worst-corner screen.** Schematic, -15 dBm, 300 cycles, over the four non-tt spec corners.
- **Static cell bistability.** Figures are for the upper state, reached by pre-charge. The low state is shown
  by `tests/test_rivals_sim.py::test_static_cell_upper_state_is_the_one_measured`.
- **R+C reduction.** VSS is a quiet net. In the Dickson and bridge cells, however, it also carries the first
  device's RF current, so shorting its mesh can only flatter those cells.
