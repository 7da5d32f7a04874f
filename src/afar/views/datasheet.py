"""Datasheet per block, in the style of a kit IP datasheet, generated from the cell object and the saved results.

python -m afar.views.datasheet [--out views]
  -> <out>/<cell>_datasheet.md, <cell>_symbol.png, <cell>_curves.png, <cell>_va_table.png (+ layout PNG if needed)

Figures come from build/results/<cell>_schematic.json and <cell>_extracted.json (characterise.load) held against
spec/specification.toml with spec_check.evaluate; a missing result set is reported, not invented.
"""
from __future__ import annotations

import argparse
import json
import os
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from afar import pdk, spec  # noqa: E402
from afar.benches import characterise, measure  # noqa: E402
from afar.benches.rectifier_tran import FREQ, LOAD_OHMS  # noqa: E402
from afar.benches.runner import BUILD  # noqa: E402
from afar.cells.cross_coupled import CrossCoupledRectifier  # noqa: E402
from afar.reports.plots import vout_pce_vs_pin  # noqa: E402
from afar.signoff import spec_check  # noqa: E402
from afar.views import clamp_va, veriloga, xschem_symbol  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
VIEWS, REPORTS, CASES = ROOT / "views", ROOT / "reports", ROOT / "tests" / "cases"
PIN_TEXT = {"RFP": "RF input, positive side (AC coupled through the stage MiM capacitors)",
            "RFN": "RF input, negative side",
            "VOUT": "rectified DC output (storage capacitor to VSS inside)",
            "VSS": "ground; body of stage-1 NMOS",
            "ISO": "n-well isolation ring of the deep n-wells; tie to VOUT"}
LIMITER_PIN_TEXT = {"VOUT": "clamped node: connect to the rectifier's VOUT (shunt nfet drain, ladder top, "
                            "comparator tail)",
                    "VSS": "ground (shunt source, pnp base and collector, mirror, p-substrate)",
                    "TRIM0": "trim bit 0 (LSB), static CMOS level: 1.8 V = 1 (group in the ladder), 0 V = 0",
                    "TRIM1": "trim bit 1, static CMOS level",
                    "TRIM2": "trim bit 2 (MSB), static CMOS level"}
LAYOUT_PNG = {"shunt_limiter_pair": "limiter_pair_layout.png"}
# the limiter that signs off with the rectifier: its rectifier + limiter result set holds the system row
SIGNOFF_LIMITER = "shunt_limiter_pair"
VIEW_SETS = (("schematic", "{name}_schematic"), ("extracted", "{name}_extracted"))


def blocks():
    from afar.cells.limiter_pair import PairClampLimiter
    return [CrossCoupledRectifier(), PairClampLimiter()]


def results_prefix(limiter_name: str) -> str:
    """Result sets and report figures of a limiter: shunt_limiter_pair -> limiter_pair_*."""
    return limiter_name.removeprefix("shunt_")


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
    signed = REPORTS / LAYOUT_PNG.get(cell.name, f"{cell.name}_layout.png")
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




# ---------------------------------------------------------------------------------------------- common parts

def _points(name: str) -> list[dict] | None:
    """A saved result set (build/results/<name>.json) without its failed points; None if missing."""
    try:
        return [p for p in characterise.load(name) if "error" not in p]
    except FileNotFoundError:
        return None


def _pins_table(cell, block, text: dict) -> list[str]:
    bb = block.bbox
    dirs = xschem_symbol.pin_directions(cell)
    md = ["| pin | direction | LEF layer | LEF location (um, lower-left origin) | function |", "|---|---|---|---|---|"]
    for p in cell.PINS:
        metal, b = block.pins[p]
        md.append(f"| {p} | {dirs[p]} | {metal} | ({b.x0 - bb.x0:.2f}, {b.y0 - bb.y0:.2f}) – "
                  f"({b.x1 - bb.x0:.2f}, {b.y1 - bb.y0:.2f}) | {text.get(p, '')} |")
    return md


