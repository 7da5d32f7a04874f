**Written verdict (session 4, from the points it had).** Its figures were re-run on a fresh machine (empty
`build/`, layouts re-extracted) and agreed with the earlier session's to the printed digits. Session 5 added the
tt -25/-5/0 dBm and worst-corner -25/-10/-5 dBm points (tables above) and has not re-read this verdict against them.

- **Static Vth-compensated: not a candidate.** It fails two -15 dBm rows at its worst corner, ff 85 C:
  - Vout 1.00 V against 1.1 V (margin -0.096 V);
  - PCE 19.9 % against 25 % (margin -5.07 points).

  At tt, the -16 and -20 dBm points did not settle. By -10 dBm its PCE is already down to 12.9 %.
- **Dickson versus cross-coupled.** Both pass every spec row simulated at tt and at their worst corner.
  - **Rule winner: the Dickson.** Its worst-corner PCE at -15 dBm is 35.1 % (ss -20 C) against 29.3 % for the
    cross-coupled cell (ff 85 C), and it uses half the area (0.0076 against 0.0155 mm2). Its tt PCE keeps
    rising with Pin (54.3 % at -10 dBm). The cross-coupled cell peaks near -16 dBm (45.1 %) and falls to
    23.7 % at -10 dBm.
  - **Where the cross-coupled cell is better.**
    - Sensitivity at tt: 0.9 V at -18.97 dBm against -17.83 dBm, and 1.1 V at -17.64 against -16.50 dBm. That
      is about 1.1 dB.
    - At the worst corners the sensitivities are nearly equal: 0.9 V at -17.69 (cross-coupled) against -17.51
      dBm (Dickson); 1.1 V at -16.14 against -16.17 dBm.
    - Matching: its L-match Q is 13.8-20.0 over -20..-15 dBm. The Dickson's is 27-29 at -16/-15 dBm: the -15 dBm
      Q row passes, with margins of 3.0 (tt) and 2.4 (ss -20 C). At -20 dBm the Dickson's Q is above 30 at
      both corners (33.3 and 35.0, flagged), so its sensitivity end is not matchable with on-board parts.
      Interpolating linearly between -20 and -16 dBm, Q crosses 30 between those two points, near the
      Dickson's own 0.9 V sensitivity.
    - Ripple: 0.1-1.0 mV against 3.0-7.2 mV. Both are within the 20 mV row.
- **Recommendation, provisional.** Sign off the **Dickson** on the frozen rows: it wins the rule, and every
  row passes. The dynamic compensation is not worth its complexity at this specification's -15 dBm operating
  point. What it buys is about 1 dB of tt sensitivity and a matching network well inside Q = 30.
  - **Keep the cross-coupled cell as the fallback** if the board cannot realise the Dickson's Q of about 28
    at -16/-15 dBm.
  - **What keeps this provisional.** Some points did not run (see Coverage): -25, -5 and 0 dBm everywhere,
    -10 dBm at the worst corners, and the static cell's ff 85 C -20 dBm point. The Dickson's
    worst-corner PCE lead is only shown at -15 and -16 dBm. At -20 dBm the cross-coupled cell is ahead at both
    corners (22.8 % at ff 85 C against 17.5 % at ss -20 C). The quiet-VSS reduction can only flatter the
    Dickson and static cells.
