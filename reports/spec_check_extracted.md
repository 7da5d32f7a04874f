## cc_rect_n2, extracted (R+C)

Result sets: cc_rect_n2_extracted

| parameter | unit | brief | our limit | tt_27C | ss_m20C | ss_85C | ff_m20C | ff_85C | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Vout at -16 dBm | V | >= 0.9 | >= 0.9 | 1.348 | 1.499 | 1.312 | 1.356 | 1.122 | — | +0.222 | PASS |
| Vout at -15 dBm | V | >= 1.1 | >= 1.1 | 1.452 | 1.628 | 1.427 | 1.451 | 1.221 | — | +0.121 | PASS |
| PCE at -15 dBm | % | >= 25 | >= 25 | 41.45 | 51.91 | 39.9 | 41.48 | 29.31 | — | +4.31 | PASS |
| Vout up to 0 dBm | V | <= 1.9 | <= 1.9 | — | — | — | — | — | — | — | OPEN (not measured at tt_27C, ss_m20C, ss_85C, ff_m20C, ff_85C) |
| ripple | mV | <= 20 | <= 20 | 7.557 | 7.269 | 6.724 | 8.38 | 7.568 | — | +11.6 | PASS |
| area per rectifier | mm2 | <= 0.04 | <= 0.04 | — | — | — | — | — | 0.01547 | +0.0245 | PASS |
| L-match Q at -15 dBm (added) | - | (not in brief) | <= 30 | 15.43 | 16.75 | 15.47 | 15.23 | 13.78 | — | +13.3 | PASS |
