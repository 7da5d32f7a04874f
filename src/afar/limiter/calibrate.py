"""Limiter trim calibration: 40 fixed-seed Monte Carlo dies, a tester-style trim routine, spreads before/after.

Monte Carlo (see afar.limiter.dc): `.lib <kit> mc` with MC_PR_SWITCH=1 (set by the kit's mc section; in ngspice
it only varies parameters/critical.spice, which our devices do not read), MC_MM_SWITCH=1 (mismatch, switched on by
our .param after the .lib line) and the kit's global process sigmas (dc.KIT_PROCESS_VARY); seed N fixed in .control by
`set rndseed=N` + `setseed N` + `mc_source`. Seeds are SEED0 + k, k = 0..n-1. Temperature 27 C.

Tester routine (trim_code): force I_CLAMP into VOUT with the TRIM pins at a code, read VOUT; the clamp voltage
rises monotonically with the code, so a binary search over the 8 codes (3 measurements) brackets the target and
the closer of the two bracketing codes is kept (at most 4 measurements per die).

python -m afar.limiter.calibrate [n_dies]   -> build/results/limiter_pair_mc.json (and limiter_pair_mc_breakdown.json)
and a summary on stdout, for the pair limiter (shunt_limiter_pair).
"""
from __future__ import annotations

import json
import os
from collections.abc import Callable

import numpy as np

from afar import pdk, spec
from afar.benches.characterise import save_dicts
from afar.benches.runner import BUILD
from afar.cells.limiter import CODES
from afar.cells.limiter_pair import PairClampLimiter
from afar.limiter import dc

SEED0 = 1001
N_DIES = 40
RESULTS = BUILD / "results"


def trim_code(measure: Callable[[int], float], target: float = dc.V_TARGET, codes=CODES) -> tuple[int, list[int]]:
    """Pick the code whose measured clamp voltage is closest to target, assuming V rises with the code.
    Returns (code, codes measured in order)."""
    lo, hi = 0, len(codes) - 1
    seen: dict[int, float] = {}

    def m(i):
        if i not in seen:
            seen[i] = measure(codes[i])
        return seen[i]

    while hi - lo > 1:                     # invariant: the target lies between codes lo and hi (or beyond)
        mid = (lo + hi) // 2
        if m(mid) < target:
            lo = mid
        else:
            hi = mid
    best = min((lo, hi), key=lambda i: abs(m(i) - target))
    return codes[best], [codes[i] for i in seen]


def is_monotonic(values: list[float]) -> bool:
    return all(b > a for a, b in zip(values, values[1:]))


def i_1v1_passes(amps: float) -> bool:
    """The spec row i_1v1 on a current in A (the row's unit is nA); NaN fails."""
    return spec.row("i_1v1").passes(1e9 * amps)


def trim_window_failures(rows: list[dict]) -> list[dict]:
    """The dies (run_mc rows) whose clamp voltage as trimmed misses the spec row clamp_trimmed; NaN fails."""
    row = spec.row("clamp_trimmed")
    return [r for r in rows if not row.passes(r["v_trimmed"])]


def i_1v1_failures(rows: list[dict]) -> list[dict]:
    """The dies (run_mc rows) whose current at the i_1v1 voltage, at their trimmed code, misses the spec row i_1v1."""
    return [r for r in rows if not i_1v1_passes(r["i_1v1"][str(r["code"])])]


def clamp_table(curves: dict[int, dc.Curve], i_clamp: float = dc.I_CLAMP) -> dict[int, float]:
    return {c: curves[c].v_at(i_clamp) for c in sorted(curves)}


def nominal(cell: PairClampLimiter = PairClampLimiter(), corner: pdk.Corner = pdk.TT) -> dict[int, float]:
    return clamp_table(dc.run(cell, corner=corner))


def nominal_code(cell: PairClampLimiter = PairClampLimiter()) -> int:
    v = nominal(cell)
    return trim_code(lambda c: v[c])[0]


def run_mc(n: int = N_DIES, cell: PairClampLimiter = PairClampLimiter(), seed0: int = SEED0) -> dict:
    seeds = list(range(seed0, seed0 + n))
    dies = dc.run_many(cell, seeds=seeds)
    rows = []
    for seed, curves in zip(seeds, dies):
        v = clamp_table(curves)
        code, measured = trim_code(lambda c: v[c])
        rows.append(dict(seed=seed, v_clamp={str(c): v[c] for c in CODES}, code=code, measured=measured,
                         v_trimmed=v[code], monotonic=is_monotonic([v[c] for c in CODES]),
                         i_1v1={str(c): curves[c].i_at(dc.V_INVISIBLE) for c in CODES}))
    nom = nominal(cell)
    ncode = trim_code(lambda c: nom[c])[0]
    untrimmed = np.array([r["v_clamp"][str(ncode)] for r in rows])
    trimmed = np.array([r["v_trimmed"] for r in rows])
    summary = dict(
        n=n, seeds=seeds, i_clamp=dc.I_CLAMP, target=dc.V_TARGET, temp_c=27.0,
        switches=("`.lib <kit> mc` (kit sets MC_PR_SWITCH=1: in ngspice only its AGAUSS terms vary, its "
                  "GAUSS(0,rel,1) terms are 0) + `.param MC_MM_SWITCH=1` (the kit's own mismatch) + the kit's "
                  "global process sigmas that ngspice drops, drawn once per die from its seed (numpy) and written "
                  "as plain .params: " + ", ".join(f"{n} sigma {s:g}" for n, _nom, s in dc.KIT_PROCESS_VARY)
                  + "; seed in .control: `set rndseed=N`, `setseed N`, `mc_source`"),
        nominal=nom, nominal_code=ncode,
        untrimmed=dict(code=ncode, mean=float(untrimmed.mean()), std=float(untrimmed.std(ddof=1)),
                       min=float(untrimmed.min()), max=float(untrimmed.max())),
        trimmed=dict(mean=float(trimmed.mean()), std=float(trimmed.std(ddof=1)), min=float(trimmed.min()),
                     max=float(trimmed.max()), worst_dev=float(np.max(np.abs(trimmed - dc.V_TARGET)))),
        all_monotonic=all(r["monotonic"] for r in rows),
        # the dies that miss a limiter row (seeds), judged by the same gates as the tests
        trim_failures=[r["seed"] for r in trim_window_failures(rows)],
        i_1v1_failures=[r["seed"] for r in i_1v1_failures(rows)],
        distinct_dies=len({round(r["v_clamp"]["0"], 6) for r in rows}),
        rows=rows)
    return summary


