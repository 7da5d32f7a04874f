**Pin set and budget.** The brief's -25..0 dBm sweep could not finish. This session started from an empty
`build/`, so every point was re-run: the corner screen, then the extracted R+C sweep, AFAR_JOBS=4 on a shared
8-core machine (load 15-27). An extracted R+C point took about 5-45 min there. The set -25, -20, -16, -15, -10,
-5, 0 dBm is planned at tt and at the worst corner. Points run in this order: the spec rows (-15, then
-16 dBm, tt before the worst corner); then -20 and -10 dBm at tt; then -20 and -10 dBm at the worst corner; then
the tt ends (-25, -5, 0 dBm); then the schematic Dickson sweep for the model; then the worst-corner ends. The run
was stopped at the session's time budget, with these points running: cross-coupled ff 85 C -10 dBm, Dickson
ss -20 C -10 dBm and static ff 85 C -20 dBm. The table above lists exactly what settled. Not run: -25, -5 and
0 dBm everywhere; -10 dBm at every worst corner; static ff 85 C -20 dBm; and the schematic Dickson model sweep.
Consequences:
- The curves have 3-4 points per series.
- Sensitivity is interpolated where -20 dBm and a higher point both settled. Elsewhere it is a bound.
- The Vout @ 0 dBm column is n/a.
- The Q > 30 flag covers only the points that ran.

**Point log.** Every finished point, settled or failed, is also in the committed `reports/comparison_points.jsonl`.
With `--resume`, only the points not settled there are run: the missing ones above, plus the two static-cell tt
points that failed (they are retried). Same command as this run:
`AFAR_JOBS=4 python -m afar.reports.comparison --screen-corners ss_m20C,ss_85C,ff_m20C,ff_85C --reuse-screen
--resume --pins=-25,-20,-16,-15,-10,-5,0 --note reports/comparison_note.md --verdict reports/comparison_verdict.md`.
This report was rebuilt from the point log with `--report-only` (same options, no `--resume`/`--reuse-screen`).

- **Reproducibility.** This session re-extracted the three layouts on a fresh machine. Every point that both
  sessions ran agrees to the printed digits: the screen, and -20, -16, -15 and -10 dBm. The static cell's
  tt -16 and -20 dBm points again did not settle, with the same last slopes.
- **Static cell, points that did not settle.** At tt, -16 dBm and -20 dBm did not settle: after 10 pre-charge
  iterations the output was still moving. The last slope was -3.43e4 V/s at -16 dBm and +3.71e4 V/s at -20 dBm.
  The bench therefore gives no -16 dBm row value for the static cell at tt. This is a logged error, not a
  value. Whether the upper state still exists at tt -16 dBm is not shown either way.
- **Worst-corner screen.** Schematic, -15 dBm, 300 cycles, over the four non-tt spec corners.
- **Static cell bistability.** Figures are for the upper state, reached by pre-charge. The low state is shown
  by `tests/test_rivals_sim.py::test_static_cell_upper_state_is_the_one_measured`.
- **R+C reduction.** VSS is a quiet net. In the Dickson and bridge cells, however, it also carries the first
  device's RF current, so shorting its mesh can only flatter those cells.
