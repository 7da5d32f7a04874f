"""The machine-readable specification (spec/specification.toml): rows with conditions, brief figure, our limit and
the reason; the bench constants, corner lists, views, sign-off counts and model limits the code reads; and the
inventory of the mission ([[mission.item]], `mission()`), which afar.shortfalls holds the list of what is not met
against.

No other module types a limit, a corner list, a row's Pin or an extraction setting: they come from here, and
tests/test_spec_ties.py holds every user of them to this file.
"""
from __future__ import annotations

import functools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk

SPEC_FILE = Path(__file__).resolve().parents[2] / "spec" / "specification.toml"
SCOPES = ("rectifier", "rectifier+limiter", "layout", "limiter")
VIEWS = ("schematic", "extracted", "layout")


class SpecError(ValueError):
    """The specification file is malformed: names the field and what is wrong."""


@dataclass(frozen=True)
class SpecRow:
    name: str
    parameter: str
    unit: str
    conditions: str
    brief: str
    applies_to: str
    reason: str
    min: float | None = None
    max: float | None = None
    pin_dbm: float | None = None                       # a point row: read at this Pin
    pin_range_dbm: tuple[float, float] | None = None   # a sweep row: worst over this Pin range
    worst_pin_dbm: float | None = None                 # a sweep row: the Pin of its worst case (must be measured)
    views: tuple[str, ...] = ()
    signed_on: str | None = None                       # the view whose figure signs the row off (one of views)
    target: float | None = None                        # limiter: the value the trim aims at
    current_a: float | None = None                     # limiter: the clamp current the row is read at
    voltage_v: float | None = None                     # limiter: the VOUT the row is read at
    currents_a: tuple[float, ...] = ()                 # limiter: the operating currents the row is read at
    step_fraction: float | None = None                 # limiter: a load step, as a fraction of the current

    def __post_init__(self):
        if self.min is None and self.max is None:
            raise SpecError(f"spec row '{self.name}': needs min or max")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise SpecError(f"spec row '{self.name}': min {self.min} above max {self.max}")
        if self.applies_to not in SCOPES:
            raise SpecError(f"spec row '{self.name}': applies_to '{self.applies_to}' not one of {SCOPES}")
        if self.pin_dbm is not None and self.pin_range_dbm is not None:
            raise SpecError(f"spec row '{self.name}': pin_dbm and pin_range_dbm both set")
        if self.pin_range_dbm is not None:
            lo, hi = self.pin_range_dbm
            if not lo < hi:
                raise SpecError(f"spec row '{self.name}': pin_range_dbm {self.pin_range_dbm} is not rising")
        if (self.pin_range_dbm is None) != (self.worst_pin_dbm is None):
            raise SpecError(f"spec row '{self.name}': a Pin range needs worst_pin_dbm and vice versa")
        if self.pin_range_dbm is not None and not self.pin_range_dbm[0] <= self.worst_pin_dbm <= self.pin_range_dbm[1]:
            raise SpecError(f"spec row '{self.name}': worst_pin_dbm {self.worst_pin_dbm} outside {self.pin_range_dbm}")
        bad = [v for v in self.views if v not in VIEWS]
        if bad:
            raise SpecError(f"spec row '{self.name}': unknown view(s) {bad} (known: {VIEWS})")
        if self.views and self.signed_on not in self.views:
            raise SpecError(f"spec row '{self.name}': signed_on {self.signed_on!r} is not one of its views {self.views}")

    @property
    def sense(self) -> str:
        """'min' (a >= row: its worst case is the smallest value), 'max' (a <= row) or 'window' (both)."""
        return "window" if self.min is not None and self.max is not None else ("min" if self.min is not None else "max")

    @property
    def limit_text(self) -> str:
        return " ".join(x for x in ((f">= {self.min:g}" if self.min is not None else ""),
                                    (f"<= {self.max:g}" if self.max is not None else "")) if x)

    def margin(self, value: float) -> float:
        """Signed margin in the row's unit: positive passes."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def passes(self, value: float) -> bool:
        return value == value and self.margin(value) >= 0   # NaN fails

    def worst(self, values) -> float:
        """The value that decides the row over its conditions: the one with the least margin."""
        values = list(values)
        if not values:
            raise ValueError(f"spec row '{self.name}': no value to take the worst of")
        if any(v != v for v in values):
            return math.nan
        return min(values, key=self.margin)


@dataclass(frozen=True)
class Bench:
    frequency_hz: float
    load_ohms: float
    antenna_ohms: float
    power_tolerance_db: float
    settle_tolerance: float
    settle_floor_v: float
    pin_match_db: float
    max_drive_probes: int
    max_settle_runs: int

    def __post_init__(self):
        for name in ("frequency_hz", "load_ohms", "antenna_ohms", "power_tolerance_db", "settle_tolerance",
                     "settle_floor_v", "pin_match_db"):
            if not getattr(self, name) > 0:
                raise SpecError(f"spec [bench].{name} = {getattr(self, name)} must be > 0")
        for name in ("max_drive_probes", "max_settle_runs"):
            if not (isinstance(getattr(self, name), int) and getattr(self, name) >= 1):
                raise SpecError(f"spec [bench].{name} = {getattr(self, name)!r} must be a whole count >= 1")


@dataclass(frozen=True)
class WorstPoint:
    """Where CI reads a sweep row: the corner and Pin of its worst case in the full run."""
    row: str
    corner: pdk.Corner
    pin_dbm: float
    why: str


@dataclass(frozen=True)
class ReductionError:
    """|reduced - full| of one replayed point (or the largest allowed: spec [views.extracted.max_reduction_error])."""
    vout_v: float
    ripple_v: float
    pce: float
    pin_db: float

    def over(self, limit: "ReductionError") -> list[str]:
        """The figures of this error beyond `limit` ('vout_v 1.2e-03 > 1e-03'); empty when within it. A NaN counts
        as beyond (a figure that was not measured)."""
        out = []
        for name in ("vout_v", "ripple_v", "pce", "pin_db"):
            v, lim = getattr(self, name), getattr(limit, name)
            if not abs(v) <= lim:
                out.append(f"{name} {abs(v):.3g} > {lim:g}")
        return out


@dataclass(frozen=True)
class Extraction:
    extresist_tolerance: float
    cthresh_ff: float
    reduced_nets: tuple[str, ...] = field(default_factory=tuple)
    replay_cycles: int = 0
    max_reduction_error: ReductionError | None = None

    def __post_init__(self):
        if self.cthresh_ff < 0 or self.extresist_tolerance <= 0:
            raise SpecError(f"spec [views.extracted]: negative or zero setting in {self}")
        if not (isinstance(self.replay_cycles, int) and self.replay_cycles >= 20):
            raise SpecError(f"spec [views.extracted].replay_cycles = {self.replay_cycles!r} must be a whole count >= 20")
        lim = self.max_reduction_error
        if lim is None or not all(getattr(lim, n) > 0 for n in ("vout_v", "ripple_v", "pce", "pin_db")):
            raise SpecError(f"spec [views.extracted.max_reduction_error]: every limit must be > 0, got {lim}")


@dataclass(frozen=True)
class Signoff:
    magic_drc_errors_max: int
    klayout_drc_items_max: int
    klayout_switches: tuple[str, ...]
    storage_plate_max_ohms: float

    def __post_init__(self):
        if not self.storage_plate_max_ohms > 0:
            raise SpecError(f"spec [signoff].storage_plate_max_ohms = {self.storage_plate_max_ohms} must be > 0")


@dataclass(frozen=True)
class ModelLimits:
    region_model_vout_error: float
    veriloga_vout_error: float
    clamp_va_voltage_error_v: float
    clamp_va_current_error: float


@functools.lru_cache(maxsize=8)
def _data(path: Path = SPEC_FILE) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: {exc}") from None


def _row(d: dict) -> SpecRow:
    d = dict(d)
    if "pin_range_dbm" in d:
        d["pin_range_dbm"] = tuple(d["pin_range_dbm"])
    d["views"] = tuple(d.get("views", ()))
    d["currents_a"] = tuple(float(x) for x in d.get("currents_a", ()))
    try:
        return SpecRow(**d)
    except TypeError as exc:
        raise SpecError(f"spec row '{d.get('name', '?')}': {exc}") from None


def load(path: Path = SPEC_FILE, applies_to: tuple[str, ...] | None = None) -> list[SpecRow]:
    rows = [_row(r) for r in _data(path)["row"]]
    return [r for r in rows if applies_to is None or r.applies_to in applies_to]


def rectifier_rows(path: Path = SPEC_FILE) -> list[SpecRow]:
    """The rows of the rectifier's table (alone, with the limiter, and its layout)."""
    return load(path, ("rectifier", "rectifier+limiter", "layout"))


