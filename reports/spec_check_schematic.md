## cc_rect_n2, schematic

Result sets: cc_rect_n2_schematic

| parameter | unit | brief | our limit | tt_27C | ss_m20C | ss_85C | ff_m20C | ff_85C | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Vout at -16 dBm | V | >= 0.9 | >= 0.9 | 1.603 | 1.719 | 1.61 | 1.578 | 1.424 | — | +0.524 | PASS |
| Vout at -15 dBm | V | >= 1.1 | >= 1.1 | 1.701 | 1.838 | 1.72 | 1.669 | 1.517 | — | +0.417 | PASS |
| PCE at -15 dBm | % | >= 25 | >= 25 | 57.6 | 67.01 | 58.66 | 55.25 | 45.68 | — | +20.7 | PASS |
| Vout up to 0 dBm | V | <= 1.9 | <= 1.9 | — | — | — | — | — | — | — | OPEN (not measured at tt_27C, ss_m20C, ss_85C, ff_m20C, ff_85C) |
| ripple | mV | <= 20 | <= 20 | 11.73 | 11.25 | 10.88 | 12.72 | 11.79 | — | +7.28 | PASS |
| area per rectifier | mm2 | <= 0.04 | <= 0.04 | — | — | — | — | — | 0.01547 | +0.0245 | PASS |
| L-match Q at -15 dBm (added) | - | (not in brief) | <= 30 | 17.02 | 17.64 | 17.47 | 16.5 | 16.08 | — | +12.4 | PASS |
