"""The settled transient points CI holds, each started from its committed settled state (issue 32).

One CiBench per netlist CI settles points on: a block's view, a planted fault, a rival's or the region model's
check. Its jobs are read from the spec where the spec says where CI measures (the point rows at [corners].ci, the
ripple row at [ci.worst]); the tests take their points from here, so the fixtures and what CI holds are one list.

The planted faults' benches are test code (tests/planted_faults.py, FAULT_BENCHES): the product does not import
them; `--benches-from FILE` loads such extra benches (the file's CI_BENCHES) so their fixtures are made here too.

python -m afar.benches.ci_points [--benches-from FILE ...] [--bench LABEL ...]
  (`make fixtures`: --benches-from tests/planted_faults.py)
  settles every CI point again, each from its old fixture when there is one (whatever netlist it was made for),
  else from the bench's first guess, and rewrites tests/cases/settled/<label>.json. Exit 1 if a point failed.
"""
from __future__ import annotations

import argparse
import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from afar import pdk, spec
from afar.benches import settled_states
from afar.benches.rectifier_tran import BenchSettings, PointResult, simulate_point
from afar.benches.runner import SimulationError, run_parallel

PIN_M15 = -15.0


def _rectifier():
    from afar.cells.cross_coupled import CrossCoupledRectifier
    return CrossCoupledRectifier()


def _rectifier_jobs() -> list[tuple[pdk.Corner, float]]:
    from afar.benches.characterise import ci_jobs
    return ci_jobs()


def _tt_m15() -> list[tuple[pdk.Corner, float]]:
    return [(pdk.TT, spec.row("vout_m15dbm").pin_dbm)]


def _extracted(cell) -> str:
    from afar.signoff.check import signed_block
    return signed_block(cell).netlist


def _extracted_key(cell, netlist: str) -> str:
    from afar.signoff.check import signed_block
    return signed_block(cell).view_key


EXTRACTED_KEY_COVERS = ("the drawn GDS (fixed timestamp), the spec's extraction settings and the extracted view's "
                        "code (afar.signoff.check.extracted_view_key): Magic's R+C text of one GDS differs from run to run")
NETLIST_KEY_COVERS = "the netlist text, numbers to 6 significant digits (afar.benches.settled_states.netlist_digest)"


def _dickson():
    from afar.cells.dickson import DicksonRectifier
    return DicksonRectifier()


def _static_vth():
    from afar.cells.static_vth import StaticVthRectifier
    return StaticVthRectifier()


def _model_cell():
    from afar.model.sim_grid import cell_for
    return cell_for(1, 70)


RIVAL_SHORT = BenchSettings(cycles=300, window=20)     # the rivals' schematic short form (tests/test_rivals_sim.py)


@dataclass(frozen=True)
class CiBench:
    """Points CI settles on one netlist. `netlist(cell)` builds it (None: the cell's own schematic)."""
    label: str                                        # the fixture's name: block, view (and what differs)
    make_cell: Callable[[], object]
    view: str
    jobs: Callable[[], list[tuple[pdk.Corner, float]]]
    settings: BenchSettings = field(default_factory=BenchSettings)
    netlist: Callable[[object], str] | None = None
    what: str = ""
    warm_from: str | None = None      # with no fixture of its own: the bench whose stored state warm-starts it
    key: Callable[[object, str], str] | None = None     # the netlist's key (None: its digest)
    key_covers: str = NETLIST_KEY_COVERS

    def cell(self):
        return self.make_cell()

    def netlist_of(self, cell) -> str:
        return self.netlist(cell) if self.netlist else cell.spice()

    def key_of(self, cell, netlist: str) -> str:
        return self.key(cell, netlist) if self.key else settled_states.netlist_digest(netlist)


