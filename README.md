# afar-rectifier-study

Sign-off UHF RF-to-DC rectifiers and a trimmable limiter on SKY130A: three rival rectifiers to one
written specification (900 MHz, differential drive, 160 kOhm load, input power = available power under an
ideal conjugate match), laid out by our own code, extracted and compared.

## The two commands

```
make all     # main job: set up, characterise (schematic, corners), sign off (DRC, LVS, R+C extraction,
             # extracted corners), hold every figure against spec/specification.toml, then the limiter
             # (layout sign-off, Monte Carlo trim, rectifier + limiter system), the region model grid, the
             # rival comparison and the hand-over views; writes reports/ and views/ (hours; cached, resumable)
make test    # the tests: set up, then pytest (CI's short forms of benches, sign-off and planted faults)
```

Both create or refresh `.venv` (Python 3.11, the packages in `pyproject.toml`) and install the package.
The EDA tools (ngspice, magic, netgen, klayout, openvaf, xschem) and the kit (`$PDK_ROOT/sky130A`) are
expected on the machine; the first step stops with a message naming whatever is missing.
`.ci/run` calls `make test`. Set `AFAR_JOBS` to bound parallel ngspice runs (default: the cores the process may
use, so `taskset` bounds it too). The test run ends with every spec table a test held figures against (ours
beside the brief) and the time per stage (test module).

## Flow (folders)

