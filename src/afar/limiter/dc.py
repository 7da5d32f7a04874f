"""DC clamp bench: sweep VOUT, read the current the limiter sinks, for every trim code in one ngspice run.

One deck per (corner or Monte Carlo seed): the model library is loaded once, then the three TRIM sources are
re-set with `alter` for each code, so in a Monte Carlo run all 8 codes see the same random die.
Monte Carlo: `.lib <kit> mc` (the kit section sets MC_PR_SWITCH=1, MC_MM_SWITCH=0), mismatch switched on by
`.param MC_MM_SWITCH=1` after the .lib line, global process by KIT_PROCESS_VARY (below, one draw per die from its seed); the seed is fixed in .control by `set rndseed=N`, `setseed N` and
`mc_source` (re-parse with the new random numbers). The same seed gives the same die (tested).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from afar import pdk, spec
from afar.benches.runner import Deck, SimulationError, run_deck, run_parallel
from afar.benches.connect import instance
from afar.cells.limiter import CODES, trim_levels
from afar.cells.limiter_pair import PairClampLimiter

TRIM_HIGH = 1.8          # V, static logic level of a TRIM pin at 1
# The bench's node for each port of the limiter under test (by name: afar.benches.connect.instance)
LIMITER_CONNECTIONS = {"VOUT": "vout", "VSS": "0", "TRIM0": "trim0", "TRIM1": "trim1", "TRIM2": "trim2"}
V_START, V_STOP, V_STEP = 1.0, 2.2, 0.01
_CLAMP_ROW = spec.row("clamp_trimmed")
I_CLAMP = _CLAMP_ROW.current_a                  # A, the clamp current the trim targets (spec row clamp_trimmed)
V_TARGET = _CLAMP_ROW.target                    # V, the clamp voltage the trim aims at
V_INVISIBLE = spec.row("i_1v1").voltage_v       # V, where the limiter must draw (almost) nothing


@dataclass
class Curve:
    code: int
    v: np.ndarray
    i: np.ndarray        # A sunk by the limiter (into VOUT)

    def v_at(self, amps: float) -> float:
        """VOUT where the sunk current first reaches `amps` (log interpolation)."""
        i = np.maximum(self.i, 1e-18)
        k = int(np.argmax(i >= amps))
        if i[k] < amps:
            return float("nan")
        if k == 0:
            return float(self.v[0])
        x0, x1 = np.log(i[k - 1]), np.log(i[k])
        return float(self.v[k - 1] + (np.log(amps) - x0) / (x1 - x0) * (self.v[k] - self.v[k - 1]))

    def i_at(self, volts: float) -> float:
        """Current sunk at VOUT = `volts` (linear interpolation). A voltage outside the sweep is a ValueError naming
        both: the edge value of a sweep cut short is no reading of the clamp there."""
        if not self.v[0] <= volts <= self.v[-1]:
            raise ValueError(f"dc curve of code {self.code}: VOUT {volts} V asked, outside the sweep "
                             f"{self.v[0]:g}..{self.v[-1]:g} V")
        return float(np.interp(volts, self.v, self.i))


# What the kit's ngspice `mc` section varies for these devices (checked on the first limiter, code 4, 12 seeds,
# 27 C; that cell is retired by issue 17, its study is reports/limiter.md):
# - mismatch: `.param MC_MM_SWITCH=1` after the .lib line does override the section's 0 (ngspice keeps the last
#   .param); the kit's own per-device AGAUSS mismatch (delvto of the fets, rbody of res_xhigh_po, is/bf of the
#   pnp) then gives a clamp sigma of 4.7 mV. This is the kit's real mismatch, used as it is.
# - process with MC_PR_SWITCH=1 alone: clamp sigma 0.65 mV. The section's parameter files write the sigmas as
#   `{nominal} + MC_PR_SWITCH*GAUSS(0, rel, 1)` for res_xhigh_po rs (and the other resistors and junction caps);
#   ngspice's GAUSS is relative to its first argument, which is 0, so these terms are exactly 0 in ngspice
#   (tests/test_limiter_sim.py::test_kit_relative_gauss_is_zero_in_ngspice). Only the AGAUSS terms (poly/active CD,
#   nwell rs) vary. The fets' global Vth sigmas (sw_vth0_*_mc) exist only as commented Spectre `vary` lines in
#   continuous/models_global.spice and stay 0.
# So the global process part is switched on here with the kit's own numbers (process_mc_factor = 1): the Vth0
# sigmas from those `vary` lines and the xhigh rs 4 % read as the relative sigma it is meant to be.
# A global term must be ONE draw per die: ngspice re-evaluates `.param x={AGAUSS(..)}` at every instance that uses
# it (tests/test_limiter_sim.py::test_param_agauss_is_drawn_per_instance), which would turn a process sigma into an
# unscaled per-device mismatch. So the draws are made here from the die's seed and written as plain numbers.
KIT_PROCESS_VARY = (
    # (parameter, nominal, sigma)
    ("sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc", 0.0, 0.006),            # V
    ("sw_vth0_sky130_fd_pr__pfet_01v8_mc", 0.0, 0.009),                # V
    ("sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc", 0.0, 0.023),            # V
    ("sw_sky130_fd_pr__res_xhigh_po_rs", 2000.0, 2000.0 * 0.04),      # ohm/sq, 4.0 % (percent=yes)
)


def process_draws(seed: int) -> dict[str, float]:
    """The die's global process values: one Gaussian draw per parameter from the die's seed (reproducible)."""
    rng = np.random.default_rng(seed)
    return {name: nom + sigma * float(rng.standard_normal()) for name, nom, sigma in KIT_PROCESS_VARY}


def process_params(seed: int) -> list[str]:
    return [f".param {name}={value:.6g}" for name, value in process_draws(seed).items()]


def deck_text(cell: PairClampLimiter, corner: pdk.Corner | None = None, seed: int | None = None,
              netlist: str | None = None, codes=CODES, mismatch: bool = True, process: bool = True,
              v_step: float = V_STEP) -> str:
    netlist = netlist if netlist is not None else cell.spice(merged=True)
    lines = [f"* {cell.name} DC clamp {'seed %d' % seed if seed is not None else corner.name}"]
    if seed is not None:
        lines += [f".lib {pdk.model_lib()} {pdk.MC_SECTION}",
                  f".param MC_MM_SWITCH={1 if mismatch else 0}", f".param MC_PR_SWITCH={1 if process else 0}",
                  ".temp 27"] + (process_params(seed) if process else [])
    else:
        lines += [f".lib {pdk.model_lib()} {corner.process}", f".temp {corner.temp_c:g}"]
    lines += [netlist, instance("XL", netlist, cell.name, LIMITER_CONNECTIONS),
              "VO vout 0 dc 1.0", "VT0 trim0 0 dc 0", "VT1 trim1 0 dc 0", "VT2 trim2 0 dc 0",
              ".control"]
    if seed is not None:
        lines += [f"set rndseed={seed}", f"setseed {seed}", "mc_source"]
    for c in codes:
        for b, lv in enumerate(trim_levels(c)):
            lines.append(f"alter VT{b} dc={TRIM_HIGH if lv else 0}")
        lines += [f"dc VO {V_START} {V_STOP} {v_step:g}", "let isink = -i(VO)", f"wrdata code{c}.txt isink"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def outputs(codes=CODES) -> tuple[str, ...]:
    return tuple(f"code{c}.txt" for c in codes)


def read_curve(path: Path, code: int, v_step: float = V_STEP) -> Curve:
    """One code's sweep as deck_text writes it (VOUT, sunk current). A file that is not two finite numbers a line,
    or that does not span V_START..V_STOP (a sweep cut short), is a SimulationError naming it."""
    if not path.is_file():
        raise SimulationError(f"{path}: DC sweep file missing")
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines, 1):
        try:
            ok = len([float(t) for t in line.split()]) == 2
        except ValueError:
            ok = False
        if not ok:
            raise SimulationError(f"{path} line {k}: not VOUT and a current: {line.strip()[:80]!r}")
    if len(lines) < 2:
        raise SimulationError(f"{path}: {len(lines)} line(s); a sweep holds two at least")
    d = np.array([[float(t) for t in line.split()] for line in lines])
    bad = np.argwhere(~np.isfinite(d))
    if len(bad):
        raise SimulationError(f"{path} line {bad[0][0] + 1}: {d[tuple(bad[0])]} is not a number")
    # the last point lies within a step of V_STOP (a step that does not divide the span stops short of it)
    if abs(d[0, 0] - V_START) > v_step / 2 or d[-1, 0] < V_STOP - 1.01 * v_step:
        raise SimulationError(f"{path}: the sweep holds {d[0, 0]:g}..{d[-1, 0]:g} V, the deck asked "
                              f"{V_START:g}..{V_STOP:g} V (cut short)")
    return Curve(code, d[:, 0], d[:, 1])


def run(cell: PairClampLimiter, corner: pdk.Corner | None = None, seed: int | None = None,
        netlist: str | None = None, codes=CODES, mismatch: bool = True, process: bool = True,
        v_step: float = V_STEP) -> dict[int, Curve]:
    if not 0.001 <= v_step <= 0.05:
        raise ValueError(f"dc.v_step={v_step}: must lie in 1..50 mV")
    label = f"{cell.name} dc " + (f"seed {seed}" if seed is not None else corner.name)
    deck = Deck(label, deck_text(cell, corner, seed, netlist, codes, mismatch, process, v_step), outputs(codes), 600.0)
    folder = run_deck(deck)
    out = {}
    for c in codes:
        out[c] = read_curve(folder / f"code{c}.txt", c, v_step)
    return out


def run_many(cell: PairClampLimiter, corners=(), seeds=(), netlist: str | None = None, codes=CODES):
    jobs = [("corner", c) for c in corners] + [("seed", s) for s in seeds]

    def one(job):
        kind, x = job
        return run(cell, corner=x if kind == "corner" else None, seed=x if kind == "seed" else None,
                   netlist=netlist, codes=codes)
    return run_parallel(one, jobs, what=f"{cell.name} dc runs")
