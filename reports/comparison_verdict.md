**Written verdict (issue 15, read against the tables of this report).** Every figure is in the tables above; this
text only reads them. The three layouts now carry their storage plates on shared sheets with the output and ground
pins on them, and every cell is simulated on the extracted view whose DC nets keep their resistance (reduced onto
their terminals; the reduction replayed against the full R+C netlist at 0 dBm, section "The reduction, measured").
The points of earlier sessions were made on the old layouts and the old view and are not used.

- **Static Vth-compensated: not a candidate.** At its worst corner (ff 85 C) it fails the -15 dBm Vout and PCE
  rows. At tt, points below -15 dBm do not settle within the bench's pre-charge runs (the cell is bistable), and its
  tt -18 dBm refinement point was stopped unfinished when this session's time ran out, so its tt sensitivities are
  brackets, not values.
- **Dickson versus cross-coupled.** Both pass every row at tt and at their worst corner.
  - By the rule (worst-corner PCE at the -15 dBm operating point) and by area, the **Dickson** is ahead.
  - The **cross-coupled** cell reaches 1.1 V at a lower Pin at tt and about the same Pin at the worst corners
    (Pin @ 1.1 V column, now interpolated within 1 dB brackets), and its L-match Q is well inside the Q row where
    the Dickson's is near its limit.
  - **Ripple, measured with the storage wiring kept:** the Dickson's ripple at 0 dBm comes close to its limit at
    ss -20 C, while the cross-coupled cell keeps a wide margin. The old view, which shorted the ground and output
    wiring, hid this.
  - The Dickson's unclamped output at 0 dBm is far above the cross-coupled cell's (information column): the shunt
    limiter must sink correspondingly more current with it.
- **Recommendation, provisional (issue 5 stays open).** The rule still picks the Dickson; its ripple margin at
  0 dBm and its Q near the limit are the risks to weigh against it. The cross-coupled cell is the block signed off
  in reports/cc_rect_n2_signoff.md and remains the fallback.