def row(name: str, path: Path = SPEC_FILE) -> SpecRow:
    for r in load(path):
        if r.name == name:
            return r
    raise KeyError(f"spec has no row '{name}'")


def meta(path: Path = SPEC_FILE) -> dict:
    return _data(path)["meta"]


def bench(path: Path = SPEC_FILE) -> Bench:
    return Bench(**_data(path)["bench"])


def corners(which: str = "spec", path: Path = SPEC_FILE) -> tuple[pdk.Corner, ...]:
    """A named corner list of the spec as kit corners ('spec', 'characterisation', 'ci')."""
    table = _data(path)["corners"]
    if which not in table:
        raise KeyError(f"spec [corners] has no list '{which}' (known: {', '.join(table)})")
    return tuple(pdk.Corner(proc, float(temp)) for proc, temp in table[which])


def corner_names(which: str = "spec", path: Path = SPEC_FILE) -> list[str]:
    return [c.name for c in corners(which, path)]


def ci_worst(row_name: str, path: Path = SPEC_FILE) -> WorstPoint:
    w = _data(path)["ci"]["worst"][row_name]
    r = row(row_name, path)
    if r.worst_pin_dbm is None:
        raise SpecError(f"spec [ci.worst].{row_name}: the row has no worst_pin_dbm")
    return WorstPoint(row_name, pdk.Corner(w["process"], float(w["temp_c"])), r.worst_pin_dbm, w["why"])


