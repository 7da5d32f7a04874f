# afar-rectifier-study

Sign-off UHF RF-to-DC rectifiers and a trimmable limiter on SKY130A: three rival rectifiers to one
written specification (900 MHz, differential drive, 160 kOhm load, input power = available power under an
ideal conjugate match), laid out by our own code, extracted and compared.

## The two commands

```
make all     # main job: set up, characterise (schematic, corners), sign off (DRC, LVS, R+C extraction,
             # extracted corners), the pair limiter (layout sign-off, Monte Carlo trim, rectifier + limiter system,
             # load steps), hold every figure against spec/specification.toml, the region model grid, the rival
             # comparison and the hand-over views; writes reports/ and views/ (hours; cached, resumable)
make test    # the tests: set up, then pytest (CI's short forms of benches, sign-off and planted faults), then
             # the planted-fault verdicts and the list of figures not yet met (spec/shortfalls.toml)
```

`make all` (`python -m afar.mainjob`) runs the steps `characterise signoff limiter check model comparison views` in
order, each to its end even when an earlier one failed (a step of several commands runs all of them). It prints
where each step keeps its resumable state, one line per finished point (`[what] done/planned point: ok` or
`FAILED reason`), and ends with one summary: per step the exit status, wall time, ngspice runs (run and reused
from the cache), points planned / settled / failed with the reason; the spec rows the job held (PASS / FAIL /
OPEN, and whether the shortfalls list holds them); the shortfalls list; and every reason the job failed. It exits
1 when a step failed, a point could not be measured or a held row is not PASS. `make summary` prints the summary
of the last run again (from `build/job/`). A step also runs alone (`make limiter`); it then first makes what it
reads from an earlier step (the rectifier's extraction, the pair limiter's system points) if that is missing,
while inside `make all` a step never re-runs another. `python benchmarks/main_job.py --cores N` times the whole
job on a clean clone (reports/main_job_benchmark.md).

`make release` refuses while spec/shortfalls.toml holds a row; `make readme` rewrites the fault table below from
the last test run (`make test` writes no tracked file).

Both create or refresh `.venv` (Python 3.11, the packages in `pyproject.toml`) and install the package.
The EDA tools (ngspice, magic, netgen, klayout, openvaf, xschem) and the kit (`$PDK_ROOT/sky130A`) are
expected on the machine; the first step stops with a message naming whatever is missing.
`.ci/run` calls `make test` with a fresh, empty HOME. Set `AFAR_JOBS` to bound parallel ngspice runs (default: the cores the process may
use, so `taskset` bounds it too). The test run ends with every spec table a test held figures against (ours
beside the brief) and the time per stage (test module).

## Flow (folders)