| step | where | what |
|---|---|---|
| kit | `src/afar/pdk.py` | model library, corners, device names and limits, layers, rules: the only place for kit facts |
| cells | `src/afar/cells/` | one frozen dataclass per cell; validates in `__post_init__`; emits SPICE (and GDS/LEF via `src/afar/layout/`) |
| benches | `src/afar/benches/` | ngspice decks from Jinja templates, run in parallel and cached by content (`build/runs/`), measured into plain records |
| sign-off | `src/afar/signoff/` | Magic drc(full) + KLayout `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS, Magic R+C extraction, spec check |
| reports | `src/afar/reports/`, `reports/` | generated markdown + PNG |
| hand-over views | `src/afar/views/`, `views/` | `python -m afar.views.all`: xschem symbol + testbench, LEF, Verilog-A (rectifier Vout(Pin, Iload), limiter clamp I(V, code)), datasheet per block; tables from `python -m afar.views.characterise_table --view extracted` and `python -m afar.views.clamp_va` |
| spec | `spec/specification.toml` | the frozen specification: brief figure, our limit, conditions, reason |
| hand analysis | `docs/hand-analysis.md` | milestone-1 analysis behind the limits (`python -m afar.hand_analysis`) |

Generated views (GDS, extraction output, waveforms, runs) live in `build/` and are never committed; LEF
(`views/`), reports and the spec are.

## Bench definitions

- Differential drive: two antiphase ideal sine sources at 900 MHz; the input power is the power they
  deliver (time average of v*i), which under an ideal conjugate match equals the available power. The drive
  amplitude is found by a bracketed secant on log P versus log amplitude to within 0.05 dB.
- Each point is settled: the storage nodes are pre-charged (`.ic`) and the pre-charge is iterated until it
  is its own steady state and the late-cycle slope of Vout times RL*C is below 0.2 % of Vout. A point that
  does not settle or converge is an error naming the deck, never a result.
- Measured over the last 10 whole carrier cycles: Vout (mean), ripple (peak-to-peak), PCE = Vout^2/RL / Pin,
  the differential input impedance from the fundamental (Fourier projection), Req = V0^2/(2 Pin) and the
  L-match Q = sqrt(Req/72 - 1).

## Status (what is known to fall short)

- The first layout's extracted ff 85 C defect is closed by a resize (session 2): PMOS lvt 7 x 2.5 / 0.8 um
  instead of 7 x 3.5 / 0.35 um (the hot fast corner lost its output to PMOS reverse leakage), 2 x 2 poly contacts
  on a wider gate bar (the input runs at Q ~ 16, so the reactive current is ~Q times the real one and every ohm
  of gate, contact and via resistance on X/Y costs real power), and 8 storage plates instead of 4 (ripple at
  0 dBm was 23 mV with 4). Extracted R+C, -15 dBm: tt 1.447 V / 41.6 %, ss -20 C 1.618 V / 52.2 %,
  ff 85 C 1.221 V / 29.3 %. The rest of the X/Y series resistance is in the diffusion contacts (185 and
  585 ohm per licon on n+ and p+).
- Ripple (rectifier alone, schematic) at 0 dBm is 10.9-12.7 mV over the five spec corners, where the rectifier
  alone reaches 3.5-3.9 V: the limiter must take that current.
- Limiter, two topologies. The first cell (`shunt_limiter`, reports/limiter.md) FAILS the system row "Vout <= 1.9 V
  up to 0 dBm" cold: both extracted, 0 dBm, ss -20 C 1.918 V (its clamp falls 2.2 mV/K; F = VEB + VGS(MD)
  extrapolates to 2.3 V at 0 K). The second cell (`shunt_limiter_pair`, reports/limiter_pair.md) is the one to
  sign off: it multiplies VEB by 1 + R1a/RG (about 1.36) and takes its PTAT term from a 64 : 1 pfet pair's
  delta-VGS, which is also the comparator input: flat near 1.8 V (tt, 300 uA: 1.759 / 1.788 / 1.800 V at
  -20 / 27 / 85 C), trimmed dies 1.759..1.830 V over the five processes and -20..85 C (DC, schematic), 40-die MC
  untrimmed sigma 23.3 mV, trimmed worst 14.1 mV from 1.8 V, 1.1 V current as trimmed <= 62.4 nA. Layout DRC 0 / 0,
  LVS unique match. System row, rectifier (reduced R+C) + limiter (+C) both extracted, each die at its 27 C trim
  code (session 5): 0 dBm tt 1.792 V, ss -20 C 1.765 V, ss 85 C 1.814 V, ff -20 C 1.757 V, ff 85 C 1.812 V (all
  <= 1.9 V); -15 dBm with the limiter attached tt 1.446 V / 41.5 %, ss -20 C 1.615 V / 52.0 %, ss 85 C 1.417 V /
  39.9 %, ff -20 C 1.447 V / 41.5 %, ff 85 C 1.219 V / 29.2 % (all pass). Still short: the clamp loop is
  under-damped at clamp onset (load step, schematic: zeta 0.12 at ff 85 C 20 uA, 0.23 at tt); a 2 pF Miller
  capacitor from the comparator output to VOUT removes the ringing in a schematic study, but is not in the cell or
  its layout yet. Its hand-over views (symbol, testbench, LEF, clamp Verilog-A from the extracted view, datasheet)
  are in views/; the rectifier's datasheet was not regenerated (its result sets are not on this machine).
- Region model (reports/model_validation.md): the grid is complete, 140 ngspice points over all 36 configurations,
  worst +10.1 %, none outside 15 %; benchmark one run 1369x warm, 484x cold (the cold point misses 1000x).
- Rival comparison (reports/comparison.md) is still a partial sweep: 0 dBm at the worst corners (and the
  cross-coupled cell's tt 0 dBm) did not run; the report lists the missing points and the command that resumes them.
- Monte Carlo of the limiter uses the kit's mismatch (MC_MM_SWITCH=1) as is, and adds the kit's global process
  sigmas (in ngspice the `mc` section's GAUSS(0, rel) process terms are exactly 0 and the Vth0 sigmas are
  commented Spectre `vary` lines). They are drawn once per die from its seed and written as numbers: an
  AGAUSS `.param` is drawn anew at every instance in ngspice (tested), which had made earlier "process" sigmas
  per-device and inflated (breakdown in the limiter reports). Re-run with one draw per die (session 4, 40 dies):
  the first cell's untrimmed sigma is 8.7 mV (trimmed worst 13.6 mV), not the 26.1 mV that reports/limiter.md
  still shows; that report was not regenerated because its system points (hours of transients) are not in this
  machine's build/.

## Packages

All named packages are served by PyPI (numpy, scipy, sympy, scikit-rf, gdstk, jinja2, pytest, matplotlib).

## Planted faults

Each fault is applied by code to a copy of a generated view (schematic netlist, generator parameters or
GDS) and must be caught by the named check; CI fails if one passes. The table is regenerated from the last
test run by `make test` (`python -m afar.reports.fault_table`).

<!-- FAULTS:BEGIN -->
| planted fault | check that catches it | last run |
|---|---|---|
| 1. cross-coupled gates rewired as diodes | spec check: PCE at -15 dBm | caught |
| 2. coupling MiM cut to one tenth | spec check: L-match Q at -15 dBm (Q rises above 30; finding: the Vout row does not fail, under ideal-match Pin the source absorbs the series reactance) | caught |
| 3. trim resistor shorted in the layout | netgen LVS mismatch + clamp out of range | caught |
| 3b. trim/ladder resistor shorted in the pair limiter's layout | netgen LVS mismatch + clamp out of range (22 of 24 RX units shorted: no clamp below 2.2 V at any trim code) | caught |
| 4. MiM-to-MiM spacing cut | Magic and KLayout DRC: capm.2a | caught |
| 4b. via3 spacing cut | KLayout DRC: via3.2 | caught |
| 5. device mis-sized in the layout | netgen LVS property error (w) | caught |
| 6a. net shorted in the layout | netgen LVS mismatch | caught |
| 6b. net opened in the layout | netgen LVS mismatch | caught |
<!-- FAULTS:END -->
