**Pin set and budget.** The set -25, -20, -16, -15, -10, -5, 0 dBm is planned at tt and at the worst corner, on
the extracted R+C views. Session 5 resumed the sweep from the point log (`--resume`) after ngspice was limited to
one OpenMP thread per run (its default of two made parallel runs spin against each other; an extracted point went
from 5-45 min to a few minutes). The table above lists exactly what settled. Still not run when the session's time
budget ended: 0 dBm at tt for the cross-coupled cell and 0 dBm at every worst corner. Points that run but do not
settle within the bench's 10 pre-charge runs are logged errors, not values: the static cell at tt -25/-20/-16 dBm
and at ff 85 C -25/-20 dBm, and the cross-coupled cell at -25 dBm (tt and ff 85 C), where the output is still
moving after 10 runs. The schematic Dickson sweep for the De Vita model is complete but for -25 dBm (power search
did not converge). Consequences:
- The Vout @ 0 dBm column is n/a where 0 dBm did not run (the rectifier alone is far above 1.9 V there anyway:
  the limiter closes that row, reports/limiter_pair.md).
- Sensitivity is interpolated where the bracketing points settled; elsewhere it is a bound.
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
