## cc_rect_n2, extracted (R+C)

Result sets: cc_rect_n2_extracted, limiter_pair_system

| parameter | unit | brief | our limit | tt_27C | ss_m20C | ss_85C | ff_m20C | ff_85C | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Vout at -16 dBm | V | >= 0.9 | >= 0.9 | 1.345 | 1.493 | 1.307 | 1.355 | 1.12 | — | +0.22 | PASS |
| Vout at -15 dBm | V | >= 1.1 | >= 1.1 | 1.45 | 1.624 | 1.423 | 1.45 | 1.22 | — | +0.12 | PASS |
| PCE at -15 dBm | % | >= 25 | >= 25 | 41.52 | 52.07 | 40.01 | 41.52 | 29.34 | — | +4.34 | PASS |
| Vout up to 0 dBm | V | <= 1.9 | <= 1.9 | 1.792 | 1.765 | 1.815 | 1.757 | 1.812 | — | +0.0852 | PASS |
| ripple | mV | <= 20 | <= 20 | 7.503 | 7.228 | 6.69 | 8.352 | 7.501 | — | +11.6 | PASS |
| area per rectifier | mm2 | <= 0.04 | <= 0.04 | — | — | — | — | — | 0.01547 | +0.0245 | PASS |
| L-match Q at -15 dBm (added) | - | (not in brief) | <= 30 | 15.44 | 16.78 | 15.49 | 15.24 | 13.78 | — | +13.2 | PASS |