def extraction(cell=None, path: Path = SPEC_FILE) -> Extraction:
    """The extracted view's settings; with a cell, its reduced nets are the spec's plus the cell's hold nets."""
    e = _data(path)["views"]["extracted"]
    nets = tuple(e["reduced_nets"]) + tuple(getattr(cell, "hold_nets", ()) if cell is not None else ())
    return Extraction(float(e["extresist_tolerance"]), float(e["cthresh_ff"]), nets, e["replay_cycles"],
                      ReductionError(**{k: float(v) for k, v in e["max_reduction_error"].items()}))


@dataclass(frozen=True)
class Comparison:
    sensitivity_bracket_db: float

    def __post_init__(self):
        if not 0 < self.sensitivity_bracket_db <= 5:
            raise SpecError(f"spec [comparison].sensitivity_bracket_db = {self.sensitivity_bracket_db} must be in (0, 5] dB")


def comparison(path: Path = SPEC_FILE) -> Comparison:
    return Comparison(**{k: float(v) for k, v in _data(path)["comparison"].items()})


def signoff(path: Path = SPEC_FILE) -> Signoff:
    s = _data(path)["signoff"]
    return Signoff(int(s["magic_drc_errors_max"]), int(s["klayout_drc_items_max"]), tuple(s["klayout_switches"]),
                   float(s["storage_plate_max_ohms"]))


def models(path: Path = SPEC_FILE) -> ModelLimits:
    return ModelLimits(**_data(path)["models"])


def row_pins(applies_to: tuple[str, ...] = ("rectifier",), worst: bool = True, path: Path = SPEC_FILE) -> tuple[float, ...]:
    """The Pins (dBm) the rows read: every point row's Pin and (with worst) every sweep row's worst-case Pin."""
    pins = set()
    for r in load(path, applies_to):
        if r.pin_dbm is not None:
            pins.add(r.pin_dbm)
        if worst and r.worst_pin_dbm is not None:
            pins.add(r.worst_pin_dbm)
    return tuple(sorted(pins))


# ---------------------------------------------------------------- the mission's inventory ([[mission.item]], issue 33)
MISSION_FIELDS = ("kind", "block", "figure", "view", "what", "tests", "issue")
MISSION_KINDS = ("block", "row", "model", "view", "comparison", "monte_carlo", "corners", "phase2", "fault")
# a pytest node of a collected test: tests/<path>/test_<name>.py::test<name> (or ::Test<Class>::test<name>)
TEST_NODE = re.compile(r"^tests/(?:\w+/)*test_\w+\.py::(?:Test\w*::)?test\w*$")


class InventoryError(SpecError):
    """The spec's inventory of the mission is missing, empty or malformed: names the entry, the field and what is
    wrong."""


