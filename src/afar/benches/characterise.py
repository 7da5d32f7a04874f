"""Sweep a rectifier over Pin and corners; results are plain records saved as JSON."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from afar import pdk, spec
from afar.benches import measure
from afar.benches.rectifier_tran import BenchSettings, PointResult, simulate_point
from afar.benches.runner import BUILD, SimulationError, run_parallel

FULL_PINS = (-25.0, -22.0, -19.0, -17.0, -16.0, -15.0, -14.0, -12.0, -10.0, -7.0, -4.0, -2.0, 0.0)
SHORT_PINS = spec.row_pins(worst=False)      # the point rows' Pins (-16, -15 dBm): CI's short form
RESULTS = BUILD / "results"


def first_guess(pin_dbm: float, settings: BenchSettings) -> tuple[float, float]:
    """Start: Req ~ 15 kOhm differential and PCE ~ 35 % (tt -15 dBm hand figures)."""
    p = measure.watts(pin_dbm)
    return math.sqrt(2 * p * 15e3) / 2, math.sqrt(0.35 * p * settings.load_ohms)


def ci_jobs() -> list[tuple[pdk.Corner, float]]:
    """CI's short form of the rectifier's own rows: the point rows at the spec's CI corners, and the ripple row at
    its worst case (spec [ci.worst])."""
    w = spec.ci_worst("ripple")
    return [(c, p) for c in spec.corners("ci") for p in SHORT_PINS] + [(w.corner, w.pin_dbm)]


def sweep(cell, corners, pins, netlist: str | None = None, view: str = "schematic",
          settings: BenchSettings = BenchSettings(), jobs=None) -> list[PointResult]:
    """All points, or SimulationError naming every point that failed. `jobs` ((corner, Pin) pairs) replaces
    corners x pins."""
    points = sweep_records(cell, corners, pins, netlist, view, settings, jobs)
    failed = [p["error"] for p in points if "error" in p]
    if failed:
        raise SimulationError(f"{len(failed)} point(s) failed: " + " | ".join(failed))
    return [PointResult(**p) for p in points]


def sweep_records(cell, corners, pins, netlist: str | None = None, view: str = "schematic",
                  settings: BenchSettings = BenchSettings(), jobs=None) -> list[dict]:
    """Plain records; a point that did not settle or converge is kept as {corner, pin, view, error}
    so a report lists it instead of dropping it."""
    def one(job):
        corner, pin = job
        try:
            return simulate_point(cell, corner, pin, settings, netlist, view, first_guess(pin, settings)).as_dict()
        except SimulationError as exc:
            return {"cell": cell.name, "corner": corner.name, "view": view, "pin_dbm_target": pin, "error": str(exc)}
    return run_parallel(one, list(jobs) if jobs is not None else [(c, p) for c in corners for p in pins],
                        what=f"{cell.name} {view} points", label=lambda j: f"{j[0].name} {j[1]:+g} dBm")


def valid(points: list[dict]) -> list[dict]:
    return [p for p in points if "error" not in p]


def save_dicts(points: list[dict], name: str) -> Path:
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(points, indent=1))
    os.replace(tmp, path)
    return path


def save(results: list[PointResult], name: str) -> Path:
    return save_dicts([r.as_dict() for r in results], name)


def load(name: str) -> list[dict]:
    path = RESULTS / f"{name}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no results '{path}': run the characterisation first (make characterise)")
    return json.loads(path.read_text())


def corners_from_names(names) -> list[pdk.Corner]:
    return [pdk.Corner.parse(n) for n in names]
