"""Clamp-loop stability of a limiter: a current step at its operating point, read as the first excursion, the decay
of the ringing and the damping (and phase margin) of the second-order loop that would ring the same way.

The limiter sits on the node it clamps as in the tag: the rectifier's storage capacitor, RL and a current source
for the rectifier's output current (an ideal source has no output conductance, so the node sees the least damping
the rectifier could give). The DC operating point comes first (the loop starts settled); the source then steps up by
a small fraction and back (afar/benches/templates/limiter_step.sp.j2).

python -m afar.limiter.stability [--corners ...] [--candidates]      (the pair limiter, shunt_limiter_pair)
  -> table on stdout and build/results/limiter_pair_step.json; with --candidates also limiter_pair_step_candidates.json:
     the worst point re-run with each compensation candidate added to the schematic (ideal C: a sizing study for
     the next revision of the cell, not a signed-off view)
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from afar import pdk, spec
from afar.benches.rectifier_tran import LOAD_OHMS
from afar.benches.runner import Deck, run_deck, run_parallel
from afar.benches.connect import instance
from afar.cells.limiter import trim_levels
from afar.limiter import dc

T_UP, T_DOWN, T_STOP = 20e-6, 50e-6, 80e-6     # s: each edge gets 30 us (about 10x the closed-loop tau)
T_EDGE, T_STEP = 1e-9, 2e-9
STEP_FRACTION = spec.row("clamp_damping").step_fraction   # the load step, a fraction of the operating current
CURRENTS = spec.row("clamp_damping").currents_a           # A: clamp onset, the 0 dBm trim current, heavy clamp
# (element line added inside the limiter's subckt, what it is)
CANDIDATES = (("CCMP O VSS 5p", "5 pF from the comparator output O to VSS"),
              ("CCMP O VSS 20p", "20 pF from O to VSS"),
              ("CCMP O VOUT 2p", "2 pF Miller capacitor across the shunt (O to VOUT)"),
              ("CCMP VOUT A 5p", "5 pF phase lead across the upper ladder (VOUT to A)"))


@dataclass(frozen=True)
class StepResult:
    corner: str
    code: int
    i0: float                 # A, operating current into the node
    v0: float                 # V before the step
    dv_static: float          # V, final change after the up-step (the clamp's own slope)
    peak: float               # V, first excursion from the final value after the up-edge
    decay: float              # |next extremum / this one| of the ringing, first half-cycle (0: no ringing)
    ringing_peaks: int        # extrema beyond 5 % of the first excursion
    settle_s: float           # time until the error stays within 5 % of the first excursion

    @property
    def zeta(self) -> float:
        """Damping of the second-order loop that rings with this half-cycle decay (1.0: no ringing seen)."""
        if self.decay <= 0:
            return 1.0
        ln = math.log(self.decay)
        return -ln / math.sqrt(math.pi ** 2 + ln ** 2)

    @property
    def phase_margin_deg(self) -> float:
        """Phase margin of that second-order loop (zeta 1: 76 deg)."""
        z = self.zeta
        return math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z ** 2)))


def deck(cell, corner: pdk.Corner, code: int, i0: float, netlist: str | None = None, c_store: float | None = None) -> Deck:
    from jinja2 import Environment, PackageLoader, StrictUndefined

    from afar.cells.cross_coupled import CrossCoupledRectifier
    if i0 <= 0:
        raise ValueError(f"stability.i0={i0}: the operating current must be positive")
    netlist = netlist if netlist is not None else cell.spice(merged=True)
    env = Environment(loader=PackageLoader("afar.benches", "templates"), undefined=StrictUndefined)
    text = env.get_template("limiter_step.sp.j2").render(
        title=f"{cell.name} load step {corner.name} code {code} {1e6 * i0:g} uA", model_lib=pdk.model_lib(),
        corner=corner, netlist=netlist, dut=instance("XL", netlist, cell.name, dc.LIMITER_CONNECTIONS),
        trim=[dc.TRIM_HIGH if lv else 0 for lv in trim_levels(code)],
        c_store=c_store if c_store is not None else CrossCoupledRectifier().storage.farads, r_load=LOAD_OHMS,
        i0=i0, di=STEP_FRACTION * i0, t_up=T_UP, t_down=T_DOWN, t_edge=T_EDGE, t_step=T_STEP, t_stop=T_STOP)
    return Deck(f"{cell.name} step {corner.name} c{code} {1e6 * i0:g}uA", text, ("step.txt",), 900.0)


def measure(t: np.ndarray, v: np.ndarray, corner: str, code: int, i0: float) -> StepResult:
    """The up-step (T_UP .. T_DOWN): first excursion, half-cycle decay of the ringing, 5 % settling."""
    before = float(v[(t > T_UP - 2e-6) & (t < T_UP)].mean())
    win = (t >= T_UP) & (t < T_DOWN)
    tw, err = t[win], v[win]
    after = float(err[tw > T_DOWN - 3e-6].mean())
    err = err - after                                       # error from the final value
    k0 = int(np.argmax(np.abs(err)))
    peak = float(err[k0])
    if abs(peak) < 1e-5:
        raise ValueError(f"{corner} {1e6 * i0:g} uA: the step moved VOUT by {1e3 * peak:.4f} mV; nothing to read")
    ext = [k0] + [k for k in range(k0 + 1, len(err) - 1)
                  if (err[k] - err[k - 1]) * (err[k + 1] - err[k]) <= 0 and abs(err[k]) > 0.05 * abs(peak)]
    ext = [k for i, k in enumerate(ext) if i == 0 or np.sign(err[k]) != np.sign(err[ext[i - 1]])]
    x = [float(err[k]) for k in ext]
    if len(x) > 2:      # from swings (extremum to extremum): free of any error in the final value
        decay = abs((x[1] - x[2]) / (x[0] - x[1]))
    else:
        decay = abs(x[1] / x[0]) if len(x) > 1 else 0.0
    outside = np.nonzero(np.abs(err) > 0.05 * abs(peak))[0]
    settle = float(tw[outside[-1]] - T_UP) if len(outside) else 0.0
    return StepResult(corner, code, i0, before, after - before, peak, decay, len(ext), settle)


def damping_row(results: list[StepResult]):
    """The spec row clamp_damping over these step points: per corner the worst (least damped) operating current."""
    from afar.signoff.spec_check import RowResult, status_of
    row = spec.row("clamp_damping")
    values = {}
    for r in results:
        values[r.corner] = row.worst([values[r.corner], r.zeta]) if r.corner in values else r.zeta
    return RowResult(row, values, status_of(row, values, []))


def damping_failures(results: list[StepResult]) -> list[StepResult]:
    """The step points whose damping misses the spec row clamp_damping."""
    row = spec.row("clamp_damping")
    return [r for r in results if not row.passes(r.zeta)]


def run(cell, corners=spec.corners("ci"), code: int | None = None, currents=CURRENTS, netlist: str | None = None,
        c_store: float | None = None) -> list[StepResult]:
    """Every corner x operating current; code None: each corner's die at the code its process trims to at 27 C."""
    from afar.limiter.system import trimmed_code
    codes = {c.name: code if code is not None else trimmed_code(c, cell) for c in corners}
    jobs = [(c, i0) for c in corners for i0 in currents]

    def one(job):
        corner, i0 = job
        folder = run_deck(deck(cell, corner, codes[corner.name], i0, netlist, c_store))
        a = np.loadtxt(folder / "step.txt")
        return measure(a[:, 0], a[:, 1], corner.name, codes[corner.name], i0)
    return run_parallel(one, jobs, what=f"{cell.name} load steps", label=lambda j: f"{j[0].name} {1e6 * j[1]:g} uA")