@dataclass(frozen=True)
class MissionItem:
    """One block, signed row, view, comparison, Monte Carlo, corner pairing, phase-2 block or planted fault of the
    mission. Built when `tests` names the pytest nodes that hold it; an item with no test is a row of the shortfalls
    list with the same block, figure and view (afar.shortfalls.mission_problems)."""
    kind: str
    block: str
    figure: str
    view: str
    what: str
    tests: tuple[str, ...]
    issue: int

    @property
    def built(self) -> bool:
        return bool(self.tests)

    @property
    def key(self) -> tuple[str, str, str]:
        return self.block, self.figure, self.view


def mission(path: Path = SPEC_FILE) -> tuple[MissionItem, ...]:
    """The spec's [[mission.item]] entries, checked: every field present and of its kind, a known kind and view, test
    nodes in pytest's form, a positive issue, a 'row' item naming a spec row on its signing view (and no other item
    a spec row's name), each (block, figure, view) once. A missing or empty inventory is an error, never an empty
    mission."""
    data = _data(path)
    section = data.get("mission")
    if not isinstance(section, dict) or not section.get("item"):
        raise InventoryError(f"{path}: no [[mission.item]] entries: the inventory of the mission is missing or empty")
    if set(section) != {"item"} or not isinstance(section["item"], list):
        raise InventoryError(f"{path}: [mission] holds only the array of tables [[mission.item]], "
                             f"found {sorted(section)}")
    rows = {r.name: r for r in load(path)}
    views = set(VIEWS) | set(data.get("views", {})) | {"model"}
    items: list[MissionItem] = []
    seen: dict[tuple[str, str, str], int] = {}
    for k, d in enumerate(section["item"], 1):
        if not isinstance(d, dict):
            raise InventoryError(f"spec [[mission.item]] {k}: {d!r} is not a table of fields {MISSION_FIELDS}")
        where = f"spec [[mission.item]] {k} ({d.get('block', '?')} / {d.get('figure', '?')})"
        extra, missing = set(d) - set(MISSION_FIELDS), set(MISSION_FIELDS) - set(d)
        if extra or missing:
            raise InventoryError(f"{where}: unknown fields {sorted(extra)}, missing {sorted(missing)}")
        for name in ("kind", "block", "figure", "view", "what"):
            if not isinstance(d[name], str) or not d[name].strip():
                raise InventoryError(f"{where}: field '{name}' = {d[name]!r} must be a non-empty text")
        if d["kind"] not in MISSION_KINDS:
            raise InventoryError(f"{where}: field 'kind' = {d['kind']!r} is not one of {MISSION_KINDS}")
        if d["view"] not in views:
            raise InventoryError(f"{where}: field 'view' = {d['view']!r} is not one of {sorted(views)}")
        tests = d["tests"]
        if not isinstance(tests, list) or not all(isinstance(t, str) for t in tests):
            raise InventoryError(f"{where}: field 'tests' = {tests!r} must be a list of pytest nodes (empty: not built)")
        bad = [t for t in tests if not TEST_NODE.match(t)]
        if bad:
            raise InventoryError(f"{where}: field 'tests' holds {bad}, not pytest nodes of the form "
                                 "'tests/test_x.py::test_name'")
        if len(set(tests)) != len(tests):
            raise InventoryError(f"{where}: field 'tests' names a node twice: {tests}")
        if isinstance(d["issue"], bool) or not isinstance(d["issue"], int) or d["issue"] <= 0:
            raise InventoryError(f"{where}: field 'issue' = {d['issue']!r} must be an issue number")
        if d["kind"] == "row":
            if d["figure"] not in rows:
                raise InventoryError(f"{where}: field 'figure' = {d['figure']!r}: a 'row' item names a spec row")
            if d["view"] != rows[d["figure"]].signed_on:
                raise InventoryError(f"{where}: field 'view' = {d['view']!r}: a 'row' item is on the row's signing "
                                     f"view {rows[d['figure']].signed_on!r}")
        elif d["figure"] in rows:
            raise InventoryError(f"{where}: field 'figure' = {d['figure']!r} is a spec row's name: only a 'row' item "
                                 "names a spec row")
        item = MissionItem(d["kind"], d["block"], d["figure"], d["view"], d["what"], tuple(tests), d["issue"])
        if item.key in seen:
            raise InventoryError(f"{where}: block, figure and view {item.key} are those of item {seen[item.key]}")
        seen[item.key] = k
        items.append(item)
    return tuple(items)
