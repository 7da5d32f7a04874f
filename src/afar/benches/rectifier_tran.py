"""The rectifier transient bench: drive amplitude found for a requested available power, output settled.

Each point iterates (amplitude, pre-charge) with secant steps until the delivered power is within
POWER_TOL_DB of the request and the late-cycle output slope is flat; a point that will not settle or
converge is an error, not a result.
"""
from __future__ import annotations

import functools
import hashlib
import json
import math
import os
import shutil
from dataclasses import asdict, dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from afar import pdk, spec
from afar.benches import measure
from afar.benches.runner import Deck, SimulationError, run_deck
from afar.benches.connect import instance

_BENCH = spec.bench()
FREQ = _BENCH.frequency_hz
LOAD_OHMS = _BENCH.load_ohms
SAMPLES_PER_CYCLE = 100
POWER_TOL_DB = _BENCH.power_tolerance_db
SETTLE_TOL = _BENCH.settle_tolerance      # remaining drift (slope x tau) relative to Vout
SETTLE_FLOOR_V = _BENCH.settle_floor_v   # Vout below this is judged as if it were this (spec [meta].settle_floor)
MAX_SETTLE = _BENCH.max_settle_runs
MAX_POWER_STEPS = _BENCH.max_drive_probes   # bracketing, then at worst a bisection every third probe
OPTION_SETS = ("method=trap reltol=1e-4", "method=gear reltol=1e-4", "method=gear reltol=1e-4 itl4=200")

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass(frozen=True)
class BenchSettings:
    cycles: int = 500          # carrier cycles simulated per run
    window: int = 20           # late cycles saved and measured
    load_ohms: float = LOAD_OHMS
    load_amps: float = 0.0     # extra DC load current (for Iload sweeps)
    timeout_s: float = 1200.0  # per ngspice run (extracted R+C views on a loaded 2-core machine need minutes)

    def __post_init__(self):
        if self.window < 5 or self.window >= self.cycles:
            raise ValueError(f"bench.window={self.window} must be >= 5 and < cycles={self.cycles}")
        if self.load_ohms <= 0:
            raise ValueError(f"bench.load_ohms={self.load_ohms} must be > 0")


@dataclass
class PointResult:
    cell: str
    corner: str
    view: str
    pin_dbm_target: float
    pin_dbm: float
    amplitude: float          # per-side source amplitude (V); differential amplitude is twice this
    vout: float
    ripple: float
    pce: float
    p_in: float
    z_in_re: float
    z_in_im: float
    r_par: float
    c_par: float
    r_eq: float
    q_lmatch: float
    slope_v_per_s: float
    iterations: int
    load_ohms: float
    load_amps: float
    power_steps: int = 0      # drive probes the power search used (0: a record from before this field)
    extra: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return asdict(self)


# The bench's node for each port of the rectifier under test (by name: afar.benches.connect.instance)
DUT_CONNECTIONS = {"RFP": "rfp", "RFN": "rfn", "VOUT": "vout", "VSS": "0", "ISO": "iso"}


def render(netlist: str, cell_name: str, corner: pdk.Corner, amplitude: float, precharge: dict,
           settings: BenchSettings, options: str, title: str) -> str:
    period = 1.0 / FREQ
    return _ENV.get_template("rectifier_tran.sp.j2").render(
        title=title, model_lib=pdk.model_lib(), corner=corner, options=options, netlist=netlist,
        dut=instance("XDUT", netlist, cell_name, DUT_CONNECTIONS), amplitude=f"{amplitude:.6g}", freq=f"{FREQ:g}",
        load_ohms=f"{settings.load_ohms:g}",
        load_amps=f"{settings.load_amps:g}" if settings.load_amps else "", precharge=precharge,
        tstep=f"{period / SAMPLES_PER_CYCLE:.6g}", tstop=f"{settings.cycles * period:.6g}",
        tstart="0")


