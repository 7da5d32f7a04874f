## cc_rect_n2, extracted (R+C)

Result sets: cc_rect_n2_extracted, limiter_pair_system

| parameter | unit | brief | our limit | tt_27C | ss_m20C | ss_85C | ff_m20C | ff_85C | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Vout at -16 dBm | V | >= 0.9 | >= 0.9 | 1.336 | 1.488 | 1.3 | 1.349 | 1.112 | — | +0.212 | PASS |
| Vout at -15 dBm | V | >= 1.1 | >= 1.1 | 1.44 | 1.618 | 1.416 | 1.445 | 1.212 | — | +0.112 | PASS |
| PCE at -15 dBm | % | >= 25 | >= 25 | 41.34 | 51.69 | 39.65 | 41.28 | 29.04 | — | +4.04 | PASS |
| Vout up to 0 dBm | V | <= 1.9 | <= 1.9 | — | 1.771 | 1.815 | 1.759 | 1.809 | — | +0.0854 | OPEN (not measured at 0 dBm (the worst case of -15..0 dBm) at tt_27C) |
| ripple | mV | <= 20 | <= 20 | 7.297 | 7.022 | 6.51 | 8.131 | 7.324 | — | +11.9 | PASS |
| area per rectifier | mm2 | <= 0.04 | <= 0.04 | — | — | — | — | — | 0.01557 | +0.0244 | PASS |
| L-match Q at -15 dBm (added) | - | (not in brief) | <= 30 | 15.45 | 16.76 | 15.47 | 15.23 | 13.75 | — | +13.2 | PASS |