def _head(cell, title: str, block, out: Path, pin_text: dict) -> list[str]:
    bb = block.bbox
    sym = symbol_png(cell, out / f"{cell.name}_symbol.png")
    lay = layout_picture(cell, out)
    md = [f"# {cell.name} — {title}", "",
          "Generated by `python -m afar.views.datasheet` (or `python -m afar.views.all`) from the cell object, "
          "spec/specification.toml and the saved run results; do not edit. Every figure names its conditions; "
          "a figure that was not measured is shown as — and its row stays OPEN.", "", "## Pins", ""]
    md += _pins_table(cell, block, pin_text)
    md += ["", f"![symbol]({_rel(sym, out)})", "", "## Layout", "",
           f"Bounding box {bb.w:.3f} x {bb.h:.3f} um = {block.area_um2 / 1e6:.5f} mm2 (drawn GDS of the cell "
           "object, the one that is signed off).", ""]
    md += [f"![layout]({_rel(lay, out)})" if lay else "_No layout picture (KLayout did not render)._", ""]
    return md


def _rel(path: Path, out: Path) -> str:
    return os.path.relpath(path.resolve(), out.resolve())


def _fmt(v) -> str:
    return "—" if v is None else f"{v:.4g}"


def _worst(row: spec.SpecRow, values: dict[str, float]) -> tuple[str | None, float | None]:
    if not values:
        return None, None
    c = min(values, key=lambda k: row.margin(values[k]))
    return c, values[c]