BENCHES = (
    CiBench("cc_rect_n2_schematic", _rectifier, "schematic", _rectifier_jobs,
            what="cc_rect_n2 schematic: the point rows at the CI corners, the ripple row at its CI worst point"),
    CiBench("cc_rect_n2_extracted", _rectifier, "extracted", _rectifier_jobs, netlist=_extracted,
            what="cc_rect_n2 extracted view (R+C, DC nets reduced): the same points as the schematic's",
            warm_from="cc_rect_n2_schematic", key=_extracted_key, key_covers=EXTRACTED_KEY_COVERS),
    CiBench("dickson_schematic_c300", _dickson, "schematic", _tt_m15, RIVAL_SHORT,
            what="Dickson rival, schematic short form (300 cycles)"),
    CiBench("static_vth_schematic_c300", _static_vth, "schematic", _tt_m15, RIVAL_SHORT,
            what="statically compensated rival, schematic short form (300 cycles)"),
    CiBench("region_model_n1_wl70_schematic", _model_cell, "schematic", lambda: [(pdk.TT, -16.0)],
            what="the region model's ngspice check: one stage, PMOS W/L 70, tt -16 dBm"),
)


def bench(label: str, benches=BENCHES) -> CiBench:
    for b in benches:
        if b.label == label:
            return b
    raise KeyError(f"no CI bench '{label}' (known: {', '.join(b.label for b in benches)})")


def benches_from(path) -> tuple[CiBench, ...]:
    """The CiBench definitions a file holds (its CI_BENCHES): the benches the product does not import, such as the
    planted faults' (tests/planted_faults.py). ValueError naming the file when it has none or holds another thing."""
    path = Path(path).resolve()
    if not path.is_file():
        raise ValueError(f"--benches-from {path}: no such file")
    name = f"_ci_benches_{path.stem}"
    mod_spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(mod_spec)
    sys.modules[name] = module
    mod_spec.loader.exec_module(module)
    found = getattr(module, "CI_BENCHES", None)
    if not found or not all(isinstance(b, CiBench) for b in found):
        raise ValueError(f"--benches-from {path}: CI_BENCHES must be a non-empty sequence of "
                         f"afar.benches.ci_points.CiBench, got {found!r}")
    return tuple(found)


def all_benches(extra=()) -> tuple[CiBench, ...]:
    """BENCHES and `extra`, each label once (ValueError naming a label that is twice)."""
    out = tuple(BENCHES) + tuple(extra)
    labels = [b.label for b in out]
    twice = sorted({label for label in labels if labels.count(label) > 1})
    if twice:
        raise ValueError(f"CI benches defined twice: {', '.join(twice)}")
    return out


def simulate(b: CiBench, corner: pdk.Corner, pin_dbm: float, netlist: str | None = None, cell=None) -> PointResult:
    """One CI point, started from its committed settled state (FixtureError when it has none for this netlist)."""
    cell = cell if cell is not None else b.cell()
    netlist = netlist if netlist is not None else b.netlist_of(cell)
    start = settled_states.load(b.label, b.key_of(cell, netlist), corner, pin_dbm)
    return _from(b, cell, netlist, corner, pin_dbm, start)


def _from(b: CiBench, cell, netlist: str, corner: pdk.Corner, pin_dbm: float, start) -> PointResult:
    guess, state0 = start.start()
    return simulate_point(cell, corner, pin_dbm, b.settings, netlist, b.view, guess, state0=state0)


def sweep_records(b: CiBench, netlist: str | None = None, cell=None) -> list[dict]:
    """Every point of a CI bench in parallel, each from its fixture: point records, a point that did not settle or
    converge kept as {corner, pin, view, error}. A missing or stale fixture is raised before any run."""
    cell = cell if cell is not None else b.cell()
    netlist = netlist if netlist is not None else b.netlist_of(cell)
    key = b.key_of(cell, netlist)
    starts = [settled_states.load(b.label, key, corner, pin) for corner, pin in b.jobs()]

    def one(job):
        (corner, pin), start = job
        try:
            return _from(b, cell, netlist, corner, pin, start).as_dict()
        except SimulationError as exc:
            return {"cell": cell.name, "corner": corner.name, "view": b.view, "pin_dbm_target": pin, "error": str(exc)}
    return run_parallel(one, list(zip(b.jobs(), starts)), what=f"{b.label} points",
                        label=lambda j: f"{j[0][0].name} {j[0][1]:+g} dBm")


