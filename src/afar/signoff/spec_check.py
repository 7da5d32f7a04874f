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

PIN_TOL_DB = 0.1


def _at(points: list[dict], pin_dbm: float) -> dict | None:
    near = [p for p in points if abs(p["pin_dbm_target"] - pin_dbm) < PIN_TOL_DB]
    return near[0] if near else None


def _value_at(field: str, pin: float, scale: float = 1.0):
    def f(points):
        p = _at(points, pin)
        return None if p is None else p[field] * scale
    return f


def _ripple_mv(points):
    return max(p["ripple"] for p in points) * 1e3 if points else None


def _vout_max_from_m15(points):
    hi = [p["vout"] for p in points if p["pin_dbm_target"] >= -15.0 - PIN_TOL_DB]
    return max(hi) if hi else None


# row name -> measurement on one corner's points
MEASURES = {
    "vout_m16dbm": _value_at("vout", -16.0),
    "vout_m15dbm": _value_at("vout", -15.0),
    "pce_m15dbm": _value_at("pce", -15.0, 100.0),
    "q_lmatch_m15dbm": _value_at("q_lmatch", -15.0),
    "ripple": _ripple_mv,
    "vout_max_0dbm": _vout_max_from_m15,
}


@dataclass
class RowResult:
    row: spec.SpecRow
    values: dict[str, float]       # corner -> value
    status: str                    # PASS / FAIL / OPEN
    note: str = ""

    @property
    def worst_margin(self) -> float | None:
        return min((self.row.margin(v) for v in self.values.values()), default=None)


def group_by_corner(points: list[dict]) -> dict[str, list[dict]]:
    out: dict[str, list[dict]] = {}
    for p in points:
        out.setdefault(p["corner"], []).append(p)
    return out


def evaluate(rows: list[spec.SpecRow], by_scope: dict[str, list[dict]], area_mm2: float | None,
             corners: list[str]) -> list[RowResult]:
    """by_scope: 'rectifier' and 'rectifier+limiter' -> points. Missing corners make a row OPEN."""
    out = []
    for row in rows:
        if row.name == "area":
            vals = {} if area_mm2 is None else {"layout": area_mm2}
            status = "OPEN" if not vals else ("PASS" if row.passes(area_mm2) else "FAIL")
            out.append(RowResult(row, vals, status, "" if vals else "no layout result"))
            continue
        measure = MEASURES.get(row.name)
        if measure is None:
            raise KeyError(f"spec row '{row.name}' has no measurement in spec_check.MEASURES")
        points = by_scope.get(row.applies_to, [])
        grouped = group_by_corner(points)
        vals = {c: v for c in corners if c in grouped and (v := measure(grouped[c])) is not None}
        missing = [c for c in corners if c not in vals]
        if any(not row.passes(v) for v in vals.values()):
            status = "FAIL"
        elif missing:
            status = "OPEN"
        else:
            status = "PASS"
        out.append(RowResult(row, vals, status, f"not measured at {', '.join(missing)}" if missing else ""))
    return out


def table(results: list[RowResult], corners: list[str]) -> str:
    cols = corners + (["layout"] if any("layout" in r.values for r in results) else [])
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Hold results against spec/specification.toml")
    ap.add_argument("--rectifier", nargs="+", required=True, help="result sets (build/results/NAME.json) of the rectifier")
    ap.add_argument("--system", nargs="*", default=[], help="result sets of rectifier + limiter")
    ap.add_argument("--area", type=Path, help="JSON with {'area_mm2': ...} from the layout")
    ap.add_argument("--corners", nargs="+", default=spec.meta()["corners"])
    ap.add_argument("--title", default="Specification check")
    ap.add_argument("--out", type=Path, help="write the table as markdown here too")
    ap.add_argument("--strict", action="store_true", help="OPEN rows fail too")
    args = ap.parse_args(argv)
    area = json.loads(args.area.read_text())["area_mm2"] if args.area and args.area.is_file() else None
    by_scope = {"rectifier": load_points(args.rectifier), "rectifier+limiter": load_points(args.system)}
    res = evaluate(spec.load(), by_scope, area, args.corners)
    text = f"## {args.title}\n\nResult sets: {', '.join(args.rectifier + args.system)}\n\n" + table(res, args.corners) + "\n"
    print(text)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    failed = [r.row.name for r in res if r.status == "FAIL" or (args.strict and r.status == "OPEN")]
    if failed:
        print(f"SPEC CHECK FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("spec check: no failing row" + (" (some rows OPEN)" if any(r.status == "OPEN" for r in res) else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