def _numbers(path: Path, cols: list[str]) -> np.ndarray:
    """The rows below the file's header line as floats, one column per name in `cols`. A missing file, a line
    that is not that many numbers, or a NaN / inf value is a SimulationError naming the file and the line: no
    figure is measured from it."""
    ncols = len(cols)
    if not path.is_file():
        raise SimulationError(f"{path}: waveform file missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows below the header ({len(lines)} line(s))")
    if len(lines[0].split()) != ncols:
        raise SimulationError(f"{path} line 1: header names {len(lines[0].split())} columns, the deck saves {ncols}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(lines) - 1, ncols):
        # loadtxt said no, or skipped a blank or comment line: find the line and name it
        for k, line in enumerate(lines[1:], 2):
            try:
                ok = len([float(t) for t in line.split()]) == ncols
            except ValueError:
                ok = False
            if not ok:
                raise SimulationError(f"{path} line {k}: not {ncols} numbers: {line.strip()[:80]!r}")
        raise SimulationError(f"{path}: rows not read as a {len(lines) - 1} x {ncols} table")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        r, c = bad[0]
        raise SimulationError(f"{path} line {r + 2}: {cols[c]} is {data[r, c]} "
                              f"({len(bad)} non-finite value(s) in the file)")
    return data


def _asked_cycles(deck: Path) -> float:
    """Carrier cycles the deck's `tran` line asks to save: (tstop - tstart) x FREQ."""
    if not deck.is_file():
        raise SimulationError(f"{deck}: deck missing: the cycles it asked to save are unknown")
    for k, line in enumerate(deck.read_text().splitlines(), 1):
        tok = line.split()
        if tok and tok[0].lower() == "tran":
            try:
                return (float(tok[2]) - (float(tok[3]) if len(tok) > 3 else 0.0)) * FREQ
            except (IndexError, ValueError):
                raise SimulationError(f"{deck} line {k}: tran line not read as tstep tstop [tstart]: "
                                      f"{line.strip()!r}") from None
    raise SimulationError(f"{deck}: no tran line: the cycles it asked to save are unknown")


def _read_waves(folder: Path, nodes: list[str]) -> dict[str, np.ndarray]:
    """The run's waveforms by column, whole cycles on the uniform grid from t = 0. A file holding fewer cycles
    than the deck (folder/deck.sp) asked to save is a SimulationError naming it: a run cut short measures no
    Vout, ripple or PCE."""
    path = folder / "out.txt"
    cols = ["time", "vp", "vn", "ip", "in", "vout"] + [n for n in nodes if n != "vout"]
    data = _numbers(path, cols)
    asked = _asked_cycles(folder / "deck.sp")
    held = float(data[-1, 0] - data[0, 0]) * FREQ
    # two samples of slack: the saved grid ends within a step of tstop, and the deck's times have 6 digits
    if held < asked - 2.0 / SAMPLES_PER_CYCLE:
        raise SimulationError(f"{path}: holds {held:.4g} carrier cycles, the deck asked to save {asked:.4g} "
                              f"(cut short)")
    # whole cycles on the uniform grid, from t = 0
    n = (len(data) - 1) // SAMPLES_PER_CYCLE * SAMPLES_PER_CYCLE
    return {c: data[:n, k] for k, c in enumerate(cols)}


def extrapolated_vout(vout: np.ndarray) -> float:
    """Final value of a single-pole settling from three equally spaced cycle means (Aitken's delta-squared)."""
    means = measure.cycle_means(vout, SAMPLES_PER_CYCLE)
    n = len(means)
    m1, m2, m3 = means[n // 4], means[(n // 4 + n - 1) // 2], means[n - 1]
    d1, d2 = m2 - m1, m3 - m2
    if abs(d2 - d1) < 1e-9 or d1 * d2 <= 0 or abs(d2) >= abs(d1):
        return float(m3 + d2)   # not a clean decay: step on by the last increment
    return float(m3 - d2 * d2 / (d2 - d1))


def _measure(waves: dict, settings: BenchSettings) -> dict:
    spc = SAMPLES_PER_CYCLE
    window = waves["vout"][-settings.window * spc:]
    last = 10 * spc
    vp, vn, ip, in_ = (waves[k][-last:] for k in ("vp", "vn", "ip", "in"))
    vout = waves["vout"][-last:]
    # ngspice source current flows into the + terminal: current into the rectifier is -i
    p_in = measure.delivered_power([vp, vn], [-ip, -in_])
    v_mean = float(np.mean(vout))
    i_load = v_mean / settings.load_ohms + settings.load_amps
    v_diff = vp - vn
    i_diff = (-ip + in_) / 2.0
    z = measure.fundamental_impedance(v_diff, i_diff, spc)
    r_par, c_par = measure.parallel_rc(z, FREQ)
    v0 = abs(measure.fundamental_phasor(v_diff, spc))
    r_eq = measure.equivalent_resistance(v0, p_in) if p_in > 0 else float("nan")
    return dict(
        p_in=p_in, vout=v_mean, ripple=measure.ripple(vout),
        pce=(v_mean * i_load / p_in) if p_in > 0 else float("nan"),
        z=z, r_par=r_par, c_par=c_par, r_eq=r_eq,
        q=measure.lmatch_q(r_eq) if r_eq > measure.ANTENNA_OHMS else 0.0,
        slope=measure.settling_slope(window, spc, 1.0 / FREQ),
        v_final=extrapolated_vout(waves["vout"]),
        v_end=float(np.mean(waves["vout"][-spc:])),
        node_end={k: float(np.mean(w[-spc:])) for k, w in waves.items() if k not in ("time", "vp", "vn", "ip", "in")},
    )


@functools.cache
def measuring_code_digest() -> str:
    """Digest of the code that turns a run's waveforms into its record (this module's readers and measurement, and
    afar.benches.measure): a cached record is reused only by the code that wrote it."""
    import inspect
    readers = (_numbers, _asked_cycles, _read_waves, extrapolated_vout, _measure)
    parts = [inspect.getsource(measure)] + [inspect.getsource(f) for f in readers]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:12]


def _measured_run(deck: Deck, nodes: list[str], settings: BenchSettings) -> dict:
    """Run (or reuse) a deck and measure it; the waveform file is dropped once its record is kept. The record is
    keyed by the deck (its folder), the settings that measure it and the measuring code's digest."""
    folder = run_deck(deck)
    record = folder / (f"measure_w{settings.window}_r{settings.load_ohms:g}_i{settings.load_amps:g}"
                       f"_{measuring_code_digest()}.json")
    if not record.is_file() and not (folder / "out.txt").is_file():
        # measured by other code before, its waveform dropped: run the deck again for this code's record
        shutil.rmtree(folder, ignore_errors=True)
        folder = run_deck(deck)
    if record.is_file():
        m = json.loads(record.read_text())
    else:
        waves = folder / "out.txt"
        if not waves.is_file():
            raise SimulationError(f"deck '{deck.name}' ({folder}): waveform gone and no record; delete the folder")
        m = _measure(_read_waves(folder, nodes), settings)
        m["z"] = [m["z"].real, m["z"].imag]
        tmp = record.with_suffix(".tmp")
        tmp.write_text(json.dumps(m))
        os.replace(tmp, record)
        if not os.environ.get("AFAR_KEEP_WAVES"):
            waves.unlink()
    m["z"] = complex(*m["z"])
    return m


def _precharge(cell, v_ic: float, state: dict | None) -> dict:
    """The cell's own guess, or the previous run's end state scaled to the new output pre-charge."""
    guess = cell.precharge(v_ic)
    if state and abs(state.get("vout", 0)) > 1e-3:
        scale = v_ic / state["vout"]
        guess = {k: state.get(k, v) * scale for k, v in guess.items()}
    return {k: round(v, 6) for k, v in guess.items()}


def _run(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, label) -> dict:
    """One transient, retried with stiffer integration settings before giving up."""
    errors = []
    ic = _precharge(cell, v_ic, state)
    for opts in OPTION_SETS:
        deck = Deck(f"{cell.name} {view} {corner.name} {pin_dbm:+.1f}dBm {label}",
                    render(netlist, cell.name, corner, amp, ic, settings, opts,
                           f"{cell.name} {view} {corner.name} Pin={pin_dbm} dBm"), timeout_s=settings.timeout_s)
        try:
            return _measured_run(deck, list(ic), settings)
        except SimulationError as exc:
            errors.append(str(exc))
    raise SimulationError(f"{cell.name} {view} {corner.name} {pin_dbm} dBm: no integration setting converged: "
                          + " | ".join(errors))


def replay(cell, corner: pdk.Corner, point: dict, netlist: str, view: str, settings: BenchSettings) -> dict:
    """One run of `netlist` at a settled point's drive, started from that point's end state (no search, no
    settling loop): two netlists of one layout compared on the same deck (issue 15). Returns the measurements of
    the last 10 cycles (vout, ripple, p_in, pce, q) and the run's late slope."""
    state = (point.get("extra") or {}).get("end_state")
    if not state or "vout" not in state:
        raise SimulationError(f"{cell.name} {corner.name} {point.get('pin_dbm_target')} dBm: the point has no end "
                              "state to replay from (a record from before issue 15)")
    m = _run(cell, corner, netlist, view, point["pin_dbm_target"], point["amplitude"], state["vout"], state, settings,
             "replay")
    return {k: m[k] for k in ("vout", "ripple", "p_in", "pce", "q", "slope")}


def bench_text() -> str:
    """The bench in one paragraph for reports, its figures read from the spec and this module."""
    return (f"Bench: two antiphase ideal sources at {FREQ / 1e6:g} MHz, RL = {LOAD_OHMS / 1e3:g} kohm, Pin = delivered "
            f"power (ideal conjugate match) found to within {POWER_TOL_DB:g} dB, output settled (late-cycle slope x "
            f"RL*C below {100 * SETTLE_TOL:g} % of Vout, or of {SETTLE_FLOOR_V:g} V below it); measured over the last 10 carrier cycles. Zin is V1/I1 of the "
            f"differential port at the fundamental; Req = V0^2/(2 Pin); Q = sqrt(Req/{measure.ANTENNA_OHMS:g} - 1).")


def settled(slope_v_per_s: float, tau_s: float, vout: float) -> bool:
    """The settling gate: the output's remaining drift over one time constant is within SETTLE_TOL of Vout."""
    return abs(slope_v_per_s * tau_s) <= SETTLE_TOL * max(abs(vout), SETTLE_FLOOR_V)


def power_converged(p_in_w: float, pin_dbm: float) -> bool:
    """The power gate: the drive delivers the requested available power within POWER_TOL_DB."""
    return p_in_w > 0 and abs(measure.dbm(p_in_w) - pin_dbm) <= POWER_TOL_DB


def clamped(tau, vout: float) -> bool:
    """True where something besides RL holds the output: a cell's settle_tau says so by a `clamped(vout)`
    attribute (afar.limiter.system)."""
    test = getattr(tau, "clamped", None)
    return bool(test and test(vout))


def settle(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau) -> tuple[dict, float, int, dict]:
    """Find the pre-charge that is its own steady state at this amplitude: secant on v_end - v_ic,
    inner nodes carried over from the previous run's end."""
    prev = None
    for it in range(1, MAX_SETTLE + 1):
        m = _run(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, f"A={amp:.5g} ic={v_ic:.5g}")
        state = m["node_end"]
        err_db = measure.dbm(m["p_in"]) - pin_dbm if m["p_in"] > 0 else -99.0
        far = abs(err_db) > 3.0 or (abs(err_db) > 1.0 and it >= 2)   # the drive is wrong: settle later
        tau_now = tau(m["vout"]) if callable(tau) else tau
        if far or settled(m["slope"], tau_now, m["vout"]):
            return m, v_ic, it, state
        f = m["v_end"] - v_ic
        v_new = m["v_final"]
        if prev is not None and prev[1] != f:
            v_new = v_ic - f * (v_ic - prev[0]) / (f - prev[1])
        if clamped(tau, v_ic):
            # the output is held by a loop slower than the output node (a clamp): a pre-charge secant on
            # Vout alone restarts that loop off its trajectory; continue from the end state instead
            v_new = m["v_end"]
        prev = (v_ic, f)
        v_ic = v_new   # may be negative: a faulty cell can pump the wrong way
    raise SimulationError(f"{cell.name} {view} {corner.name} {pin_dbm} dBm: output not settled after {MAX_SETTLE} "
                          f"runs at amplitude {amp:.4g} V (last slope {m['slope']:.3g} V/s)")


@dataclass(frozen=True)
class DriveProbe:
    """One settle at a drive: log amplitude, delivered-power error (dB) and whether the output had settled.
    An unsettled probe (the settle stopped early because the drive was far off) bounds the search by its sign
    and steers a step only while fewer than two probes have settled (next_drive)."""
    x: float
    err_db: float
    settled: bool


# the drive search (bracket, then secant/bisection on log amplitude): counts, not times
DEFAULT_SLOPE_DB_PER_NEPER = 20.0      # dP(dB)/d ln(A) before two probes give one (P ~ A^2.3)
# a load whose conductance does not fall with the drive takes at least P ~ A^2 (20/ln 10 dB per neper); a flatter
# pair of probes is an unsettled reading, not the load, and must not make a step longer than the square law's
SLOPE_BOUNDS_DB_PER_NEPER = (20.0 / math.log(10.0), 200.0)
MAX_STEP_NEPER = 0.7                   # a factor 2 in amplitude per step while bracketing
BISECT_AFTER = 2                       # bisect when the bracket has not halved in this many steps
RESOLVE_NEPER = 1e-4                   # a bracket this narrow holds no other answer: an unsettled end is probed again
NO_POWER_DB = -99.0                    # the error a probe that drew no power counts as


def trusted(probes: list[DriveProbe]) -> list[DriveProbe]:
    """The probes that may bound the search, in probe order. An unsettled probe that a settled one contradicts
    (same side of the target, the other side in x, or the same x) is dropped: its error was the settling's, not
    the drive's."""
    settled = [p for p in probes if p.settled]

    def ok(p: DriveProbe) -> bool:
        if p.settled:
            return True
        if p.err_db < 0:
            return not any(q.err_db > 0 and q.x <= p.x for q in settled)
        return not any(q.err_db < 0 and q.x >= p.x for q in settled)
    return [p for p in probes if ok(p)]


def bracket(probes: list[DriveProbe]) -> tuple[DriveProbe | None, DriveProbe | None]:
    """The tightest (below, above) pair of trusted probes around the target: P rises with the drive. Where two
    probes disagree with that (the one below the target at a drive no lower than the one above: noise, or an
    unsettled reading), the older of the two goes, so a bracket always has below.x < above.x."""
    usable = trusted(probes)
    while True:
        below = max((p for p in usable if p.err_db < 0), key=lambda p: (p.x, p.settled), default=None)
        above = min((p for p in usable if p.err_db > 0), key=lambda p: (p.x, not p.settled), default=None)
        if below is None or above is None or below.x < above.x:
            return below, above
        usable.remove(below if usable.index(below) < usable.index(above) else above)


def _slope(a: DriveProbe, b: DriveProbe) -> float | None:
    """dP(dB)/d ln A between two probes, None unless finite and rising."""
    if a.x == b.x:
        return None
    k = (b.err_db - a.err_db) / (b.x - a.x)
    return k if math.isfinite(k) and k > 0 else None


def next_drive(probes: list[DriveProbe], widths: list[float]) -> float:
    """The next log amplitude, from the trusted probes (a probe that drew no power steers no slope).

    Without a bracket: a step along the local slope (the two latest settled probes, else the two latest), at most
    MAX_STEP_NEPER. With one: the secant of those two probes when it lands inside the bracket, else bisection;
    bisection too when the bracket has not halved in BISECT_AFTER steps (`widths`: the bracket width after each
    step), so a bracket at least halves every BISECT_AFTER + 1 steps. An unsettled end that the secant of two
    settled probes points past, or that the bracket has closed onto (narrower than RESOLVE_NEPER or than the
    power tolerance over the slope), is probed once more first: settled there, it either holds or is dropped,
    so a wrong unsettled reading cannot hold the search."""
    usable = trusted(probes)
    steer = [p for p in usable if p.err_db > NO_POWER_DB]
    settled = [p for p in steer if p.settled]
    pair = settled[-2:] if len(settled) >= 2 else steer[-2:]
    slope = _slope(*pair) if len(pair) == 2 else None
    below, above = bracket(probes)
    if below is None or above is None:
        s = min(max(slope or DEFAULT_SLOPE_DB_PER_NEPER, SLOPE_BOUNDS_DB_PER_NEPER[0]), SLOPE_BOUNDS_DB_PER_NEPER[1])
        if settled and (not steer or abs(settled[-1].err_db) <= abs(steer[-1].err_db)):
            ref = settled[-1]
        else:
            ref = steer[-1] if steer else probes[-1]
        return ref.x + min(max(-ref.err_db / s, -MAX_STEP_NEPER), MAX_STEP_NEPER)
    lo, hi = below.x, above.x
    mid = 0.5 * (lo + hi)
    x = pair[-1].x - pair[-1].err_db / slope if slope else None
    # an unsettled end that the settled probes' secant points past, or that the bracket has closed onto, is
    # probed again (once): settled there it holds or is dropped, so a wrong unsettled reading cannot hold the search
    both_settled = len(pair) == 2 and pair[0].settled and pair[1].settled
    for end, past in ((below, x is not None and x <= lo), (above, x is not None and x >= hi)):
        closed = hi - lo < RESOLVE_NEPER or (slope is not None and (hi - lo) * slope < POWER_TOL_DB)
        if not end.settled and ((both_settled and past) or closed) and sum(p.x == end.x for p in probes) == 1:
            return end.x
    stalled = len(widths) > BISECT_AFTER and widths[-1] > 0.5 * widths[-1 - BISECT_AFTER]
    if stalled or x is None:
        if not stalled and below.settled and above.settled:   # false position between two settled ends
            return below.x - below.err_db * (hi - lo) / (above.err_db - below.err_db)
        return mid
    margin = 0.01 * (hi - lo)
    return x if lo + margin < x < hi - margin else mid


def _bracket_text(probes: list[DriveProbe]) -> str:
    below, above = bracket(probes)
    show = lambda p: "none" if p is None else f"A={math.exp(p.x):.6g} V ({p.err_db:+.3f} dB{'' if p.settled else ', unsettled'})"
    return f"last bracket: below {show(below)}, above {show(above)}"


def simulate_point(cell, corner: pdk.Corner, pin_dbm: float, settings: BenchSettings = BenchSettings(),
                   netlist: str | None = None, view: str = "schematic",
                   guess: tuple[float, float] | None = None, settle_fn=None, state0: dict | None = None) -> PointResult:
    """Settle `cell` at available power pin_dbm. `netlist` overrides cell.spice() (e.g. an extracted view).
    `settle_fn` replaces `settle` (same signature and settling criterion; afar.model.grid_settle). `state0`: the
    storage nodes' end state of a settled point of another view of the cell (its pre-charge keys), the first
    run's pre-charge (scaled to the guessed Vout); the settling and power gates are the same.

    Outer loop: the drive search of `next_drive` on log amplitude, each probe from a settle at that drive;
    at most MAX_POWER_STEPS probes, else an error naming the last bracket."""
    netlist = netlist if netlist is not None else cell.spice()
    target_db = pin_dbm
    tau = settings.load_ohms * cell.storage.farads
    if hasattr(cell, "settle_tau"):     # an output loaded by more than RL (a clamp) settles faster
        tau = cell.settle_tau(corner, netlist, settings)
    amp, v_ic = guess if guess else (math.sqrt(2 * measure.watts(pin_dbm) * 4e3) / 2, 0.5)
    probes: list[DriveProbe] = []
    widths: list[float] = []
    runs = 0
    state = dict(state0) if state0 else None
    for step in range(1, MAX_POWER_STEPS + 1):
        m, v_ic, n, state = (settle_fn or settle)(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau)
        runs += n
        err = measure.dbm(m["p_in"]) - target_db if m["p_in"] > 0 else NO_POWER_DB
        if power_converged(m["p_in"], target_db):
            return PointResult(
                cell=cell.name, corner=corner.name, view=view, pin_dbm_target=pin_dbm, pin_dbm=measure.dbm(m["p_in"]),
                amplitude=amp, vout=m["vout"], ripple=m["ripple"], pce=m["pce"], p_in=m["p_in"],
                z_in_re=m["z"].real, z_in_im=m["z"].imag, r_par=m["r_par"], c_par=m["c_par"], r_eq=m["r_eq"],
                q_lmatch=m["q"], slope_v_per_s=m["slope"], iterations=runs, load_ohms=settings.load_ohms,
                load_amps=settings.load_amps, power_steps=step, extra={"end_state": state})
        tau_now = tau(m["vout"]) if callable(tau) else tau
        probes.append(DriveProbe(math.log(amp), err, settled(m["slope"], tau_now, m["vout"])))
        below, above = bracket(probes)
        if below is not None and above is not None:
            widths.append(above.x - below.x)
        amp_new = math.exp(next_drive(probes, widths))
        if not clamped(tau, v_ic):
            v_ic *= amp_new / amp   # the output follows the drive roughly linearly
        # ... unless something clamps it (a shunt limiter): a pre-charge far above the clamp starts the clamp
        # fully on and the drive search chases the discharge instead of the steady state
        v_ic = min(v_ic, getattr(cell, "vout_ceiling", math.inf))
        amp = amp_new
    raise SimulationError(f"{cell.name} {view} {corner.name} {pin_dbm} dBm: delivered power not within "
                          f"{POWER_TOL_DB} dB after {MAX_POWER_STEPS} amplitude steps (last error {err:+.3f} dB; "
                          f"{_bracket_text(probes)})")
