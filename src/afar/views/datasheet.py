"""Datasheet per block, in the style of a kit IP datasheet, generated from the cell object and the saved results.

python -m afar.views.datasheet [--out views]
  -> <out>/<cell>_datasheet.md, <cell>_symbol.png, <cell>_curves.png, <cell>_va_table.png (+ layout PNG if needed)

Figures come from build/results/<cell>_schematic.json and <cell>_extracted.json (characterise.load) held against
spec/specification.toml with spec_check.evaluate; a missing result set is reported, not invented.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from afar import spec  # noqa: E402
from afar.benches import characterise  # noqa: E402
from afar.benches.rectifier_tran import FREQ, LOAD_OHMS  # noqa: E402
from afar.benches.runner import BUILD  # noqa: E402
from afar.cells.cross_coupled import CrossCoupledRectifier  # noqa: E402
from afar.reports.plots import vout_pce_vs_pin  # noqa: E402
from afar.signoff import spec_check  # noqa: E402
from afar.views import veriloga, xschem_symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
VIEWS, REPORTS, CASES = ROOT / "views", ROOT / "reports", ROOT / "tests" / "cases"
PIN_TEXT = {"RFP": "RF input, positive side (AC coupled through the stage MiM capacitors)",
            "RFN": "RF input, negative side",
            "VOUT": "rectified DC output (storage capacitor to VSS inside)",
            "VSS": "ground; body of stage-1 NMOS",
            "ISO": "n-well isolation ring of the deep n-wells; tie to VOUT"}
VIEW_SETS = (("schematic", "{name}_schematic"), ("extracted", "{name}_extracted"))


def blocks():
    return [CrossCoupledRectifier()]


def symbol_png(cell, path: Path) -> Path:
    """The generated xschem symbol drawn with matplotlib (same geometry as the .sym)."""
    pos = xschem_symbol.pin_positions(cell)
    half_h = max(abs(y) for _, y in pos.values()) + xschem_symbol.PITCH
    bw = xschem_symbol.BODY_W / 2
    fig, ax = plt.subplots(figsize=(4, 2.6))
    ax.add_patch(plt.Rectangle((-bw, -half_h), 2 * bw, 2 * half_h, fill=False, lw=1.5))
    for p, (x, y) in pos.items():
        xb = bw if x > 0 else -bw
        ax.plot([x, xb], [-y, -y], "r-", lw=1.5)
        ax.plot([x], [-y], "rs", ms=4)
        ax.text(xb + (-4 if x > 0 else 4), -y, p, ha="right" if x > 0 else "left", va="center", fontsize=9)
        ax.text(x + (6 if x > 0 else -6), -y, xschem_symbol.pin_directions(cell)[p], fontsize=7, color="gray",
                ha="left" if x > 0 else "right", va="center")
    ax.text(0, half_h + 8, cell.name, ha="center", fontsize=10, weight="bold")
    ax.set_xlim(-bw - 60, bw + 60)
    ax.set_ylim(-half_h - 15, half_h + 25)
    ax.set_aspect("equal")
    ax.axis("off")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def layout_picture(cell, out: Path) -> Path | None:
    """reports/<cell>_layout.png from the sign-off run, else render the drawn GDS with the sign-off's KLayout script."""
    signed = REPORTS / f"{cell.name}_layout.png"
    if signed.is_file():
        return signed
    from afar.signoff.rectifier_signoff import layout_png
    block = cell.gds()
    gds = BUILD / "views" / f"{cell.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    lib.add(block.cell, *block.cell.dependencies(True))
    lib.write_gds(str(gds))
    try:
        return layout_png(gds, out / f"{cell.name}_layout.png")
    except Exception as exc:   # KLayout missing or failing: the datasheet says so
        print(f"datasheet: no layout picture ({exc})")
        return None


def load_sets(cell) -> dict[str, list[dict]]:
    sets = {}
    for view, pattern in VIEW_SETS:
        try:
            sets[view] = characterise.load(pattern.format(name=cell.name))
        except FileNotFoundError:
            pass
    return sets


def _lbl(view: str) -> str:
    return "" if view == "(none)" else f" {view}"