def table(results: list[StepResult]) -> str:
    rows = ["| corner | code | I0 (uA) | VOUT (V) | static dV (mV) | first excursion (mV) | half-cycle decay | "
            "damping zeta | phase margin, 2nd-order equivalent (deg) | settling 5 % (us) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    rows += [f"| {r.corner} | {r.code} | {1e6 * r.i0:g} | {r.v0:.4f} | {1e3 * r.dv_static:.2f} | {1e3 * r.peak:+.1f} | "
             f"{r.decay:.2f} | {r.zeta:.2f} | {r.phase_margin_deg:.0f} | {1e6 * r.settle_s:.1f} |" for r in results]
    return "\n".join(rows)


if __name__ == "__main__":
    import argparse
    import json

    from afar.benches.characterise import save_dicts
    from afar.cells.limiter_pair import PairClampLimiter
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(spec.corner_names("ci")))
    ap.add_argument("--candidates", action="store_true", help="re-run the worst point with each of CANDIDATES")
    args = ap.parse_args()
    from afar.benches import characterise as ch
    cell = PairClampLimiter()
    pre = cell.name.removeprefix("shunt_")
    res = run(cell, ch.corners_from_names(args.corners.split(",")))
    print(table(res))
    print(f"clamp_damping ({spec.row('clamp_damping').limit_text}): "
          + (", ".join(f"{r.corner} {1e6 * r.i0:g} uA zeta {r.zeta:.2f}" for r in damping_failures(res)) or "every point passes"))
    print(save_dicts([dict(r.__dict__, zeta=r.zeta, phase_margin_deg=r.phase_margin_deg) for r in res], f"{pre}_step"))
    from afar.signoff.spec_check import record_rows
    record_rows(f"{cell.name} load steps (schematic)", [damping_row(res)], {"limiter": (cell.name, "schematic")})
    if args.candidates:
        worst = min(res, key=lambda r: r.zeta)
        corner = ch.corners_from_names([worst.corner])[0]
        base = cell.spice(merged=True)
        rows = run_parallel(lambda c: run(cell, [corner], worst.code, (worst.i0,),
                                          base.replace(f".ends {cell.name}", f"{c[0]}\n.ends {cell.name}"))[0],
                            CANDIDATES)
        print(table(rows))
        print(save_dicts([dict(r.__dict__, zeta=r.zeta, phase_margin_deg=r.phase_margin_deg, element=c[0], what=c[1])
                          for r, c in zip(rows, CANDIDATES)], f"{pre}_step_candidates"))