| step | where | what |
|---|---|---|
| kit | `src/afar/pdk.py` | model library, corners, device names and limits, layers, rules: the only place for kit facts |
| cells | `src/afar/cells/` | one frozen dataclass per cell; validates in `__post_init__`; emits SPICE (and GDS/LEF via `src/afar/layout/`); declares its pins and where its substrate and deep n-wells are tied (`WELL_TIES`). The fixed-layout pnp_05v5 is drawn to the kit's W3p40L3p40 geometry (`pdk.PNP_W3P40_GEOMETRY`, compared layer by layer with the kit's device in `tests/test_pnp_geometry.py`) |
| benches | `src/afar/benches/` | ngspice decks from Jinja templates, run in parallel and cached by content (`build/runs/`), measured into plain records |
| sign-off | `src/afar/signoff/` | Magic drc(full) + KLayout `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS, the well and substrate ties from Magic's `.ext` (`wells.py`), Magic R+C extraction and its reduction measured against the full netlist (`reduction.py`), plate and terminal resistance to the pins (`plate_resistance.py`), spec check |
| reports | `src/afar/reports/`, `reports/` | generated markdown + PNG |
| hand-over views | `src/afar/views/`, `views/` | `python -m afar.views.all`: xschem symbol + testbench, LEF, Verilog-A (rectifier Vout(Pin, Iload), limiter clamp I(V, code)), datasheet per block; tables from `python -m afar.views.characterise_table --view extracted` and `python -m afar.views.clamp_va` |
| spec | `spec/specification.toml` | the one source of limits: each row's brief figure, our limit, its Pin (or Pin range and worst-case Pin), views and reason; the bench constants, corner lists (process, temperature), CI's worst points, the extracted view's settings, sign-off counts, model limits, the limiter's targets (`afar.spec` reads it; `tests/test_spec_ties.py` holds every user to it) |
| CI's settled states | `src/afar/benches/ci_points.py`, `tests/cases/settled/` | every transient point CI settles (block, view, corner, Pin; faults, rivals, the region model's check), each started from its committed settled state (drive and node voltages, with the digest of its netlist); `make fixtures` settles them again and rewrites the files |
| not yet met | `spec/shortfalls.toml` | the one list of what is not met (block, figure, view, corners, measured, limit, why, owning issue): every failing figure, and every block, row, view and fault of the mission not built or not measured yet; every test that holds spec rows fails on a non-passing row that is not listed and on a listed row that passes; `tests/test_shortfalls.py` holds the list against the mission's inventory (spec `[[mission.item]]`, each naming the tests that hold it), so it is empty only when all are built and met |
| hand analysis | `docs/hand-analysis.md` | milestone-1 analysis behind the limits (`python -m afar.hand_analysis`) |

Generated views (GDS, extraction output, waveforms, runs) live in `build/` and are never committed; LEF
(`views/`), reports and the spec are.

## Bench definitions

- Differential drive: two antiphase ideal sine sources at 900 MHz; the input power is the power they
  deliver (time average of v*i), which under an ideal conjugate match equals the available power. The drive
  amplitude is searched on log amplitude (`rectifier_tran.next_drive`): steps along the local slope until the
  requested power is bracketed, then the secant of the settled probes inside the bracket, bisection when the
  bracket has not halved in two steps; a probe whose output had not settled bounds the bracket (dropped when a
  settled probe contradicts it) and steers a step only while fewer than two probes have settled. The power tolerance and the count of probes
  (spec `[bench]`) are the spec's; a point that needs more probes is an error naming its last bracket.
- Each point is settled: the storage nodes are pre-charged (`.ic`) and the pre-charge is iterated until it
  is its own steady state and the late-cycle slope of Vout times RL*C is below the spec's settle tolerance of Vout
  (of the spec's floor voltage where Vout is below it; `[bench]`, reason in `[meta]`). A point that
  does not settle or converge is an error naming the deck, never a result.
- Views (spec `[views]`; each row names the one that signs it off in `signed_on`): the schematic; the extracted
  view = the Magic R+C extraction with each DC net's resistor mesh (VOUT, VSS, the hold nets, ISO) reduced onto its
  pin and device terminals, every resistance between them exact (`afar.benches.views.reduce_dc_nets`); and the
  full R+C netlist as extracted. At every spec corner and row Pin the sign-off replays each settled point on the
  extracted and the full netlist from the same end state and holds their difference to
  `[views.extracted.max_reduction_error]` (`afar.signoff.reduction`).
- CI's points start settled (issue 32): each transient point CI holds (`afar.benches.ci_points`) starts from its
  committed settled state in `tests/cases/settled/` (the drive and the end voltage of every storage and internal
  node) with the key of the netlist it was settled on: the netlist's sha256 (numbers to 6 digits) for a schematic
  or a planted fault; for the extracted view the key of what makes it (the GDS, the spec's extraction settings and
  the reduction's code), because Magic's R+C extraction of one GDS is not the same text from run to run. The
  settling and power gates are the bench's own, so a start that is not the netlist's steady state costs more runs
  or fails the point, never passes it. A fixture of another netlist (a resized device, a new layout) is refused
  before any run, naming `make fixtures`, which settles every CI point again (each from its old state) and rewrites
  the files; a test fails while one is stale. The main job's points start as before (the bench's first guess; the
  extracted sign-off from the schematic's end state).
- One sign-off per block per run: `afar.signoff.check.signed_block` signs a block off (DRC, LVS, device list) and
  extracts it with R and C once per process; every test and command that reads it shares that one, whichever asks
  first. A run's measured record is keyed by its deck and by the digest of the measuring code.
- A sign-off gate that did not run, or ran on nothing, is never clean (issue 33). `Signoff.clean` holds every part a
  sign-off claims (Magic DRC, KLayout DRC, LVS, the well check; a part not run is reported NOT RUN). Magic DRC
  refuses a GDS that is missing, a cell it does not hold or an empty cell (its script and `afar.signoff.drc`), and a
  count of 0 means clean only when the box Magic loaded holds the GDS cell's painted shapes and lies within all of
  them. KLayout DRC refuses an empty or unknown switch list and a non-zero exit, holds that each switch's section
  ran (its marker in KLayout's log, `pdk.KLAYOUT_SWITCHES`) and that the report holds every rule category those
  sections wrote. The netgen report must name the two cells and hold the top cell's netlist verdict, pin table and
  final result.
- LVS sees pins and sizes at the kit's tolerance. The schematic's `.subckt` line is the block's one port order:
  the layout's extracted ports (by name), the LEF (pins in that order), the xschem symbol, the Verilog-A module
  (its ports in that order) and the benches' connections must follow it, or LVS fails naming the view
  (`afar.signoff.lvs.PortCheck`, the views from `afar.views.ports`); every bench connects a block by port name
  (`afar.benches.connect.instance`). netgen's size tolerances are read from the kit's setup
  (`pdk.netgen_tolerances`); a size within them passes netgen and fails the project's exact device list (sizes to
  1 nm). `tests/test_lvs_blocks.py` damages a copy of each laid-out block's schematic: a key device's W and L just
  past and just inside the tolerance, two ports swapped and one deleted on the `.subckt` line.
- Wells and substrate are checked from the extraction itself (issue 17; `afar.signoff.wells`, a part of every
  sign-off with a schematic): a deep n-well tie (ISO) has no device terminal and a substrate tap need not have one,
  so netgen matches a layout whose ISO trunk is cut or whose substrate taps are gone. Magic's flat `.ext` names the
  node every well region sits on; each deep n-well must sit on the pin the cell declares (`WELL_TIES` on the cell's
  dataclass: ISO for the rectifiers), an n-well or isolated p-well on a named net must sit on a body (or pnp base)
  net of its schematic or the declared pin, one on an unnamed node must carry a terminal other than a body (else it
  floats), and the substrate must sit on the declared pin (VSS: at least one tap ties it). Each failure names the
  region, its position in um and its node; a missing, hierarchical or garbled `.ext`, or resistance classes not the
  kit tech file's, is an error. Latch-up tap reach (LU.2, LU.3) stays Magic drc(full)'s.
- Measured over the last 10 whole carrier cycles: Vout (mean), ripple (peak-to-peak), PCE = Vout^2/RL / Pin,
  the differential input impedance from the fundamental (Fourier projection), Req = V0^2/(2 Pin) and the
  L-match Q = sqrt(Req/72 - 1).

## Status (what is known to fall short)

Every figure not yet met, and every item of the mission not built yet, is a row of `spec/shortfalls.toml`, printed
at the end of every test run; nothing else is skipped (no skipif or xfail: a missing tool is an error from
`make tools`). What the tests hold, and where:

- Rectifier rows (`tests/test_rectifier_sim.py`, schematic; `tests/test_rectifier_signoff.py`, extracted R+C): the
  point rows at the spec's CI corners, and the ripple row at its worst case (spec `[ci.worst]`), where the extracted
  view's reduction is also replayed against the full R+C netlist; a planted netlist with its ground straps lost
  must fail that check (`tests/test_reduction.py` holds the reduction and its gate at the limit's edges).
- The system row (Vout up to 0 dBm with the limiter, `tests/test_limiter_power_bound.py`): held at every spec corner
  by power conservation on the pair limiter's DC curve (Vout * (I_lim + Vout/RL) <= Pin for any passive rectifier);
  the transient system points of `make limiter` give the figures themselves (reports/limiter_pair.md).
- Gates at their edges: `tests/test_gates_spec.py` (rows, spec_check, settling, power convergence),
  `tests/test_gates_signoff.py` (DRC counts in both decks, LVS verdicts, device lists, the port check; each tool's
  input missing or its output garbled), `tests/test_gates_tool_outputs.py` (ngspice waveforms, extracted device
  lists, the limiter's DC curve, the comparison's missing points, the main job's records), `tests/test_gates_models.py`
  (region model, Verilog-A, clamp model), the limiter's trim window, 1.1 V current and loop damping; the drive
  search's probe count and the settle-run count (`tests/test_power_search.py`).
- The main job itself (`tests/test_mainjob.py`): every step runs after a failed one, progress lines and step records,
  a summary that names each kind of failure; its last clean-clone run, per step, is reports/main_job_benchmark.md.
- CI's time (issue 32; `python benchmarks/ci_time.py`, a benchmark, not a test; reports/ci_benchmark.md): `.ci/run`
  on a clean clone, empty HOME, CPUs 0,1: 1060 s with the other six cores idle (commit 7e0f24f) and 1138 s with
  each of them running ngspice (commit 5f1c3a2), against a budget of 1800 s on 2 cores; after issue 33's gates
  (one more KLayout run, the LVS edges of five blocks, six block-level faults): 1196 s, 528 passed (commit 65c3573,
  other cores idle); after issue 17 (the well check and its faults in, the first limiter's tests out): 899 s, 583
  passed (commit 09209a1, the other six cores running ngspice). The extracted sign-off test is the largest part
  (429-450 s); every settled point CI holds starts from its committed state (see above).

## Packages

All named packages are served by PyPI (numpy, scipy, sympy, scikit-rf, gdstk, jinja2, pytest, matplotlib).

## Planted faults

Each fault is applied by test code (`tests/planted_faults.py`, `tests/test_layout_faults.py` and the tests named in
the table; each says first that it is a deliberate test bug and which check must catch it) to a copy of a generated
view (schematic netlist, generator parameters or GDS) and must be caught by the named check; CI fails if one
passes, is skipped or does not run. The table is
regenerated from the last test run by `make readme` (`python -m afar.reports.fault_table --write-readme`).

<!-- FAULTS:BEGIN -->
| planted fault | check that catches it | last run |
|---|---|---|
| 1. cross-coupled gates rewired as diodes | spec check: PCE at -15 dBm | caught |
| 2. coupling MiM cut to one tenth | spec check: L-match Q at -15 dBm (Q rises above 30; finding: the Vout row does not fail, under ideal-match Pin the source absorbs the series reactance) | caught |
| 3. trim/ladder resistor shorted in the pair limiter's layout | netgen LVS mismatch + clamp out of range (22 of 24 RX units shorted: no clamp below 2.2 V at any trim code) | caught |
| 4. MiM-to-MiM spacing cut | Magic and KLayout DRC: capm.2a | caught |
| 4b. via3 spacing cut | KLayout DRC: via3.2 | caught |
| 5. device mis-sized in the layout (lone nfet) | netgen LVS property error (w) | caught |
| 5b. cc_rect_n2: one finger of the stage-1 cross-coupled PMOS MP1_1 drawn 0.5 um wider | netgen LVS property error (w, 18 against 17.5 um once the 7 fingers merge; netgen then also fails the pin matching, RFP/RFN, resolving the mirror symmetry by property value) | caught |
| 5c. pair limiter: M2 (the PTAT pair's one-finger pfet) drawn 0.5 um wider | netgen LVS property error (w) | caught |
| 6a. net shorted in the layout (lone nfet) | netgen LVS mismatch | caught |
| 6b. net opened in the layout (lone nfet) | netgen LVS mismatch | caught |
| 6c. cc_rect_n2: stage-1 X1 and Y1 buses shorted (met2) | netgen LVS mismatch | caught |
| 6d. cc_rect_n2: X1 cut from its coupling MiM (met4 strap removed) | netgen LVS mismatch | caught |
| 6e. pair limiter: OTA output O shorted to the mirror node DM (met2 tracks) | netgen LVS mismatch | caught |
| 6f. pair limiter: trim ladder tap G1 opened (met3 riser cut) | netgen LVS mismatch | caught |
| 6g. rectifiers (cc_rect_n2, dickson_d3, svc_rect_n2): the ISO trunk cut between the pin and the deep n-well rings | sign-off well check: every deep n-well off ISO, named with its position (the test holds that LVS and the device list pass) | caught |
| 6h. cc_rect_n2: the stage-1 pocket's two ISO straps cut (stage 2's kept) | sign-off well check: the stage-1 deep n-well alone named | caught |
| 6i. every laid-out block (the three rectifiers, the pair limiter): all substrate taps removed | sign-off well check: the substrate is not on VSS (cc_rect_n2: the test holds that LVS and the device list pass) | caught |
| 6j. pair limiter: the tail MT's n-well tie (its n-tap ring) removed | sign-off well check: that n-well floats, named with its position (netgen LVS fails too) | caught |
| 7. extracted view whose ground straps are lost (VSS resistances x 1000) | the reduction replayed against the full R+C netlist at the ripple row's worst point: beyond [views.extracted.max_reduction_error] | caught |
<!-- FAULTS:END -->