def tt_and_worst(results: dict[str, list[spec_check.RowResult]]) -> str:
    views = list(results)
    head = ("| parameter | conditions | unit | brief | our limit | "
            + " | ".join(f"tt{_lbl(v)} | worst{_lbl(v)} (corner)" for v in views) + " | verdict |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    rows = next(iter(results.values()))
    for k, r0 in enumerate(rows):
        cells, verdicts = [], []
        for v in views:
            r = results[v][k]
            verdicts.append(f"{v}: {r.status}" if _lbl(v) else r.status)
            if not r.values:
                cells += ["—", "—"]
                continue
            tt = r.values.get("tt_27C", r.values.get("layout"))
            worst = min(r.values, key=lambda c: r.row.margin(r.values[c]))
            cells += ["—" if tt is None else f"{tt:.4g}", f"{r.values[worst]:.4g} ({worst})"]
        lines.append(f"| {r0.row.parameter} | {r0.row.conditions} | {r0.row.unit} | {r0.row.brief} | "
                     f"{r0.row.limit_text} | " + " | ".join(cells) + " | " + "; ".join(verdicts) + " |")
    return "\n".join(lines)


def va_case(cell) -> dict | None:
    for view in ("extracted", "schematic"):
        path = CASES / f"{cell.name}_va_{view}.json"
        if path.is_file():
            return json.loads(path.read_text())
    return None


def va_table_png(case: dict, path: Path) -> Path:
    grid = [p for p in case["points"] if p["role"] == "grid"]
    table = veriloga.table_from_records(grid, case["grid_pin_dbm"], case["grid_iload_a"])
    fig, ax = plt.subplots(figsize=(5.5, 3.8))
    i_fine = [case["grid_iload_a"][-1] * k / 40 for k in range(41)]
    for p in case["grid_pin_dbm"]:
        line, = ax.plot([1e6 * i for i in i_fine], [veriloga.interpolate(table, p, i) for i in i_fine], "-",
                        label=f"{p:g} dBm (model)")
        pts = [q for q in grid if abs(q["pin_dbm_target"] - p) < 1e-6]
        ax.plot([1e6 * q["load_amps"] for q in pts], [q["vout"] for q in pts], "o", color=line.get_color())
    held = [q for q in case["points"] if q["role"] == "held_out"]
    ax.plot([1e6 * q["load_amps"] for q in held], [q["vout"] for q in held], "kx", ms=8, label="held-out (bench)")
    for q in held:
        ax.annotate(f"{q['pin_dbm_target']:g} dBm", (1e6 * q["load_amps"], q["vout"]), fontsize=7,
                    xytext=(4, 4), textcoords="offset points")
    ax.set(xlabel=f"extra load current Iload (uA), on top of {case['load_ohms'] / 1e3:g} kOhm",
           ylabel="Vout (V)", title=f"{case['cell']} Vout(Pin, Iload), {case['view']}, {case['corner']}")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="center left")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def _rel(path: Path, out: Path) -> str:
    try:
        return str(path.resolve().relative_to(out.resolve()))
    except ValueError:
        return str(Path("..") / path.resolve().relative_to(ROOT))


