"""Hold measured figures against the specification table: brief figure, our limit, value per corner, margin.

Rows are evaluated from plain result records (the bench's PointResult dicts) grouped by corner.
A row with no measurement is OPEN: printed, and failing under --strict.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from afar import spec
from afar.benches.characterise import RESULTS

PIN_TOL_DB = spec.bench().pin_match_db

# row name -> (field of a result record, scale to the row's unit). The row's Pin (or Pin range) is the spec's.
FIELDS = {
    "vout_m16dbm": ("vout", 1.0),
    "vout_m15dbm": ("vout", 1.0),
    "pce_m15dbm": ("pce", 100.0),
    "q_lmatch_m15dbm": ("q_lmatch", 1.0),
    "ripple": ("ripple", 1e3),
    "vout_max_0dbm": ("vout", 1.0),
}


def _near(pin: float, target: float) -> bool:
    return abs(pin - target) < PIN_TOL_DB


def measure_row(row: spec.SpecRow, points: list[dict]) -> float | None:
    """The row's figure on one corner's points, at the row's own condition, or None when that condition was not
    measured. A point row reads its Pin; a sweep row takes the worst (by the row's sense) over the points inside
    its Pin range, and counts only when its worst-case Pin is among them (a best case is never reported)."""
    if row.name not in FIELDS:
        raise KeyError(f"spec row '{row.name}' has no measurement in spec_check.FIELDS")
    field, scale = FIELDS[row.name]
    if row.pin_dbm is not None:
        near = [p for p in points if _near(p["pin_dbm_target"], row.pin_dbm)]
        return near[0][field] * scale if near else None
    lo, hi = row.pin_range_dbm
    inside = [p for p in points if lo - PIN_TOL_DB < p["pin_dbm_target"] < hi + PIN_TOL_DB]
    if not any(_near(p["pin_dbm_target"], row.worst_pin_dbm) for p in inside):
        return None
    return row.worst(p[field] * scale for p in inside)


@dataclass
class RowResult:
    row: spec.SpecRow
    values: dict[str, float]       # corner -> value
    status: str                    # PASS / FAIL / OPEN
    note: str = ""
    missing: tuple[str, ...] = ()  # corners where the row's condition was not measured

    @property
    def worst_margin(self) -> float | None:
        return min((self.row.margin(v) for v in self.values.values()), default=None)


def group_by_corner(points: list[dict]) -> dict[str, list[dict]]:
    out: dict[str, list[dict]] = {}
    for p in points:
        out.setdefault(p["corner"], []).append(p)
    return out


def evaluate(rows: list[spec.SpecRow], by_scope: dict[str, list[dict]], area_mm2: float | None,
             corners: list[str], row_corners: dict[str, list[str]] | None = None) -> list[RowResult]:
    """by_scope: 'rectifier' and 'rectifier+limiter' -> points. A row is held at `corners` (or at
    row_corners[row.name]); a corner where its condition was not measured makes it OPEN, a value past the limit
    FAIL."""
    out = []
    for row in rows:
        if row.name == "area":
            vals = {} if area_mm2 is None else {"layout": area_mm2}
            status = "OPEN" if not vals else ("PASS" if row.passes(area_mm2) else "FAIL")
            out.append(RowResult(row, vals, status, "" if vals else "no layout result", () if vals else ("layout",)))
            continue
        grouped = group_by_corner(by_scope.get(row.applies_to, []))
        want = (row_corners or {}).get(row.name, corners)
        vals = {c: v for c in want if c in grouped and (v := measure_row(row, grouped[c])) is not None}
        missing = [c for c in want if c not in vals]
        out.append(RowResult(row, vals, status_of(row, vals, missing), _missing_note(row, missing), tuple(missing)))
    return out


def _missing_note(row: spec.SpecRow, missing: list[str]) -> str:
    if not missing:
        return ""
    at = f"{row.pin_dbm:g} dBm" if row.pin_dbm is not None else (
        f"{row.worst_pin_dbm:g} dBm (the worst case of {row.pin_range_dbm[0]:g}..{row.pin_range_dbm[1]:g} dBm)")
    return f"not measured at {at} at {', '.join(missing)}"


def status_of(row: spec.SpecRow, values: dict[str, float], missing: list[str]) -> str:
    """FAIL if any value misses the limit (NaN included), else OPEN while a corner is unmeasured, else PASS."""
    if any(not row.passes(v) for v in values.values()):
        return "FAIL"
    return "OPEN" if missing or not values else "PASS"


def failing(results: list[RowResult], strict: bool) -> list[str]:
    """The rows that fail the check: FAIL always, OPEN too in strict mode."""
    return [r.row.name for r in results if r.status == "FAIL" or (strict and r.status == "OPEN")]


def table(results: list[RowResult], corners: list[str]) -> str:
    extra = [c for r in results for c in r.values if c not in corners and c != "layout"]   # a row's own corners
    cols = list(corners) + list(dict.fromkeys(extra)) + (["layout"] if any("layout" in r.values for r in results) else [])
    head = "| parameter | unit | brief | our limit | " + " | ".join(cols) + " | worst margin | verdict |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in results:
        cells = [f"{r.values[c]:.4g}" if c in r.values else "—" for c in cols]
        wm = r.worst_margin
        lines.append(f"| {r.row.parameter} | {r.row.unit} | {r.row.brief} | {r.row.limit_text} | "
                     + " | ".join(cells) + f" | {'—' if wm is None else f'{wm:+.3g}'} | {r.status}"
                     + (f" ({r.note})" if r.note else "") + " |")
    return "\n".join(lines)


def load_points(names: list[str]) -> list[dict]:
    points = []
    for n in names:
        path = RESULTS / f"{n}.json"
        if not path.is_file():
            raise FileNotFoundError(f"spec check: result set '{path}' missing; run its bench first")
        points += json.loads(path.read_text())
    for p in points:
        if "error" in p:
            print(f"point failed, counts as unmeasured: {p['corner']} {p['pin_dbm_target']} dBm: {p['error'][:200]}")
    return [p for p in points if "error" not in p]


def record_rows(title: str, results: list[RowResult], owners: dict[str, tuple[str, str]]) -> None:
    """The rows' verdicts into the main job's record (afar.mainjob's summary); owners: scope -> (block, view)."""
    from afar.benches.runner import record
    rows = []
    for r in results:
        if r.row.applies_to not in owners:
            raise KeyError(f"record_rows: no (block, view) for rows that apply to '{r.row.applies_to}' "
                           f"(given: {', '.join(owners)})")
        block, view = owners[r.row.applies_to]
        rows.append({"row": r.row.name, "status": r.status, "values": r.values, "missing": list(r.missing),
                     "block": block, "view": view})
    record("rows", title=title, rows=rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Hold results against spec/specification.toml")
    ap.add_argument("--rectifier", nargs="+", required=True, help="result sets (build/results/NAME.json) of the rectifier")
    ap.add_argument("--system", nargs="*", default=[], help="result sets of rectifier + limiter")
    ap.add_argument("--area", type=Path, help="JSON with {'area_mm2': ...} from the layout")
    ap.add_argument("--corners", nargs="+", default=spec.corner_names("spec"))
    ap.add_argument("--title", default="Specification check")
    ap.add_argument("--out", type=Path, help="write the table as markdown here too")
    ap.add_argument("--strict", action="store_true", help="OPEN rows fail too")
    ap.add_argument("--block", default="cc_rect_n2", help="the block the rectifier rows belong to")
    ap.add_argument("--view", default="schematic", help="the view of the rectifier result sets (a spec view)")
    ap.add_argument("--system-block", default="shunt_limiter_pair", help="the block of the rectifier+limiter rows")
    ap.add_argument("--system-view", default="extracted", help="the view of the system result sets")
    args = ap.parse_args(argv)
    area = json.loads(args.area.read_text())["area_mm2"] if args.area and args.area.is_file() else None
    try:
        by_scope = {"rectifier": load_points(args.rectifier), "rectifier+limiter": load_points(args.system)}
    except FileNotFoundError as exc:
        print(f"SPEC CHECK FAILED: {exc}", file=sys.stderr)
        from afar.benches.runner import record
        record("error", reason=f"{args.title}: {exc}")
        return 1
    res = evaluate(spec.rectifier_rows(), by_scope, area, args.corners)
    record_rows(args.title, res, {"rectifier": (args.block, args.view), "layout": (args.block, "layout"),
                                  "rectifier+limiter": (args.system_block, args.system_view)})
    text = f"## {args.title}\n\nResult sets: {', '.join(args.rectifier + args.system)}\n\n" + table(res, args.corners) + "\n"
    print(text)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    failed = failing(res, args.strict)
    if failed:
        print(f"SPEC CHECK FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("spec check: no failing row" + (" (some rows OPEN)" if any(r.status == "OPEN" for r in res) else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
