"""Settled end states of CI's points, committed as fixtures (tests/cases/settled/, issue 32).

A settled point costs several 500-cycle transients from a pre-charge guess (about 8 minutes of one core on the
extracted view); its answer does not need that walk each time. One JSON file per CI bench (afar.benches.ci_points)
keeps, for each (corner, Pin), the drive amplitude and every storage and internal node's voltage at the end of the
settled run, with the digest of the netlist they belong to. CI starts each point from it; the settling and power
gates of afar.benches.rectifier_tran are not touched, so a start that is not the steady state of the netlist costs
more runs or fails the point, and never passes it unsettled.

A fixture made for another netlist is refused (StaleFixture, naming `make fixtures`, which settles every CI point
again and rewrites the files). The netlist's key is its digest (netlist_digest) where the text is reproducible; for
an extracted view it is the key of what makes the netlist (the drawn GDS, the extraction settings and the reduction's
code; afar.signoff.check.SignedBlock.view_key): Magic's R+C extraction of one GDS is not the same text from run to
run (node numbers, order, and parasitic capacitances in their fifth digit change with the process's memory layout).
"""
from __future__ import annotations

import datetime
import hashlib
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from afar import pdk

FIXTURES = Path(__file__).resolve().parents[3] / "tests" / "cases" / "settled"
REGENERATE = "make fixtures"
_NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


class FixtureError(RuntimeError):
    """A CI point has no usable start: the fixture is missing, garbled or of another netlist."""


class MissingFixture(FixtureError):
    pass


class StaleFixture(FixtureError):
    pass


def netlist_digest(netlist: str) -> str:
    """sha256 of a reproducible netlist with comments and blank lines dropped and every number rounded to 6
    significant digits: it changes with any device, size, node or value, not with noise below the sixth digit."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lines.append(_NUMBER.sub(lambda m: f"{float(m.group(0)):.6g}", line))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


@dataclass(frozen=True)
class SettledPoint:
    corner: str
    pin_dbm: float
    amplitude: float            # per-side source amplitude of the settled point (V)
    vout: float                 # its output (V): the pre-charge the start is scaled to
    nodes: dict                 # node -> V at the end of the settled run (the bench's pre-charge keys)

    def start(self) -> tuple[tuple[float, float], dict]:
        """(guess, state0) for rectifier_tran.simulate_point: the drive, and the end state as the first pre-charge."""
        return (self.amplitude, self.vout), dict(self.nodes)


def path_of(label: str) -> Path:
    return FIXTURES / f"{label}.json"


def _point(data: dict, corner: pdk.Corner, pin_dbm: float) -> SettledPoint | None:
    for p in data["points"]:
        if p["corner"] == corner.name and abs(p["pin_dbm"] - pin_dbm) < 1e-6:
            return SettledPoint(p["corner"], p["pin_dbm"], p["amplitude"], p["vout"], p["nodes"])
    return None


def read(label: str, folder: Path | None = None) -> dict:
    """The fixture file of a CI bench as written; MissingFixture or FixtureError (garbled) otherwise."""
    path = (folder or FIXTURES) / f"{label}.json"
    if not path.is_file():
        raise MissingFixture(f"no settled-state fixture {path} for CI bench '{label}': run `{REGENERATE}`")
    try:
        data = json.loads(path.read_text())
        for field in ("label", "netlist_key", "points"):
            if field not in data:
                raise KeyError(field)
        for p in data["points"]:
            for field in ("corner", "pin_dbm", "amplitude", "vout", "nodes"):
                if field not in p:
                    raise KeyError(f"points[].{field}")
    except (ValueError, KeyError, TypeError) as exc:
        raise FixtureError(f"settled-state fixture {path} is garbled ({type(exc).__name__}: {exc}): run `{REGENERATE}`")
    if data["label"] != label:
        raise FixtureError(f"settled-state fixture {path} is labelled '{data['label']}', not '{label}'")
    return data


def load(label: str, key: str, corner: pdk.Corner, pin_dbm: float, folder: Path | None = None) -> SettledPoint:
    """The settled state of one CI point, refused unless it belongs to the netlist whose key is `key`."""
    data = read(label, folder)
    if data["netlist_key"] != key:
        raise StaleFixture(f"settled-state fixture of CI bench '{label}' belongs to netlist {data['netlist_key'][:12]}, "
                           f"the netlist now is {key[:12]}: run `{REGENERATE}`")
    point = _point(data, corner, pin_dbm)
    if point is None:
        raise MissingFixture(f"settled-state fixture of CI bench '{label}' has no point {corner.name} {pin_dbm:+.2f} "
                             f"dBm: run `{REGENERATE}`")
    return point


def any_start(label: str, corner: pdk.Corner, pin_dbm: float, folder: Path | None = None):
    """The stored start of a point whatever netlist it was made for (a warm start for `make fixtures`), or None."""
    try:
        data = read(label, folder)
    except FixtureError:
        return None
    point = _point(data, corner, pin_dbm)
    return point.start() if point else None


def write(label: str, key: str, key_covers: str, points: list[dict], what: str, folder: Path | None = None) -> Path:
    """Write a CI bench's fixture from its settled point records (rectifier_tran.PointResult.as_dict())."""
    folder = folder or FIXTURES
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for p in sorted(points, key=lambda p: (p["corner"], p["pin_dbm_target"])):
        state = (p.get("extra") or {}).get("end_state")
        if not state or "vout" not in state:
            raise FixtureError(f"{label} {p['corner']} {p['pin_dbm_target']} dBm: the point has no end state")
        rows.append({"corner": p["corner"], "pin_dbm": p["pin_dbm_target"], "amplitude": p["amplitude"],
                     "vout": round(state["vout"], 9), "nodes": {k: round(v, 9) for k, v in state.items()},
                     "made_with": {"runs": p["iterations"], "drive_probes": p["power_steps"],
                                   "pin_dbm": round(p["pin_dbm"], 5), "slope_v_per_s": p["slope_v_per_s"]}})
    data = {"label": label, "what": what, "netlist_key": key, "key_covers": key_covers,
            "made_by": f"{REGENERATE} (python -m afar.benches.ci_points), {datetime.date.today().isoformat()}",
            "points": rows}
    path = folder / f"{label}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)
    return path
