# Limiter temperature-coefficient study: a bandgap-comparator clamp

Scratch work: `build/tmp/tempco/` (generators `gen.py`/`genB.py`, bench `sim.py`, runs, pickles). The bench is the same as
`afar.limiter.dc`: the project's model library (`pdk.model_lib()`, the kit's `libs.tech/combined/sky130.lib.spice`, section tt/ss/ff),
TRIM high = 1.8 V, VOUT swept 1.0..2.2 V in 5 mV steps, sink current read with the `Curve` log interpolation.
Every figure below comes from these runs. The only exceptions are the hand estimates, which are labelled as such.

## Outcome (session 4)

- The cell that came out of this study is `afar.cells.limiter_pair.PairClampLimiter` (reports/limiter_pair.md): the
  same alpha x VEB idea (RG from a ladder node to VSS), but the PTAT term is the delta-VGS of a 64 : 1 pfet_01v8_lvt
  pair, which is also the comparator's input. The comparator then sees about 0.15 V instead of a 55 mV delta-VEB,
  and an input offset reaches VOUT times about 8 instead of 50.
- **The Monte Carlo figures below are inflated.** They were made with the process sigmas written as
  `.param x={AGAUSS(..)}`. ngspice draws such a parameter anew at every instance that uses it
  (tests/test_limiter_sim.py::test_param_agauss_is_drawn_per_instance), so each device got its own unscaled
  "process" shift: 4 % on every resistor, 6-9 mV on every fet. afar.limiter.dc now draws the global values once per
  die. Re-run that way, the pair cell gives 23.3 mV untrimmed sigma on 40 dies (the kit's mismatch alone: 27.6 mV on 12); this
  candidate was not re-run.

## Result in one paragraph

Candidate **`limiter_bgc`** works like a bandgap. A ΔVEB core (pnp 1 : 8) sits under a res_xhigh_po ladder that has a resistor
to VSS, so the threshold is about 1.45·VEB + PTAT. A PMOS-input OTA compares the two core branches and drives an NMOS shunt.
In the kit corners it meets the goal comfortably:

- At code 4, the clamp voltage at 300 uA stays within **1.8106..1.8201 V** over tt/ss/ff × -20/27/85 C, a **9.4 mV** spread.
  The worst code (code 0) spreads 31.4 mV. The existing cell spreads 274 mV at code 4.
- The 1.1 V current is at most **53.3 nA** (code 0, ff 85 C). The existing cell draws 82.9 nA there at code 0 and 57.0 nA at code 4.
- The trim is monotonic, 1.724..1.880 V at tt 27 C, in steps of about 22 mV.

**It is not ready to replace the existing cell.** A 10-die Monte Carlo (kit `mc` section with mismatch and the project's process
sigmas, as in `afar.limiter.dc`) gives an untrimmed sigma of **159 mV** at 27 C. That is far outside the ±75 mV trim range; the
existing cell shows 16 mV on the same 10 seeds. The cause is the comparator's small input signal, covered in the Monte Carlo section.

Other costs:
- About 4× the resistor length of the existing cell: 228 units of 80 um against 56.
- The 1 uA → 300 uA distance reaches 126 mV at ff 85 C.
- The stability is only estimated from operating-point data. No AC or transient run was made, because this study was DC-only.

## Why the existing cell drifts, and what a flat 1.8 V threshold needs

- **Existing threshold.** The existing threshold is VOUT = F + ΔVGS/k, with F = VEB(Q1) + VGS(MD).
  - A resistor ladder from VOUT down to a foot F can only add PTAT terms to F.
  - So the flat point of any such cell is the 0 K extrapolation of F, about 2.3 V here, and not 1.8 V.
  - Re-run (below): code 4 gives 1.913 / 1.793 / 1.680 V at tt -20/27/85 C.
- **What this kit's VEB gives.** VEB of one pnp_05v5 at 100 nA is 0.717 / 0.619 / 0.494 V at -20/27/85 C (`char/c.sp`). That is
  about -2.1 mV/K, extrapolating to about 1.25 V. ΔVEB(1:8) is 46.1 / 54.6 / 65.1 mV, close to PTAT.
- **What a flat 1.8 V threshold needs.** It needs VOUT ≈ α·VEB + PTAT with α ≈ 1.8/1.25 ≈ 1.45.
  - A single pnp foot gives α = 1, flat near 1.25 V.
  - Two stacked pnps give α = 2, flat near 2.5 V.
  - A MOS in the foot (the existing cell) brings in Vth, its temperature coefficient and its corner shift.
- **How this candidate gets α ≈ 1.45.** A resistor RG from the core top C to VSS carries a CTAT current VEB/RG through the upper
  ladder RT, which multiplies VEB by (1 + RT/RG). The PTAT part is the ΔVEB/RP current times RT.
- **The cost.**
  - The current in RG flows at only VEB (about 0.6 V), yet it must be about a quarter of the ladder current. So RG is the largest
    resistor: 150 units, 37.9 MΩ.
  - RT is set by the 1.1 V limit. At 1.1 V the core still sits at VEB, so the ladder current is about (1.1 − VEB)/RT.
  - This holds for any design with a VSS-referenced term, so some tens of MΩ are unavoidable at a budget of about 50 nA.
- **Resistor TC.** The xhigh_po model shows essentially no TC: 252.36 / 252.36 / 252.35 kΩ per 80 um at -20/27/85 C. The ratios
  would cancel a TC anyway.
- **Reference context.** wei2011_differential_rf_frontend_gen2.txt §III.A uses a shunt regulator at the rectifier output with the
  same 160 kΩ equivalent load. The reference gives no circuit detail that applies here.

## Candidate netlist (simulation view)

Pins as the existing cell: `VOUT VSS TRIM0 TRIM1 TRIM2`.

- **Resistors.** Resistor runs are merged into one device per run, as `Limiter.spice(merged=True)` does. The unit is an 80 um
  res_xhigh_po_0p69 segment, about 252 kΩ.
  - RG (l = 12000 um) would be drawn as 150 units; the project's drawn segments stop at l = 200 um.
  - The trim segments are 100 / 200 / 400 um.
- **Trim.** The trim groups use the existing switch scheme: pfet_01v8 1/0.15 across each group, gate = TRIMi, with TRIMi low
  shorting the group. A higher code gives a longer RT and a higher clamp.

```
.subckt limiter_bgc VOUT VSS TRIM0 TRIM1 TRIM2
XRT2 VOUT G2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=400 mult=1 m=1
XMSW2 G2 TRIM2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRT1 G2 G1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=200 mult=1 m=1
XMSW1 G1 TRIM1 G2 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRT0 G1 G0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=100 mult=1 m=1
XMSW0 G0 TRIM0 G1 VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRT G0 T VSS sky130_fd_pr__res_xhigh_po_0p69 l=3360 mult=1 m=1
XRU T C VSS sky130_fd_pr__res_xhigh_po_0p69 l=960 mult=1 m=1
XRA1 C B VSS sky130_fd_pr__res_xhigh_po_0p69 l=320 mult=1 m=1
XRA2 C A VSS sky130_fd_pr__res_xhigh_po_0p69 l=320 mult=1 m=1
XRP A E2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=560 mult=1 m=1
XRG C VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=12000 mult=1 m=1
XQ1 VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=1
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=8 m=8
XMT S C VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPA DA A S S sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPB O B S S sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMNA DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNB O DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMSH VOUT O VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=96 m=96
.ends limiter_bgc
```

Node roles:
- **Ladder and core.**
  - VOUT–[trim 1.25/2.5/5 units]–G0–[54 units; the T tap is unused]–C.
  - C–RA1 (4 u)–B, with Q1 (1×) at B.
  - C–RA2 (4 u)–A–RP (7 u)–E2, with Q2 (8×) at E2.
  - C–RG (150 u)–VSS.
- **Balance.** V(A) = V(B) means equal branch currents, and I·RP = ΔVEB.
- **OTA.**
  - Tail MT is a pfet_01v8 0.42/20 with its gate at C. Its VSG is VOUT − C: about 1.1–1.3 V at the clamp and about 0.5–0.7 V at
    1.1 V, so the tail is almost off at 1.1 V.
  - The pair MPA/MPB is pfet_01v8_lvt 4/8, body tied to S.
  - The mirror MNA/MNB is nfet_01v8 2/16.
- **Shunt.** MSH is nfet_01v8, 96 × 5/0.5, with drain VOUT and gate O.
- **Polarity.**
  - Below the threshold, B > A: the lvt pair steers the tail into MPA, the mirror pulls O low, and the shunt is off. An idle tail
    also leaves O low.
  - Above the threshold, A > B, O rises and MSH sinks current.
- **Voltage stress.** Every device sits between VOUT and VSS, so no terminal pair exceeds VOUT.

**Size:**
- 9 MOS instances: 3 trim switches, tail, 2 pair, 2 mirror and the 96-finger shunt.
- 9 pnp_05v5 (1 + 8).
- About 228 res_xhigh_po units of 80 um, about 18.2 mm of 0.69 um poly: 8.75 trim, 54 fixed, 2 × 4 RA, 7 RP, 150 RG.
- Shunt gate area 240 um².

For comparison, the existing cell has 5 MOS instances (3 switches, M1, MD ×48 fingers, MS ×48 fingers), 1 pnp and 56 units (52 in
the ladder and 4 in RPU).

## Simulated tables

### Existing design, re-run here (`Limiter().spice(merged=True)`, all 8 codes, 9 corners)

The code-4 rows reproduce reports/limiter.md to the last digit.

Notes on the per-code table:
- "spread" means max − min of V at 300 uA over the 9 corners.
- The tt/ss/ff columns give the spread over temperature at each process corner.
- "max V at 1 mA" is the highest VOUT at 1 mA over the 9 corners.

| corner | V at 1 uA | V at 300 uA | V at 1 mA | 300 uA - 1 uA (mV) | I at 1.1 V (nA) |
|---|---|---|---|---|---|
| tt_m20C | 1.8020 | 1.9128 | 1.9947 | 111 | 8.7 |
| tt_27C | 1.7023 | 1.7923 | 1.8555 | 90 | 23.2 |
| tt_85C | 1.5713 | 1.6798 | 1.7109 | 108 | 53.0 |
| ss_m20C | 1.8204 | 1.9340 | 2.0177 | 114 | 7.2 |
| ss_27C | 1.7217 | 1.8119 | 1.8784 | 90 | 21.1 |
| ss_85C | 1.5926 | 1.6993 | 1.7317 | 107 | 49.2 |
| ff_m20C | 1.7836 | 1.8915 | 1.9715 | 108 | 10.2 |
| ff_27C | 1.6826 | 1.7727 | 1.8325 | 90 | 25.5 |
| ff_85C | 1.5496 | 1.6600 | 1.6900 | 110 | 57.0 |

existing shunt_limiter: per code, V at 300 uA over the 9 corners

| code | tt_27C | min | max | spread (mV) | tt temp spread (mV) | ss | ff | worst I(1.1 V) nA (corner) | max V at 1 mA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.7314 | 1.5290 | 1.9105 | 381.4 | 336.9 | 336.6 | 337.0 | 82.9 (ff_85C) | 2.0050 |
| 1 | 1.7403 | 1.5553 | 1.9144 | 359.1 | 315.7 | 316.4 | 314.9 | 74.4 (ff_85C) | 2.0073 |
| 2 | 1.7525 | 1.5882 | 1.9194 | 331.2 | 288.9 | 290.3 | 287.4 | 67.5 (ff_85C) | 2.0101 |
| 3 | 1.7691 | 1.6234 | 1.9257 | 302.3 | 260.8 | 262.4 | 259.0 | 61.9 (ff_85C) | 2.0135 |
| 4 | 1.7923 | 1.6600 | 1.9340 | 274.0 | 233.1 | 234.6 | 231.6 | 57.0 (ff_85C) | 2.0177 |
| 5 | 1.8200 | 1.6962 | 1.9448 | 248.5 | 208.5 | 209.8 | 207.6 | 53.1 (ff_85C) | 2.0227 |
| 6 | 1.8506 | 1.7327 | 1.9596 | 226.9 | 188.0 | 188.4 | 188.2 | 49.7 (ff_85C) | 2.0291 |
| 7 | 1.8818 | 1.7686 | 1.9794 | 210.8 | 173.2 | 172.4 | 174.7 | 46.8 (ff_85C) | 2.0372 |

worst 1 uA -> 300 uA distance over all codes/corners: 196 mV


### Candidate `limiter_bgc` (all 8 codes, 9 corners)

| corner | V at 1 uA | V at 300 uA | V at 1 mA | 300 uA - 1 uA (mV) | I at 1.1 V (nA) |
|---|---|---|---|---|---|
| tt_m20C | 1.7470 | 1.8195 | 1.8377 | 72 | 30.7 |
| tt_27C | 1.7352 | 1.8126 | 1.8327 | 77 | 36.8 |
| tt_85C | 1.7113 | 1.8130 | 1.8592 | 102 | 47.9 |
| ss_m20C | 1.7468 | 1.8201 | 1.8385 | 73 | 30.6 |
| ss_27C | 1.7379 | 1.8150 | 1.8344 | 77 | 36.8 |
| ss_85C | 1.7228 | 1.8142 | 1.8449 | 91 | 46.8 |
| ff_m20C | 1.7465 | 1.8186 | 1.8368 | 72 | 30.8 |
| ff_27C | 1.7317 | 1.8106 | 1.8326 | 79 | 36.9 |
| ff_85C | 1.6877 | 1.8137 | 1.8994 | 126 | 49.7 |

candidate limiter_bgc: per code, V at 300 uA over the 9 corners

| code | tt_27C | min | max | spread (mV) | tt temp spread (mV) | ss | ff | worst I(1.1 V) nA (corner) | max V at 1 mA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.7239 | 1.7134 | 1.7449 | 31.4 | 29.4 | 29.7 | 22.2 | 53.3 (ff_85C) | 1.8178 |
| 1 | 1.7456 | 1.7383 | 1.7630 | 24.8 | 23.7 | 23.8 | 18.8 | 52.4 (ff_85C) | 1.8384 |
| 2 | 1.7678 | 1.7636 | 1.7815 | 18.0 | 17.8 | 17.7 | 15.2 | 51.5 (ff_85C) | 1.8591 |
| 3 | 1.7898 | 1.7881 | 1.8003 | 12.2 | 12.0 | 11.8 | 11.6 | 50.6 (ff_85C) | 1.8799 |
| 4 | 1.8126 | 1.8106 | 1.8201 | 9.4 | 6.9 | 5.8 | 8.0 | 49.7 (ff_85C) | 1.8994 |
| 5 | 1.8348 | 1.8328 | 1.8394 | 6.6 | 3.7 | 2.0 | 4.6 | 48.9 (ff_85C) | 1.9197 |
| 6 | 1.8575 | 1.8553 | 1.8646 | 9.3 | 4.2 | 5.4 | 2.6 | 48.1 (ff_85C) | 1.9398 |
| 7 | 1.8800 | 1.8758 | 1.8896 | 13.8 | 8.4 | 10.7 | 3.8 | 47.4 (ff_85C) | 1.9595 |

worst 1 uA -> 300 uA distance over all codes/corners: 127 mV

Trim at tt 27 C (300 uA):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| V (V) | 1.7239 | 1.7456 | 1.7678 | 1.7898 | 1.8126 | 1.8348 | 1.8575 | 1.8800 |

- The codes are monotonic, with steps of 21.7..22.9 mV and a range of −76 / +80 mV around 1.8 V. Codes 3 and 4 bracket 1.8 V.
- The temperature and corner spread grows toward the ends of the range because RT/RG moves with the code: 31 mV at code 0 and
  14 mV at code 7.

Limits against the brief:
- **Steepness.** At code 4 the distance from 1 uA to 300 uA is 72–102 mV, except at ff 85 C, where it is 126 mV. The worst case
  over all codes and corners is 127 mV. At ff 85 C the tail current is large, so the OTA gain is lower.
- **1 mA.** Every corner and code handles 1 mA. VOUT at 1 mA reaches 1.9595 V at code 7, ff 85 C. At 300 uA it stays ≤ 1.8896 V.

## Monte Carlo (10 dies, seeds 1001..1010, code 4, tt models of the kit `mc` section)

Mismatch is on (`MC_MM_SWITCH=1`) and the process sigmas of `afar.limiter.dc.process_params()` are applied, as in the project's
calibration. Script: `build/tmp/tempco/mc.py`.

| | mean (V) | sigma (mV) | range (V) |
|---|---|---|---|
| candidate, -20 C | 1.8194 | 137.5 | 1.6527..2.0258 |
| candidate, 27 C | 1.8077 | 159.2 | 1.6067..2.0449 |
| candidate, 85 C | 1.8005 | 170.2 | 1.5736..2.0484 |
| existing, 27 C (same seeds) | 1.7825 | 16.1 | |

- **Temperature spread per die.** The clamp spread from -20 to 85 C per die (untrimmed) is 12.8..79.1 mV, and its sign varies
  from die to die. Per die this is the spread that remains after a 27 C trim, because the trim only moves the level.
- **1.1 V current.** At most 38.5 nA at 27 C and 50.7 nA at 85 C over these dies.
- **Bigger OTA devices.** The same 10 seeds with a 4× larger pair (16/8) and mirror (8/16) give a sigma of 120.5 mV. OTA offset is
  therefore only part of the spread; the core (pnp, RA/RP mismatch) contributes too. The contributions were not separated
  further.
- **Why the spread is so large.**
  - The OTA sees only d(A−B)/dVOUT ≈ 0.020 V/V (operating point at tt 27 C, 300 uA: 19.9 mV per V).
  - So any offset at A–B, whether pair, mirror, pnp or RA/RP mismatch, reaches VOUT multiplied by about 50.
  - Roughly 17× of that is inherent: the PTAT part of VOUT (about 0.93 V) over ΔVEB (about 55 mV). The rest comes from RA being
    comparable to the pnp's dynamic resistance.
  - The existing cell has a much larger sense signal: ΔVGS of about 0.2–0.3 V times k of about 0.3.
- **What a next iteration has to do.** It must reduce the sigma by about 3× before the 3-bit trim can absorb it. Levers, none of
  them simulated here:
  - a larger ΔVEB (1:24 and/or a current ratio);
  - RA several times the pnp re, to approach the 17× floor;
  - larger and common-centroid pnps and resistors;
  - a wider trim (4 bits).

## Stability (DC operating point only: what was checked)

Operating point at tt 27 C, VOUT = 1.8126 V, code 4, where I = 301 uA (`build/tmp/tempco/stab/deck.sp`):
- **OTA.** gm(MPB) = 0.53 uS at 31 nA; gds(MPB) + gds(MNB) = 3.5 nS, so R_O ≈ 280 MΩ and the OTA gain is about 150. From the DC
  sweep, dV(O)/dVOUT = 3.3 V/V and d(A−B)/dVOUT = 0.020.
- **Shunt.** gm(MSH) = 6.05 mS, gds = 38 uS, Cgg(MSH) = 1.08 pF.
- **Core nodes A/B.** Pair Cgg is 79 fF behind about 1 MΩ.

Hand estimate from these numbers:
- **Dominant pole.** With only 30 pF on VOUT, VOUT cannot be the dominant pole. That would need a loop crossover of
  β·G·gm/C_L ≈ 3.3 × 6 mS / 30 pF ≈ 7e8 rad/s, far above any nA-biased internal node.
- **Internal pole.** The dominant pole is instead at O: 1/(280 MΩ × 1.1 pF) ≈ 3e3 rad/s, because the shunt gate is large. This is
  the only high-impedance node.
- **VOUT pole.** It is second, at 1/(R·30 pF). R is the source resistance in parallel with the 160 kΩ load and 1/gds of the shunt
  (26 kΩ), so R ≤ 26 kΩ.
- **Crossover.** ω_u ≈ (β·gm_OTA/C_O)·gm_MSH·R ≈ 58·R rad/s.
  - With R ≈ 6 kΩ (the rectifier, 3.6 V open versus 1.8 V at 0.3 mA): ω_u ≈ 3.5e5 rad/s against a VOUT pole near 5.5e6 rad/s, a
    phase margin of about 85°.
  - With R at its 26 kΩ bound: ω_u ≈ 1.5e6 rad/s against 1.3e6 rad/s, about 40–45°.
  - The A/B nodes, near 1e7 rad/s, cost a few degrees more.
- **ff 85 C.** The tail current is larger there, so ω_u is higher; this corner was not estimated.

These are estimates only. Before any layout, an AC loop-gain run (break at the gate of MSH) and a load-step transient with the
rectifier's real output impedance must confirm them.

## Other topologies tried (same core, simulated at the corners shown)

1. **OTA → NMOS driver with RPU → pfet_01v8 shunt**, as in the existing output stage (`gen.py` with `drv`).
   - It clamps steeply, but V at 300 uA was 2.0816 / 1.9796 / 1.8290 V at ss -20 / tt 27 / ff 85 C (driver 4/0.5, RPU 4 units).
   - The onset depends on whether the tail current lifts O to the driver's VGS against VSG(MS)/RPU, which is a systematic offset.
     This gives roughly 250 mV of drift, although the core balance point alone (V(A) = V(B)) moved only 1.8272 / 1.8358 /
     1.8411 V over tt -20/27/85 C.
   - This showed that the output stage must not add an absolute VGS condition.
2. **NMOS-input OTA with a pfet_01v8 mirror and a pfet_01v8 shunt matched to the mirror** (`genB.py`).
   - It is rejected: at ss -20 C the mirror cannot turn on at low VOUT, MNB pulls O low, and the shunt conducts. The cell sinks
     5.7 uA at VOUT = 1.0 V.
3. **No RG (α = 1)** and a foot made only of ΔVEB.
   - Not simulated as a clamp. By the argument above, it would be flat near 1.25 V and drift by about +(1.8 − 1.25)/300 K ≈
     +1.8 mV/K at 1.8 V.
4. **During tuning of the final form.**
   - OTA gain was the limit. In weak inversion the kit gives an output conductance at 10 nA (W = 1 um) of 2.2 nS for
     nfet_01v8_lvt L=8, 0.96 nS for nfet_01v8 L=8, 0.83 nS for nfet_01v8 L=16 and 0.30 nS for pfet_01v8_lvt L=8.
   - Hence the pfet_01v8_lvt L = 8 pair and the nfet_01v8 L = 16 mirror.
   - A pfet_01v8_lvt tail with its gate on a ladder tap leaked 33 nA at 1.1 V, ff 85 C. A pfet_01v8 0.42/8 tail with its gate at C
     leaked 0.96 nA there.

## Recommendation

- **Keep the topology.** The bandgap-comparator topology (a VSS-referenced RG for α ≈ 1.45, plus an OTA-driven NMOS shunt with no
  absolute VGS condition) removes the temperature and corner drift. It goes from 274 mV to 9 mV at code 4 in the kit corners and
  stays inside the 1.1 V budget.
- **Fix the mismatch before adopting it.** Its mismatch sensitivity (about 50× from A–B to VOUT) makes it unusable as it stands.
  Next steps:
  1. Raise ΔVEB and RA/re, and measure sigma again with `mc.py`.
  2. Run the AC/transient stability check.
  3. Decide on the resistor area (about 4× the existing cell's).
- **Existing cell meanwhile.** Keep it. Its code 0 already draws 82.9 nA at 1.1 V, ff 85 C, above the 60 nA budget; codes 0–3
  exceed the budget there.
