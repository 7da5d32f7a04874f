"""The extracted view's reduction, measured (issue 15).

The rows are read on the reduced R+C netlist (afar.benches.views.reduce_dc_nets). At each settled point where a
row is read, the point is run once more on the reduced and on the full netlist from the same end state and drive
(rectifier_tran.replay, spec [views.extracted].replay_cycles); their difference is held to the spec's
[views.extracted.max_reduction_error]. A replay that fails is a failure of the check, never a pass.
"""
from __future__ import annotations

import math

from afar import pdk, spec
from afar.benches import measure
from afar.benches.rectifier_tran import BenchSettings, replay
from afar.benches.runner import SimulationError, run_parallel

VIEWS = ("extracted", "extracted_full")


def replay_settings() -> BenchSettings:
    cycles = spec.extraction().replay_cycles
    return BenchSettings(cycles=cycles, window=min(20, cycles // 2))


def error_of(reduced: dict, full: dict) -> spec.ReductionError:
    """|reduced - full| of two replays of one point."""
    pin_db = (measure.dbm(reduced["p_in"]) - measure.dbm(full["p_in"])
              if reduced["p_in"] > 0 and full["p_in"] > 0 else math.nan)
    return spec.ReductionError(vout_v=abs(reduced["vout"] - full["vout"]), ripple_v=abs(reduced["ripple"] - full["ripple"]),
                               pce=abs(reduced["pce"] - full["pce"]), pin_db=abs(pin_db))


def check(cell, points: list[dict], netlists: dict[str, str], limit: spec.ReductionError | None = None) -> list[dict]:
    """Replay each settled point on every netlist of `netlists` (view name -> text; 'extracted' is the reduced view
    the point was settled on, 'extracted_full' the reference) and compare each other view with the reference.
    One record per point: the replays, the error and the figures over the limit ('over'), or 'failed'."""
    if set(VIEWS) - set(netlists):
        raise ValueError(f"reduction check: netlists {sorted(netlists)} lack one of {VIEWS}")
    limit = limit or spec.extraction(cell).max_reduction_error
    settings = replay_settings()
    jobs = [(p, view) for p in points for view in netlists]

    def one(job):
        p, view = job
        try:
            return replay(cell, pdk.Corner.parse(p["corner"]), p, netlists[view], view, settings)
        except SimulationError as exc:          # counted as a failed item by run_parallel, kept in the record
            return {"error": str(exc)[:300]}
    runs = run_parallel(one, jobs, what=f"{cell.name} reduction replays",
                        label=lambda j: f"{j[1]} {j[0]['corner']} {j[0]['pin_dbm_target']:+g} dBm")
    by = {(id(p), view): r for (p, view), r in zip(jobs, runs)}
    out = []
    for p in points:
        rec = {"cell": cell.name, "corner": p["corner"], "pin_dbm_target": p["pin_dbm_target"],
               "replays": {view: by[(id(p), view)] for view in netlists}}
        failed = [f"{view}: {r['error']}" for view, r in rec["replays"].items() if "error" in r]
        if failed:
            rec["failed"] = "; ".join(failed)
        else:
            full = rec["replays"]["extracted_full"]
            rec["errors"] = {}
            rec["over"] = {}
            for view, r in rec["replays"].items():
                if view == "extracted_full":
                    continue
                err = error_of(r, full)
                rec["errors"][view] = err.__dict__
                rec["over"][view] = err.over(limit)
        out.append(rec)
    return out


def problems(records: list[dict], view: str = "extracted") -> list[str]:
    """Every point whose replay failed or whose `view` differs from the full netlist beyond the limit."""
    out = []
    for r in records:
        where = f"{r['corner']} {r['pin_dbm_target']:+g} dBm"
        if "failed" in r:
            out.append(f"{where}: replay failed: {r['failed']}")
        elif r["over"].get(view):
            out.append(f"{where}: {view} vs full: {', '.join(r['over'][view])}")
    return out


def table(records: list[dict], limit: spec.ReductionError, view: str = "extracted") -> str:
    rows = ["| corner | Pin (dBm) | Vout full (V) | dVout (uV) | ripple full (mV) | d ripple (uV) | PCE full (%) | "
            "d PCE (points) | d Pin (dB) | within |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(records, key=lambda r: (r["corner"], r["pin_dbm_target"])):
        if "failed" in r:
            rows.append(f"| {r['corner']} | {r['pin_dbm_target']:g} | replay failed | | | | | | | no |")
            continue
        f, e = r["replays"]["extracted_full"], r["errors"][view]
        rows.append(f"| {r['corner']} | {r['pin_dbm_target']:g} | {f['vout']:.4f} | {1e6 * e['vout_v']:.1f} | "
                    f"{1e3 * f['ripple']:.2f} | {1e6 * e['ripple_v']:.2f} | {100 * f['pce']:.2f} | {100 * e['pce']:.4f} | "
                    f"{e['pin_db']:.5f} | {'yes' if not r['over'][view] else 'NO: ' + ', '.join(r['over'][view])} |")
    rows.append(f"| limit | | | {1e6 * limit.vout_v:g} | | {1e6 * limit.ripple_v:g} | | {100 * limit.pce:g} | "
                f"{limit.pin_db:g} | |")
    return "\n".join(rows)