def datasheet(cell, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    block = cell.gds()
    bb = block.bbox
    area_mm2 = block.area_um2 / 1e6
    corners = spec.meta()["corners"]
    sets = load_sets(cell)
    rows = spec.load()
    results = {v: spec_check.evaluate(rows, {"rectifier": pts}, area_mm2, corners) for v, pts in sets.items()}
    dirs = xschem_symbol.pin_directions(cell)
    sym = symbol_png(cell, out / f"{cell.name}_symbol.png")
    lay = layout_picture(cell, out)
    s = cell.stage
    md = [f"# {cell.name} — {cell.stages}-stage cross-coupled differential RF rectifier", "",
          "Generated by `python -m afar.views.datasheet` from the cell object and the saved results; do not edit.", "",
          "## Description", "",
          f"{cell.stages} cascaded cross-coupled stages (dynamic-compensated differential rectifier). Per stage: "
          f"2 x {s.nmos.limits.name} W={s.nmos.w:g} um L={s.nmos.l:g} um nf={s.nmos.fingers}, "
          f"2 x {s.pmos.limits.name} W={s.pmos.w:g} um L={s.pmos.l:g} um nf={s.pmos.fingers}, "
          f"2 MiM coupling capacitors {s.coupling.w:g} x {s.coupling.l:g} um. "
          f"Storage capacitor on VOUT: {cell.storage.count} x {cell.storage.w:g} x {cell.storage.l:g} um MiM "
          f"({cell.storage.farads * 1e12:.2f} pF).", "",
          "## Pins", "",
          "| pin | direction | LEF layer | LEF location (um, lower-left origin) | function |", "|---|---|---|---|---|"]
    for p in cell.PINS:
        metal, b = block.pins[p]
        md.append(f"| {p} | {dirs[p]} | {metal} | ({b.x0 - bb.x0:.2f}, {b.y0 - bb.y0:.2f}) – "
                  f"({b.x1 - bb.x0:.2f}, {b.y1 - bb.y0:.2f}) | {PIN_TEXT.get(p, '')} |")
    md += ["", f"![symbol]({_rel(sym, out)})", "",
           "## Layout", "",
           f"Size {bb.w:.3f} x {bb.h:.3f} um = {area_mm2:.5f} mm2 (bounding box).", ""]
    md += [f"![layout]({_rel(lay, out)})" if lay else "_No layout picture (KLayout did not render)._", ""]
    md += ["## Conditions", "",
           f"- Drive: {FREQ / 1e6:g} MHz differential sine from ideal antiphase sources; Pin is the delivered "
           "(= available, conjugate-matched) power.",
           f"- Load: {LOAD_OHMS / 1e3:g} kOhm from VOUT to VSS; ISO tied to VOUT.",
           f"- Corners: {', '.join(corners)} (spec/specification.toml).",
           "- Views: schematic = cell.spice(); extracted = Magic R+C extraction of the signed-off layout "
           "(python -m afar.signoff.rectifier_signoff).", "",
           "## Specification", ""]
    if not results:
        md += ["_No result sets found (build/results/" + cell.name + "_schematic.json, _extracted.json): "
               "run the characterisation and the sign-off first. Every row is OPEN._", ""]
        results = {"(none)": spec_check.evaluate(rows, {}, area_mm2, corners)}
    else:
        missing = [v for v, _ in VIEW_SETS if v not in sets]
        if missing:
            md += [f"_Result set(s) not found: {', '.join(missing)}._", ""]
    md += [tt_and_worst(results), ""]
    for v, res in results.items():
        if v in sets:
            md += [f"<details><summary>All corners, {v}</summary>", "", spec_check.table(res, corners), "",
                   "</details>", ""]
    series = {}
    for v, pts in sets.items():
        for p in pts:
            if p["corner"] in ("tt_27C",) or p["corner"] in corners[:3]:
                series.setdefault(f"{p['corner']} {v}", []).append(p)
    md += ["## Curves", ""]
    if series:
        curves = vout_pce_vs_pin(series, out / f"{cell.name}_curves.png", f"{cell.name}: Vout and PCE versus Pin")
        md += [f"![curves]({_rel(curves, out)})", ""]
    else:
        md += ["_No Vout/PCE sweep saved._", ""]
    case = va_case(cell)
    md += ["## Behavioural model (Verilog-A)", ""]
    if case:
        png = va_table_png(case, out / f"{cell.name}_va_table.png")
        md += [f"`{cell.name}_va.va` (module `{cell.name}_va`, ports vout vss, parameter `pin_dbm`): DC Vout(Pin, Iload) "
               f"by bilinear interpolation of a {len(case['grid_pin_dbm'])} x {len(case['grid_iload_a'])} table "
               f"characterised on the **{case['view']}** view at {case['corner']}; the {case['load_ohms'] / 1e3:g} kOhm "
               "reference load is inside the model, Iload is the extra current drawn from vout. "
               "Compile with `openvaf`, load with `pre_osdi` inside `.control`.", "",
               f"![model table]({_rel(png, out)})", ""]
    else:
        md += ["_No characterised table (tests/cases/" + cell.name + "_va_*.json)._", ""]
    md += ["## Views", "", "| view | file |", "|---|---|",
           f"| xschem symbol | {cell.name}.sym (+ {cell.name}_tb.sch) |", f"| SPICE | {cell.name}.spice |",
           f"| LEF abstract | {cell.name}.lef |", f"| Verilog-A | {cell.name}_va.va |", ""]
    path = out / f"{cell.name}_datasheet.md"
    path.write_text("\n".join(md))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=VIEWS)
    args = ap.parse_args(argv)
    for cell in blocks():
        print(datasheet(cell, args.out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
