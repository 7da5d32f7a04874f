## cc_rect_n2, schematic (system row: rectifier + limiter, both extracted)

Result sets: cc_rect_n2_schematic, limiter_pair_system

| parameter | unit | brief | our limit | tt_27C | ss_m20C | ss_85C | ff_m20C | ff_85C | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Vout at -16 dBm | V | >= 0.9 | >= 0.9 | 1.605 | 1.717 | 1.613 | 1.581 | 1.432 | — | +0.532 | PASS |
| Vout at -15 dBm | V | >= 1.1 | >= 1.1 | 1.704 | 1.839 | 1.721 | 1.674 | 1.52 | — | +0.42 | PASS |
| PCE at -15 dBm | % | >= 25 | >= 25 | 57.39 | 66.93 | 58.58 | 54.9 | 45.49 | — | +20.5 | PASS |
| Vout up to 0 dBm | V | <= 1.9 | <= 1.9 | — | 1.771 | 1.815 | 1.759 | 1.809 | — | +0.0854 | OPEN (not measured at 0 dBm (the worst case of -15..0 dBm) at tt_27C) |
| ripple | mV | <= 20 | <= 20 | 11.74 | 11.26 | 10.88 | 12.76 | 11.8 | — | +7.24 | PASS |
| area per rectifier | mm2 | <= 0.04 | <= 0.04 | — | — | — | — | — | 0.01557 | +0.0244 | PASS |
| L-match Q at -15 dBm (added) | - | (not in brief) | <= 30 | 17 | 17.63 | 17.46 | 16.45 | 16.05 | — | +12.4 | PASS |