def sweep(b: CiBench, netlist: str | None = None, cell=None) -> list[dict]:
    """sweep_records, or SimulationError naming every point that failed."""
    records = sweep_records(b, netlist, cell)
    failed = [r["error"] for r in records if "error" in r]
    if failed:
        raise SimulationError(f"{b.label}: {len(failed)} point(s) failed: " + " | ".join(failed))
    return records


def _first_start(b: CiBench, corner: pdk.Corner, pin_dbm: float, folder=None):
    """Where `make fixtures` starts a point that has no fixture of its own: the stored state of `warm_from` at the
    sign-off's warm-start fractions (the layout draws the same power at 85-100 % of the schematic's drive and gives
    78-94 % of its Vout, issue 15), else the bench's first guess."""
    from afar.benches.characterise import first_guess
    from afar.signoff.rectifier_signoff import EXTRACTED_DRIVE_GUESS, EXTRACTED_VOUT_GUESS
    warm = settled_states.any_start(b.warm_from, corner, pin_dbm, folder) if b.warm_from else None
    if warm:
        (amp, vout), nodes = warm
        return (EXTRACTED_DRIVE_GUESS * amp, EXTRACTED_VOUT_GUESS * vout), nodes
    return first_guess(pin_dbm, b.settings), None


def regenerate(benches=BENCHES, folder=None) -> int:
    """Settle every point of `benches` again and rewrite their fixtures; returns the count of failed points."""
    work = []
    nets = {}
    for b in benches:
        cell = b.cell()
        nets[b.label] = (cell, b.netlist_of(cell))
        for corner, pin in b.jobs():
            work.append((b, corner, pin))

    def one(job):
        b, corner, pin = job
        cell, netlist = nets[b.label]
        guess, state0 = settled_states.any_start(b.label, corner, pin, folder) or _first_start(b, corner, pin, folder)
        try:
            return simulate_point(cell, corner, pin, b.settings, netlist, b.view, guess, state0=state0).as_dict()
        except SimulationError as exc:
            return {"error": str(exc)}
    records = run_parallel(one, work, what="settled-state fixtures",
                           label=lambda j: f"{j[0].label} {j[1].name} {j[2]:+g} dBm")
    failed = 0
    for b in benches:
        mine = [r for (bb, _c, _p), r in zip(work, records) if bb is b]
        bad = [r["error"] for r in mine if "error" in r]
        if bad:
            failed += len(bad)
            print(f"{b.label}: NOT WRITTEN, {len(bad)} point(s) failed: " + " | ".join(e[:300] for e in bad))
            continue
        cell, netlist = nets[b.label]
        path = settled_states.write(b.label, b.key_of(cell, netlist), b.key_covers, mine, b.what, folder)
        print(f"{b.label}: {len(mine)} point(s) -> {path} "
              f"(runs per point {', '.join(str(r['iterations']) for r in mine)})")
    return failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--bench", action="append", help="only this CI bench (repeatable); default: all")
    ap.add_argument("--benches-from", action="append", default=[], metavar="FILE",
                    help="also the CiBench definitions of this Python file (its CI_BENCHES; repeatable), e.g. "
                         "tests/planted_faults.py, the planted faults' benches")
    args = ap.parse_args(argv)
    try:
        known = all_benches(b for path in args.benches_from for b in benches_from(path))
        chosen = [bench(label, known) for label in args.bench] if args.bench else list(known)
    except (ValueError, KeyError) as exc:
        ap.error(str(exc).strip("'\""))
    pdk.check_tools(("ngspice", "magic"))
    return 1 if regenerate(chosen) else 0


if __name__ == "__main__":
    # run through the imported module, so a file loaded by --benches-from and this command share one CiBench class
    from afar.benches import ci_points
    sys.exit(ci_points.main())
