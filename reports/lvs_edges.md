# LVS gate at netgen's tolerance and by port order, per laid-out block

Made by `python tests/lvs_edges_table.py` on commit b0ee31d; each case is a damaged copy of the block's schematic netlist against the block's own extraction (its DRC clean in both decks). Tolerances from the kit's netgen setup (1 % of the mean for these devices); 'just past' / 'just inside' = 1.05 / 0.95 times it.

| block | key device | case | netgen match | netgen properties | port check | exact device list | LVS gate |
|---|---|---|---|---|---|---|---|
| cc_rect_n2 | XMP1_1 | W 2.5 -> 2.5264 um (just past) | MISMATCH | ERRORS | ok | FAIL | fails |
| cc_rect_n2 | XMP1_1 | W 2.5 -> 2.5239 um (just inside) | match | ok | ok | FAIL | fails |
| cc_rect_n2 | XMP1_1 | L 0.8 -> 0.80844 um (just past) | MISMATCH | ERRORS | ok | FAIL | fails |
| cc_rect_n2 | XMP1_1 | L 0.8 -> 0.80764 um (just inside) | match | ok | ok | FAIL | fails |
| cc_rect_n2 | XMP1_1 | ports RFP and RFN swapped | match | ok | FAIL | ok | fails |
| cc_rect_n2 | XMP1_1 | port ISO deleted | MISMATCH | ok | FAIL | ok | fails |
| dickson_d3 | XMD2 | W 2 -> 2.0211 um (just past) | match | ERRORS | ok | FAIL | fails |
| dickson_d3 | XMD2 | W 2 -> 2.0191 um (just inside) | match | ok | ok | FAIL | fails |
| dickson_d3 | XMD2 | L 0.15 -> 0.15158 um (just past) | match | ERRORS | ok | FAIL | fails |
| dickson_d3 | XMD2 | L 0.15 -> 0.15143 um (just inside) | match | ok | ok | FAIL | fails |
| dickson_d3 | XMD2 | ports RFP and RFN swapped | match | ok | FAIL | ok | fails |
| dickson_d3 | XMD2 | port ISO deleted | MISMATCH | ok | FAIL | ok | fails |
| svc_rect_n2 | XMP1A | W 0.42 -> 0.42443 um (just past) | match | ERRORS | ok | FAIL | fails |
| svc_rect_n2 | XMP1A | W 0.42 -> 0.42401 um (just inside) | match | ok | ok | FAIL | fails |
| svc_rect_n2 | XMP1A | L 0.8 -> 0.80844 um (just past) | match | ERRORS | ok | FAIL | fails |
| svc_rect_n2 | XMP1A | L 0.8 -> 0.80764 um (just inside) | match | ok | ok | FAIL | fails |
| svc_rect_n2 | XMP1A | ports RFP and RFN swapped | match | ok | FAIL | ok | fails |
| svc_rect_n2 | XMP1A | port ISO deleted | MISMATCH | ok | FAIL | ok | fails |
| shunt_limiter | XM1 | W 4 -> 4.0422 um (just past) | match | ERRORS | ok | FAIL | fails |
| shunt_limiter | XM1 | W 4 -> 4.0382 um (just inside) | match | ok | ok | FAIL | fails |
| shunt_limiter | XM1 | L 2 -> 2.0211 um (just past) | match | ERRORS | ok | FAIL | fails |
| shunt_limiter | XM1 | L 2 -> 2.0191 um (just inside) | match | ok | ok | FAIL | fails |
| shunt_limiter | XM1 | ports VOUT and VSS swapped | match | ok | FAIL | ok | fails |
| shunt_limiter | XM1 | port TRIM2 deleted | MISMATCH | ERRORS | FAIL | ok | fails |
| shunt_limiter_pair | XM2 | W 16 -> 16.169 um (just past) | match | ERRORS | ok | FAIL | fails |
| shunt_limiter_pair | XM2 | W 16 -> 16.153 um (just inside) | match | ok | ok | FAIL | fails |
| shunt_limiter_pair | XM2 | L 1 -> 1.0106 um (just past) | match | ERRORS | ok | FAIL | fails |
| shunt_limiter_pair | XM2 | L 1 -> 1.0095 um (just inside) | match | ok | ok | FAIL | fails |
| shunt_limiter_pair | XM2 | ports VOUT and VSS swapped | match | ok | FAIL | ok | fails |
| shunt_limiter_pair | XM2 | port TRIM2 deleted | MISMATCH | ERRORS | FAIL | ok | fails |