def spec_table(rows: list[spec.SpecRow], per_view: dict[str, dict[str, dict[str, float]]],
               notes: dict[str, str] | None = None, views=("schematic", "extracted"),
               required: list[str] | None = None, required_for: dict[str, list[str]] | None = None,
               views_for: dict[str, tuple[str, ...]] | None = None) -> str:
    """One line per row: brief figure, our limit, tt and worst corner per view, worst margin over both views and a
    verdict. per_view: view -> row name -> {corner: value}. A row is PASS only when every required corner of
    every required view (views_for[row] or all views) is measured and passes; any failing value makes it FAIL;
    otherwise OPEN."""
    notes = notes or {}
    head = ("| parameter | conditions | unit | brief | our limit | "
            + " | ".join(f"tt {v} | worst {v} (corner)" for v in views) + " | worst margin | verdict |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for row in rows:
        cells, margins, status = [], [], "PASS"
        for v in views:
            vals = per_view.get(v, {}).get(row.name, {})
            tt = vals.get("tt_27C", vals.get("layout"))
            wc, wv = _worst(row, vals)
            cells += [_fmt(tt), "—" if wc is None else f"{wv:.4g} ({wc})"]
            margins += [row.margin(x) for x in vals.values()]
            need = ["layout"] if row.name == "area" else (required_for or {}).get(row.name, required or [])
            if any(not row.passes(x) for x in vals.values()):
                status = "FAIL"
            elif status != "FAIL" and v in (views_for or {}).get(row.name, views) and any(c not in vals for c in need):
                status = "OPEN"
        if not margins and status == "PASS":
            status = "OPEN"
        wm = min(margins) if margins else None
        note = notes.get(row.name, "")
        lines.append(f"| {row.parameter} | {row.conditions} | {row.unit} | {row.brief} | {row.limit_text} | "
                     + " | ".join(cells) + f" | {'—' if wm is None else f'{wm:+.3g}'} | **{status}**"
                     + (f" ({note})" if note else "") + " |")
    return "\n".join(lines)


def _views_table(cell, extra: list[tuple[str, str]] = ()) -> list[str]:
    return ["## Views", "", "| view | file |", "|---|---|",
            f"| xschem symbol | {cell.name}.sym (+ {cell.name}_tb.sch, netlists with the kit's xschemrc) |",
            f"| SPICE subcircuit | {cell.name}.spice |", f"| LEF abstract | {cell.name}.lef |",
            *[f"| {a} | {b} |" for a, b in extra], ""]


# ---------------------------------------------------------------------------------------------- rectifier

def load_sets(cell) -> dict[str, list[dict]]:
    sets = {}
    for view, pattern in VIEW_SETS:
        pts = _points(pattern.format(name=cell.name))
        if pts is not None:
            sets[view] = pts
    return sets


def zin_q_png(sets: dict[str, list[dict]], path: Path, title: str) -> Path:
    fig, axes = plt.subplots(1, 3, figsize=(13, 3.9))
    for view, pts in sets.items():
        style = "--" if view == "extracted" else "-"
        for corner in sorted({p["corner"] for p in pts}):
            pp = sorted((p for p in pts if p["corner"] == corner), key=lambda p: p["pin_dbm"])
            x = [p["pin_dbm"] for p in pp]
            lab = f"{corner} {view}"
            line, = axes[0].plot(x, [p["r_par"] / 1e3 for p in pp], style, marker="o", ms=3, label=lab)
            axes[1].plot(x, [p["c_par"] * 1e15 for p in pp], style, marker="o", ms=3, color=line.get_color())
            axes[2].plot(x, [p["q_lmatch"] for p in pp], style, marker="o", ms=3, color=line.get_color())
    axes[0].set(xlabel="Pin (dBm)", ylabel="Rp (kOhm)", title="differential input, parallel R")
    axes[1].set(xlabel="Pin (dBm)", ylabel="Cp (fF)", title="differential input, parallel C")
    axes[2].set(xlabel="Pin (dBm)", ylabel="Q", title=f"L-match Q = sqrt(Req/{measure.ANTENNA_OHMS:g} - 1)")
    axes[2].axhline(measure.Q_REALISABLE, color="k", lw=0.6, ls=":")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def _coverage(cell, sets: dict[str, list[dict]]) -> list[str]:
    md = ["| view | result set | corner | Pin targets (dBm) | Pin reached (dBm, range) |", "|---|---|---|---|---|"]
    for view, pattern in VIEW_SETS:
        pattern = pattern.format(name=cell.name)
        pts = sets.get(view)
        if pts is None:
            md.append(f"| {view} | build/results/{pattern}.json | — | not found | — |")
            continue
        for corner in sorted({p["corner"] for p in pts}):
            pp = [p for p in pts if p["corner"] == corner]
            md.append(f"| {view} | {pattern}.json | {corner} | "
                      + ", ".join(f"{t:g}" for t in sorted({p['pin_dbm_target'] for p in pp}))
                      + f" | {min(p['pin_dbm'] for p in pp):.2f} .. {max(p['pin_dbm'] for p in pp):.2f} |")
    return md


def va_case(cell) -> dict | None:
    for view in ("extracted", "schematic"):
        path = CASES / f"{cell.name}_va_{view}.json"
        if path.is_file():
            return json.loads(path.read_text())
    return None


def va_check_rows(case: dict) -> list[tuple[dict, float, float]]:
    """(held-out point, model Vout at its reached Pin and Iload, relative error) for every held-out point."""
    table = veriloga.case_table(case)
    out = []
    for p in case["points"]:
        if p["role"] == "held_out":
            m = veriloga.interpolate(table, p["pin_dbm"], p["load_amps"])
            out.append((p, m, m / p["vout"] - 1))
    return out


def va_table_png(case: dict, path: Path) -> Path:
    grid = [p for p in case["points"] if p["role"] == "grid"]
    table = veriloga.case_table(case)
    fig, ax = plt.subplots(figsize=(5.8, 4.0))
    i_fine = [case["grid_iload_a"][-1] * k / 40 for k in range(41)]
    for p in case["grid_pin_dbm"]:
        line, = ax.plot([1e6 * i for i in i_fine], [veriloga.interpolate(table, p, i) for i in i_fine], "-",
                        label=f"{p:g} dBm (model)")
        pts = [q for q in grid if abs(q["pin_dbm_target"] - p) < 1e-6]
        ax.plot([1e6 * q["load_amps"] for q in pts], [q["vout"] for q in pts], "o", color=line.get_color())
    held = [q for q in case["points"] if q["role"] == "held_out"]
    ax.plot([1e6 * q["load_amps"] for q in held], [q["vout"] for q in held], "kx", ms=8, label="held-out (bench)")
    ax.plot([1e6 * q["load_amps"] for q in held],
            [veriloga.interpolate(table, q["pin_dbm"], q["load_amps"]) for q in held], "k+", ms=8,
            label="model at held-out")
    for q in held:
        ax.annotate(f"{q['pin_dbm_target']:g} dBm", (1e6 * q["load_amps"], q["vout"]), fontsize=7,
                    xytext=(4, 4), textcoords="offset points")
    ax.set(xlabel=f"extra load current Iload (uA), on top of {case['load_ohms'] / 1e3:g} kOhm",
           ylabel="Vout (V)", title=f"{case['cell']} Vout(Pin, Iload), {case['view']}, {case['corner']}")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def _system_points(limiter_name: str = SIGNOFF_LIMITER) -> list[dict]:
    return _points(f"{results_prefix(limiter_name)}_system") or []


def system_row(points: list[dict], corners: list[str]) -> tuple[dict[str, float], str]:
    """The spec's system row vout_max_0dbm (rectifier + limiter): a corner counts only when it has a settled point
    at the top of the row's Pin range (a maximum over its lower end alone is not the row's figure)."""
    by = spec_check.group_by_corner(points)
    row = spec.row("vout_max_0dbm")
    pin_hi = row.worst_pin_dbm
    vals = {c: v for c in corners if c in by and (v := spec_check.measure_row(row, by[c])) is not None}
    if not points:
        return vals, "no rectifier + limiter result set (build/results/<limiter>_system.json)"
    reached = {c: max(p["pin_dbm_target"] for p in pp) for c, pp in by.items()}
    missing = [c for c in corners if c not in vals]
    note = ""
    if missing:
        hi = max((p for p in points if p["corner"] in missing), key=lambda p: p["vout"], default=None)
        note = (f"rectifier + limiter: no settled {pin_hi:g} dBm point at {', '.join(missing)}"
                + (f"; highest Pin settled there: " + ", ".join(f"{c} {reached[c]:g} dBm" for c in missing if c in reached)
                   + f"; max Vout seen {hi['vout']:.3f} V ({hi['corner']}, {hi['pin_dbm_target']:g} dBm, "
                   f"view {hi['view']})" if hi else ""))
    return vals, note


def system_label(points: list[dict]) -> str:
    """The views of a rectifier + limiter result set (afar.limiter.system: the rectifier's schematic with the
    limiter view recorded in each point)."""
    views = sorted({p.get("view", "?") for p in points})
    if not views:
        return "rectifier + limiter"
    return "/".join(v if v.startswith("rectifier-") else "rectifier schematic + " + v for v in views)


def rectifier_datasheet(cell, out: Path) -> Path:
    block = cell.gds()
    area_mm2 = block.area_um2 / 1e6
    corners = spec.corner_names("spec")
    sets = load_sets(cell)
    rows = spec.rectifier_rows()
    per_view, notes = {}, {}
    for v, pts in sets.items():
        res = spec_check.evaluate(rows, {"rectifier": pts}, area_mm2, corners)
        per_view[v] = {r.row.name: r.values for r in res if r.row.applies_to == "rectifier"}
    area = {"layout": area_mm2}
    for v in ("schematic", "extracted"):
        per_view.setdefault(v, {})["area"] = area if v == "extracted" else {}
    sysp = _system_points()
    sys_vals, sys_note = system_row(sysp, corners)
    if sys_vals:
        wc, wv = _worst(next(r for r in rows if r.name == "vout_max_0dbm"), sys_vals)
        sys_note = (f"{system_label(sysp)}: tt {_fmt(sys_vals.get('tt_27C'))}, worst {wv:.4g} ({wc}) V"
                    + (f"; {sys_note}" if sys_note else ""))
    notes["vout_max_0dbm"] = (sys_note + "; " if sys_note else "") + f"system row: see {SIGNOFF_LIMITER}_datasheet.md"
    lo, hi = spec.row("ripple").pin_range_dbm
    notes["ripple"] = f"worst over the Pin targets measured (table below), not the full {lo:g}..{hi:g} dBm sweep"
    ex = spec.extraction(cell)
    s = cell.stage
    md = _head(cell, f"{cell.stages}-stage cross-coupled differential RF rectifier", block, out, PIN_TEXT)
    md += ["## Description", "",
           f"{cell.stages} cascaded cross-coupled stages (dynamic-compensated differential rectifier). Per stage: "
           f"2 x {s.nmos.limits.name} W={s.nmos.w:g} um L={s.nmos.l:g} um nf={s.nmos.fingers}, "
           f"2 x {s.pmos.limits.name} W={s.pmos.w:g} um L={s.pmos.l:g} um nf={s.pmos.fingers}, "
           f"2 MiM coupling capacitors {s.coupling.w:g} x {s.coupling.l:g} um. "
           f"Storage capacitor on VOUT: {cell.storage.count} x {cell.storage.w:g} x {cell.storage.l:g} um MiM "
           f"({cell.storage.farads * 1e12:.2f} pF).", "",
           "## Conditions (every figure below)", "",
           f"- Drive: {FREQ / 1e6:g} MHz differential sine from two ideal antiphase sources; Pin is the power they "
           "deliver (time average of v*i), equal to the available power under an ideal conjugate match. The drive "
           f"amplitude is searched until Pin is within {spec.bench().power_tolerance_db:g} dB of its target.",
           f"- Load: {LOAD_OHMS / 1e3:g} kOhm from VOUT to VSS; ISO tied to VOUT; no limiter unless stated.",
           "- Settled points: storage nodes pre-charged and iterated to their own steady state; measured over the "
           "last 10 carrier cycles: Vout = mean, ripple = peak-to-peak, PCE = Vout^2/RL / Pin, input impedance from "
           f"the fundamental (parallel Rp, Cp), Q = sqrt(Req/{measure.ANTENNA_OHMS:g} - 1), Req = V0^2/(2 Pin).",
           f"- Corners: {', '.join(corners)} (spec/specification.toml); tt = tt_27C; worst = the corner of least margin.",
           "- Views: schematic = cell.spice() with explicit junction areas; extracted = Magic R+C extraction of the "
           f"signed-off layout, the resistor meshes of the DC nets {', '.join(ex.reduced_nets)} reduced onto their "
           "pins and device terminals, every resistance between them exact (spec [views.extracted], "
           "afar.benches.views.reduced_extraction; its difference from the full netlist is measured at the sign-off's "
           "row points).", "",
           "## Specification", ""]
    missing = [v for v, _ in VIEW_SETS if v not in sets]
    if missing:
        md += [f"_Result set(s) not found: {', '.join(missing)} — those columns are empty and the rows OPEN._", ""]
    md += [spec_table(rows, per_view, notes, required=corners,
                      views_for={"area": ("extracted",)}), ""]
    info = {v: {p["corner"]: p["vout"] for p in pts if abs(p["pin_dbm_target"]) < spec_check.PIN_TOL_DB}
            for v, pts in sets.items()}
    if any(info.values()):
        md += ["For information (no limit): rectifier alone, Vout at 0 dBm — "
               + "; ".join(f"{v}: " + ", ".join(f"{c} {x:.3f} V" for c, x in sorted(vals.items()))
                           for v, vals in info.items() if vals) + ".", ""]
    md += ["Points behind the figures:", ""] + _coverage(cell, sets) + [""]
    md += ["## Curves", ""]
    if sets:
        series = {f"{p['corner']} {v}": [] for v, pts in sets.items() for p in pts}
        for v, pts in sets.items():
            for p in pts:
                series[f"{p['corner']} {v}"].append(p)
        curves = vout_pce_vs_pin(series, out / f"{cell.name}_curves.png",
                                 f"{cell.name}: Vout and PCE versus Pin (RL {LOAD_OHMS / 1e3:g} kOhm; "
                                 "solid schematic, dashed extracted)")
        zq = zin_q_png(sets, out / f"{cell.name}_zin_q.png",
                       f"{cell.name}: input impedance and L-match Q versus Pin (solid schematic, dashed extracted)")
        md += [f"![curves]({_rel(curves, out)})", "", f"![input impedance and Q]({_rel(zq, out)})", ""]
    else:
        md += ["_No Vout/PCE sweep saved._", ""]
    case = va_case(cell)
    md += ["## Behavioural model (Verilog-A)", ""]
    if case:
        png = va_table_png(case, out / f"{cell.name}_va_table.png")
        md += [f"`{cell.name}_va.va` (module `{cell.name}_va`, ports `vout vss`): DC Vout(Pin, Iload) by bilinear "
               f"interpolation (in sqrt(P) and Iload) of a {len(case['grid_pin_dbm'])} x {len(case['grid_iload_a'])} "
               f"table characterised on the **{case['view']}** view at {case['corner']} (Pin "
               f"{', '.join(f'{x:g}' for x in case['grid_pin_dbm'])} dBm x Iload "
               f"{', '.join(f'{1e6 * x:g}' for x in case['grid_iload_a'])} uA).",
               "- **How Pin enters:** as the instance parameter `pin_dbm` = available power in dBm (what an ideal "
               "conjugate-matched source would deliver); clamped to the table's Pin range.",
               f"- Iload = the current the external circuit draws out of `vout`, on top of the {case['load_ohms'] / 1e3:g} "
               "kOhm reference load, which is inside the model; beyond the table Iload is extrapolated linearly.",
               "- DC only (no ripple, settling or input impedance); one corner. Compile with `openvaf`, load with "
               "`pre_osdi <file>.osdi` inside `.control`; instance `N1 vout 0 m1` with `.model m1 "
               f"{cell.name}_va pin_dbm={spec.row('vout_m15dbm').pin_dbm:g}`.",
               f"- The shunt limiter's clamp is a separate model, `{SIGNOFF_LIMITER}_va.va` (see its datasheet): "
               "put both "
               "on the same vout node; the clamp current then is this model's Iload (beyond this table's Iload range "
               "the result is an extrapolation).", "",
               f"![model table]({_rel(png, out)})", "",
               "Held-out points (not in the table; the model evaluated at the Pin each bench point reached; "
               "tests/test_views.py runs the compiled model in ngspice on the same points and holds it within "
               f"{100 * spec.models().veriloga_vout_error:g} %, spec [models]):", "",
               "| Pin target (dBm) | Pin reached (dBm) | Iload (uA) | Vout bench (V) | Vout model (V) | error |",
               "|---|---|---|---|---|---|"]
        for p, m, e in sorted(va_check_rows(case), key=lambda r: (r[0]["pin_dbm_target"], r[0]["load_amps"])):
            md.append(f"| {p['pin_dbm_target']:g} | {p['pin_dbm']:.3f} | {1e6 * p['load_amps']:g} | {p['vout']:.4f} | "
                      f"{m:.4f} | {100 * e:+.2f} % |")
        md.append("")
    else:
        md += ["_No characterised table (tests/cases/" + cell.name + "_va_*.json)._", ""]
    md += _views_table(cell, [("Verilog-A", f"{cell.name}_va.va")])
    path = out / f"{cell.name}_datasheet.md"
    path.write_text("\n".join(md))
    return path


# ---------------------------------------------------------------------------------------------- limiter

def _limiter_targets(cell) -> list[spec.SpecRow]:
    """The limiter's own rows of the spec: the current at the low-power voltage and the clamp voltage as trimmed."""
    return [spec.row("i_1v1"), spec.row("clamp_trimmed")]


def clamp_iv_png(case: dict, path: Path) -> Path:
    import numpy as np
    fig, ax = plt.subplots(figsize=(6, 4))
    v = np.array(case["v"])
    table, _ = clamp_va.split(case)
    for c in sorted(int(k) for k in case["i"]):
        line, = ax.semilogy(v, np.maximum(case["i"][str(c)], 1e-12), "-", lw=1, label=f"code {c}")
        ax.semilogy(table["v"], np.exp(table["ln_i"][c]), ".", ms=3, color=line.get_color())
    from afar.limiter import dc
    ax.axhline(dc.I_CLAMP, color="k", ls=":", lw=0.7)
    ax.axhline(1e-9 * spec.row("i_1v1").max, color="r", ls="--", lw=0.7)     # the row's unit is nA
    ax.set(xlabel="VOUT (V)", ylabel="current sunk (A)",
           title=f"{case['cell']} clamp I-V, {case['view']}, {case['corner']} (dots: model table)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def limiter_description(cell) -> str:
    from afar.limiter import dc
    return (f"Shunt clamp between VOUT and VSS: a res_xhigh_po_0p69 ladder ({cell.ladder_units(0)} units of L = "
            f"{cell.seg.l:g} um at code 0) from VOUT through three trim groups to taps N, A, A2 and the emitter E "
            f"of a pnp_05v5 (base and collector on VSS), with RG ({cell.rg_units} units) from N to VSS: the ladder "
            "multiplies VEB by 1 + R1a/RG. A pfet_01v8_lvt pair "
            f"({cell.pair_ratio} x {cell.pair.w:g}/{cell.pair.l:g} at A against 1 x at A2) with an nfet_01v8_lvt "
            f"mirror ({cell.mirror.w:g}/{cell.mirror.l:g}) and a pfet_01v8 tail ({cell.tail.w:g}/{cell.tail.l:g}, "
            "gate at E) forces V(A) - V(A2) to the pair's PTAT delta-VGS and drives the gate of the shunt "
            f"nfet_01v8_lvt ({cell.shunt.fingers} x {cell.shunt.w:g}/{cell.shunt.l:g}): a VEB x alpha + PTAT "
            f"threshold, flat near {dc.V_TARGET:g} V over temperature.")


def _codes_text(points: list[dict]) -> str:
    codes = sorted({(p["corner"], p.get("extra", {}).get("code")) for p in points})
    return ", ".join(f"{c} {k}" for c, k in codes) or "none"


def limiter_datasheet(cell, out: Path) -> Path:
    from afar.cells.limiter import CODES
    from afar.limiter import calibrate, dc
    pre = results_prefix(cell.name)
    block = cell.gds()
    corners = spec.corner_names("spec")
    summary = None
    p = characterise.RESULTS / f"{cell.name}_dc_corners.json"
    if p.is_file():
        summary = json.loads(p.read_text())
    mc = None
    p = characterise.RESULTS / f"{pre}_mc.json"
    if p.is_file():
        mc = json.loads(p.read_text())
    sysp = _system_points(cell.name)
    code_nom = mc["nominal_code"] if mc else calibrate.nominal_code(cell)
    targets = _limiter_targets(cell)
    per_view: dict[str, dict[str, dict[str, float]]] = {}
    if summary:
        for v, by_corner in summary["views"].items():
            per_view[v] = {
                "v_clamp_nominal": {c: k[str(code_nom)]["v_clamp"] for c, k in by_corner.items()},
                "i_1v1": {c: 1e9 * max(x["i_invisible"] for x in k.values()) for c, k in by_corner.items()}}
    clamp_row = spec.row("clamp_trimmed")
    if mc:       # the Monte Carlo's worst trimmed die (least margin to the window)
        per_view.setdefault("schematic", {})["clamp_trimmed"] = {
            pdk.TT.name: clamp_row.worst(r["v_trimmed"] for r in mc["rows"])}
    rows = [r for r in spec.load() if r.applies_to == "rectifier+limiter"]
    sys_vals, sys_note = system_row(sysp, corners)
    sys_view = system_label(sysp)
    per_sys = {sys_view: {"vout_max_0dbm": sys_vals}}
    m15 = {r.name: {} for r in spec.load() if r.name in ("vout_m15dbm", "pce_m15dbm")}
    for q in sysp:
        if abs(q["pin_dbm_target"] - spec.row("vout_m15dbm").pin_dbm) < spec_check.PIN_TOL_DB:
            m15["vout_m15dbm"][q["corner"]] = q["vout"]
            m15["pce_m15dbm"][q["corner"]] = 100 * q["pce"]
    per_sys[sys_view].update(m15)
    sys_rows = rows + [r for r in spec.load() if r.name in m15]
    md = _head(cell, "trimmable shunt limiter (clamp) for the rectifier output", block, out,
               LIMITER_PIN_TEXT)
    md += ["## Description", "", limiter_description(cell) + " Trim code c = 4 TRIM2 + 2 TRIM1 + TRIM0; a higher "
           f"code raises the clamp voltage monotonically. Design notes and the full characterisation: reports/{pre}.md.",
           "",
           "## Conditions (every figure below)", "",
           f"- DC clamp: VOUT swept {dc.V_START:.1f}..{dc.V_STOP:.1f} V in {1e3 * dc.V_STEP:g} mV steps by an ideal source, "
           f"TRIM pins at 0 / {dc.TRIM_HIGH:g} V, current "
           "sunk read from the source (afar.limiter.dc); clamp voltage = VOUT where the sunk current reaches "
           f"the stated current.",
           f"- Corners: {', '.join(corners)}; views: schematic = cell.spice(merged=True); extracted = Magic +C "
           "extraction of the signed-off layout, series resistor chains merged (DC: capacitance plays no part).",
           "- Monte Carlo (trim spread): " + (f"{mc['n']} dies, seeds {mc['seeds'][0]}..{mc['seeds'][-1]}; "
                                             f"{mc['switches']}; schematic view, {mc['temp_c']:g} C." if mc else f"no result set (build/results/{pre}_mc.json)."),
           f"- System rows: rectifier cc_rect_n2 + limiter on the rectifier bench ({FREQ / 1e6:g} MHz "
           f"differential, RL {LOAD_OHMS / 1e3:g} kOhm, settled points), each corner's die at the code the tester "
           f"routine picks at 27 C (codes: {_codes_text(sysp)}); views as recorded in "
           f"build/results/{pre}_system.json" + (f" ('{sysp[0]['view']}')." if sysp else " (not found)."), "",
           "## Specification", "",
           "Rows of spec/specification.toml that apply to the block (system rows, rectifier + limiter):", "",
           spec_table(sys_rows, per_sys, {"vout_max_0dbm": sys_note}, views=(sys_view,), required=corners), "",
           "The block's own rows of spec/specification.toml (limiter, issue 6):", "",
           spec_table(targets, per_view, {"clamp_trimmed": f"worst of the Monte Carlo dies as trimmed at "
                                                           f"{pdk.TT.name}, schematic view only"},
                      required=corners, required_for={"clamp_trimmed": [pdk.TT.name]},
                      views_for={"clamp_trimmed": ("schematic",)}), ""]
    if summary:
        md += [f"Clamp voltage (V) at {summary['i_clamp'] * 1e6:g} uA per trim code and corner:", "",
               "| view | corner | " + " | ".join(f"code {c}" for c in CODES) + " |",
               "|---|---|" + "---|" * len(CODES)]
        for v, by_corner in summary["views"].items():
            for c in corners:
                if c in by_corner:
                    md.append(f"| {v} | {c} | " + " | ".join(f"{by_corner[c][str(k)]['v_clamp']:.4f}" for k in CODES) + " |")
        md.append("")
    if mc:
        u, t = mc["untrimmed"], mc["trimmed"]
        md += [f"Monte Carlo ({mc['n']} dies, tt 27 C, schematic, at {mc['i_clamp'] * 1e6:g} uA): untrimmed code "
               f"{u['code']}: mean {u['mean']:.4f} V, sigma {1e3 * u['std']:.1f} mV, range {u['min']:.4f} .. "
               f"{u['max']:.4f} V; trimmed: mean {t['mean']:.4f} V, sigma {1e3 * t['std']:.1f} mV, range "
               f"{t['min']:.4f} .. {t['max']:.4f} V; every die monotonic in code: {mc['all_monotonic']}.", ""]
    case = clamp_va.load_case(cell.name)
    md += ["## Curves", ""]
    if case:
        png = clamp_iv_png(case, out / f"{cell.name}_clamp_iv.png")
        md += [f"![clamp I-V]({_rel(png, out)})", ""]
    if (REPORTS / f"{pre}_system.png").is_file():
        md += [f"Rectifier + limiter, Vout and PCE versus Pin (from reports/{pre}.md):", "",
               f"![system]({_rel(REPORTS / f'{pre}_system.png', out)})", ""]
    md += ["## Behavioural model (Verilog-A)", ""]
    if case:
        table, held = clamp_va.split(case)
        errs = [(abs(clamp_va.current(table, c, v) / i - 1), c, v, i) for c, v, i in held if i > 1e-9]
        worst = max(errs)
        md += [f"`{cell.name}_va.va` (module `{cell.name}_va`, ports `vout vss`, instance parameter `code` = trim "
               f"code 0..7): DC current sunk, I(Vout), from a table of the **{case['view']}** view at "
               f"{case['corner']}: every {clamp_va.TABLE_EVERY}nd point of the {1e3 * (case['v'][1] - case['v'][0]):.0f} mV "
               "sweep, ln I interpolated "
               "linearly in V. The TRIM pins are not model ports (static code).",
               f"- Held-out sweep points (the ones in between, I > 1 nA, {len(errs)} points over 8 codes): worst current "
               f"error {100 * worst[0]:.1f} % (code {worst[1]}, {worst[2]:.2f} V, {worst[3]:.3g} A), in the model's "
               "Python twin; tests/test_views.py checks the compiled model in ngspice (current at held-out voltages "
               f"within {100 * spec.models().clamp_va_current_error:g} %, clamp voltage at forced currents within "
               f"{1e3 * spec.models().clamp_va_voltage_error_v:g} mV; spec [models]).", ""]
    else:
        md += ["_No characterised clamp table (python -m afar.views.clamp_va)._", ""]
    md += _views_table(cell, [("Verilog-A", f"{cell.name}_va.va")])
    path = out / f"{cell.name}_datasheet.md"
    path.write_text("\n".join(md))
    return path


def datasheet(cell, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    if isinstance(cell, CrossCoupledRectifier):
        return rectifier_datasheet(cell, out)
    return limiter_datasheet(cell, out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=VIEWS)
    args = ap.parse_args(argv)
    for cell in blocks():
        print(datasheet(cell, args.out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