def mc_rows(summary: dict):
    """The limiter rows over the Monte Carlo dies (the worst die by each row's sense), as spec-check rows."""
    from afar.signoff.spec_check import RowResult, status_of
    out = []
    for name, values in (("clamp_trimmed", [r["v_trimmed"] for r in summary["rows"]]),
                         ("i_1v1", [1e9 * r["i_1v1"][str(r["code"])] for r in summary["rows"]])):
        row = spec.row(name)
        vals = {"mc": row.worst(values)} if values else {}
        out.append(RowResult(row, vals, status_of(row, vals, [] if vals else ["mc"]), missing=() if vals else ("mc",)))
    return out


BREAKDOWN = {"kit_pr": "kit mc section only (MC_PR_SWITCH=1, MC_MM_SWITCH=0)",
             "kit_mm": "kit mc section + MC_MM_SWITCH=1 (kit mismatch)",
             "mm": "MC_PR_SWITCH=0 + MC_MM_SWITCH=1 (kit mismatch alone)",
             "both": "kit mismatch + the process sigmas of dc.KIT_PROCESS_VARY (the calibration's setting)"}


def variation_breakdown(cell: PairClampLimiter = PairClampLimiter(), code: int = 4, seeds=range(1001, 1013)) -> dict:
    """Clamp voltage (tt models of the mc section, 27 C, one code) over the same seeds with each variation source
    switched on alone: shows what the kit's `mc` section varies in ngspice by itself."""
    from afar.benches.runner import Deck, run_deck

    def v(seed, variant):
        text = dc.deck_text(cell, seed=seed, codes=(code,), mismatch=variant in ("mm", "both", "kit_mm"),
                            process=variant in ("both", "kit_pr", "kit_mm"))
        if variant.startswith("kit"):
            for ln in dc.process_params(seed):
                text = text.replace(ln + "\n", "")
        d = run_deck(Deck(f"{cell.name} mc breakdown {variant} {seed}", text, dc.outputs((code,)), 600.0))
        return dc.read_curve(d / f"code{code}.txt", code).v_at(dc.I_CLAMP)
    out = {}
    for variant, what in BREAKDOWN.items():
        xs = np.array([v(s, variant) for s in seeds])
        out[variant] = dict(what=what, code=code, seeds=list(seeds), v=xs.tolist(), mean=float(xs.mean()),
                            std=float(xs.std(ddof=1)))
    return out


def save(summary: dict, name: str = "limiter_pair_mc") -> os.PathLike:
    return save_dicts(summary, name)


def load(name: str = "limiter_pair_mc") -> dict:
    return json.loads((RESULTS / f"{name}.json").read_text())


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="limiter Monte Carlo trim calibration (shunt_limiter_pair)")
    ap.add_argument("n", nargs="?", type=int, default=N_DIES)
    args = ap.parse_args()
    n = args.n
    cell, prefix = PairClampLimiter(), "limiter_pair"
    s = run_mc(n, cell)
    path = save(s, f"{prefix}_mc")
    bd = variation_breakdown(cell, code=s["nominal_code"])
    save(bd, f"{prefix}_mc_breakdown")
    for k, r in bd.items():
        print(f"{k:7s} sigma {1e3 * r['std']:.2f} mV  ({r['what']})")
    u, t = s["untrimmed"], s["trimmed"]
    print(f"nominal tt 27C clamp at {1e6 * s['i_clamp']:.0f} uA per code: "
          + ", ".join(f"{c}:{v:.3f}" for c, v in s["nominal"].items()) + f"  -> code {s['nominal_code']}")
    print(f"{n} dies (seeds {s['seeds'][0]}..{s['seeds'][-1]}), {s['distinct_dies']} distinct")
    print(f"untrimmed (code {u['code']}): mean {u['mean']:.4f} V, sigma {1e3 * u['std']:.1f} mV, "
          f"range {u['min']:.4f}..{u['max']:.4f}")
    print(f"trimmed: mean {t['mean']:.4f} V, sigma {1e3 * t['std']:.1f} mV, range {t['min']:.4f}..{t['max']:.4f}, "
          f"worst |V-{s['target']}| {1e3 * t['worst_dev']:.1f} mV; all monotonic: {s['all_monotonic']}")
    print(f"outside clamp_trimmed ({spec.row('clamp_trimmed').limit_text} V): {s['trim_failures'] or 'none'}; "
          f"over i_1v1 ({spec.row('i_1v1').limit_text} nA): {s['i_1v1_failures'] or 'none'}")
    print(path)
    from afar.signoff.spec_check import record_rows
    record_rows(f"{cell.name} Monte Carlo trim ({n} dies, schematic)", mc_rows(s), {"limiter": (cell.name, "schematic")})
