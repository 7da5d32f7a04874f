"""Issue 5 comparison: cross-coupled (dynamic compensation) vs diode-connected Dickson vs static compensation.

python -m afar.reports.comparison [--pins -25,-15,0] [--cycles 300] [--skip-signoff]
  -> reports/comparison.md + reports/comparison_*.png; raw results in build/results/comparison_*.json.

Per topology: layout, sign-off (Magic + KLayout DRC, netgen LVS), R+C extraction; worst corner chosen from a
schematic screen at -15 dBm over the spec corners (lowest Vout, hence lowest PCE, since RL is fixed);
then Pin sweeps of the extracted R+C view at tt_27C and at that worst corner. Never changes a limit.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from afar import pdk, spec
from afar.benches import measure
from afar.benches.characterise import RESULTS, first_guess
from afar.benches.rectifier_tran import FREQ, LOAD_OHMS, BenchSettings, simulate_point
from afar.benches.runner import BUILD, SimulationError, run_parallel
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.dickson import DicksonRectifier
from afar.cells.static_vth import StaticVthRectifier

REPORTS = Path(__file__).resolve().parents[3] / "reports"
WORK = BUILD / "comparison"
REPORT_PINS = (-25.0, -20.0, -17.0, -16.0, -15.0, -12.0, -8.0, -4.0, 0.0)
SWEEP_ORDER = (-20.0, -10.0, -25.0, -5.0, 0.0, -17.0, -12.0, -8.0, -4.0)
SCREEN_PIN = spec.row("vout_m15dbm").pin_dbm       # the -15 dBm rows' Pin
# the rectifier-alone rows compared (the system row needs the limiter), and the Pin of each point row
ROWS = [r.name for r in spec.rectifier_rows() if r.applies_to != "rectifier+limiter"]
ROW_PIN = {r.name: r.pin_dbm for r in spec.rectifier_rows() if r.pin_dbm is not None}
TOP_PIN = spec.row("vout_max_0dbm").pin_range_dbm[1]    # where Vout is reported for information (the system row's end)
VIEW_TEXT = {"extracted": "extracted R+C (DC nets reduced onto their terminals)", "extracted-C": "extracted C-only"}
_view = ["extracted"]       # the view of this run (set by main)


def q_flagged(rows) -> list[float]:
    """Pin values (dBm) whose L-match Q exceeds the realisable limit (measure.Q_REALISABLE, the spec row)."""
    return [r["pin_dbm_target"] for r in rows if r.get("q_lmatch") is not None and r["q_lmatch"] > measure.Q_REALISABLE]


# ---------------------------------------------------------------- extracted views
class ExtractedView:
    """The cell as the bench sees it, with pre-charge names mapped onto the flat extracted netlist."""

    def __init__(self, cell, rename=None):
        self.cell, self._rename = cell, rename or (lambda k: k)
        self.name, self.storage, self.PINS = cell.name, cell.storage, cell.PINS

    def precharge(self, vout, instance="xdut"):
        return {self._rename(k): v for k, v in self.cell.precharge(vout, instance).items()}

    def spice(self):
        return self.cell.spice()


def _cc_rename(key: str) -> str:
    """xdut.xs1.x -> xdut.x1 (the cross-coupled layout labels its stage nets X1, Y1, X2, Y2)."""
    m = re.fullmatch(r"(\w+)\.xs(\d+)\.([xy])", key)
    return f"{m.group(1)}.{m.group(3)}{m.group(2)}" if m else key


def reorder_ports(netlist: str, name: str, pins) -> str:
    """Rewrite the extracted .subckt header with the ports in the bench's order (RFP RFN VOUT VSS ISO)."""
    lines = netlist.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == name:
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                tok += lines[j][1:].split()
                j += 1
            if set(tok[2:]) != set(pins):
                raise ValueError(f"extracted {name}: ports {tok[2:]} are not the cell's pins {list(pins)}")
            lines[i:j] = [f".subckt {name} {' '.join(pins)}"]
            return "\n".join(lines) + "\n"
    raise ValueError(f"extracted netlist has no .subckt {name}")


def reduced_nets(cell) -> tuple[str, ...]:
    """The DC nets of a cell whose resistor meshes the extracted view reduces onto their terminals (every
    resistance between terminals kept): the spec's (output, ground, well) plus each bridge cell's hold nets. Every
    net that swings at the carrier keeps every resistor: RFP/RFN, the X/Y nodes of the bridge cells and the
    Dickson's pumped nodes (a MiM to an RF pin, not a bypass)."""
    return spec.extraction(cell).reduced_nets


@dataclass
class Topology:
    label: str
    cell: object
    view: ExtractedView
    area_um2: float = float("nan")
    signoff_text: str = ""
    netlist: str | None = None
    worst: pdk.Corner | None = None
    reduction: dict | None = None
    full_netlist: str | None = None      # the R+C netlist before the reduction (the reduction check's reference)


def topologies() -> list[Topology]:
    cc, dk, sv = CrossCoupledRectifier(), DicksonRectifier(), StaticVthRectifier()
    return [Topology("cross-coupled (dynamic Vth comp.)", cc, ExtractedView(cc, _cc_rename)),
            Topology("Dickson (diode-connected lvt)", dk, ExtractedView(dk)),
            Topology("static Vth-compensated", sv, ExtractedView(sv))]


def layout_and_extract(t: Topology, skip_signoff: bool = False, pex: str = "rc") -> None:
    from afar.signoff.check import layout_key, signoff, write_gds
    from afar.signoff.extract import extract
    block = t.cell.gds()            # the cross-coupled cell draws itself via afar.layout.rectifier
    t.area_um2 = block.area_um2
    work = WORK / t.cell.name
    if not skip_signoff:
        res = signoff(block.cell, t.cell.spice(), work, ties=t.cell.WELL_TIES)
        t.signoff_text = str(res)
    # Magic's R+C extraction is not reproducible text (node suffixes and the order of resistors change from run
    # to run), so every re-extraction would miss the content-keyed run cache. The simulated netlist is therefore
    # frozen per layout: keyed by the GDS (written with a fixed timestamp) and the reduction settings, it is
    # re-extracted only when the layout or the settings change.
    from afar.benches.views import reduce_dc_nets
    ex_set = spec.extraction(t.cell)
    key = layout_key(block.cell, pex, "kron", ex_set.reduced_nets)
    frozen = work / f"netlist_{pex}.json"
    if frozen.is_file():
        saved = json.loads(frozen.read_text())
        if saved.get("key") == key:
            t.netlist, t.reduction, t.full_netlist = saved["netlist"], saved["reduction"], saved.get("full_netlist")
            return
    ex = extract(write_gds(block.cell, work / "pex" / f"{t.cell.name}.gds"), t.cell.name, work / "pex", rc=True)
    t.netlist = reorder_ports((ex.rc if pex == "rc" else ex.c).read_text(), t.cell.name, t.cell.PINS)
    if pex == "rc":
        n_r = sum(1 for l in t.netlist.splitlines() if l[:1] in "Rr")
        t.full_netlist = t.netlist
        t.netlist, t.reduction = reduce_dc_nets(t.netlist, ex_set.reduced_nets)
        t.reduction = {**t.reduction, "resistors_extracted": n_r,
                       "resistors_kept": sum(1 for l in t.netlist.splitlines() if l[:1] in "Rr")}
    tmp = frozen.with_suffix(".tmp")
    tmp.write_text(json.dumps({"key": key, "netlist": t.netlist, "reduction": t.reduction,
                               "full_netlist": getattr(t, "full_netlist", None)}))
    os.replace(tmp, frozen)


# ---------------------------------------------------------------- simulation
# Differential Req (Ohm) and PCE of each topology near -15 dBm (schematic, tt), for the bench's starting guess:
# the shared first_guess assumes 15 kOhm, three times too low for the Dickson, which costs runs or convergence.
REQ_HINT = {"cc_rect": (15e3, 0.35), "dickson": (45e3, 0.45), "svc_rect": (24e3, 0.3)}


def guess(cell_name: str, pin_dbm: float, settings) -> tuple[float, float]:
    for prefix, (req, eff) in REQ_HINT.items():
        if cell_name.startswith(prefix):
            p = measure.watts(pin_dbm)
            return math.sqrt(2 * p * req) / 2, math.sqrt(eff * p * settings.load_ohms)
    return first_guess(pin_dbm, settings)


def netlist_sha(netlist: str) -> str:
    """The key a logged point carries of the netlist it was simulated on: a record counts only for that netlist."""
    import hashlib
    return hashlib.sha256(netlist.encode()).hexdigest()[:16]


def _point(args):
    cell, corner, pin, netlist, view, settings = args
    try:
        row = simulate_point(cell, corner, pin, settings, netlist, view, guess(cell.name, pin, settings)).as_dict()
    except SimulationError as exc:   # a point the bench cannot settle is missing, not a number; a bug propagates
        row = {"cell": cell.name, "corner": corner.name, "view": view, "pin_dbm_target": pin, "error": str(exc)[:300]}
    row["netlist_sha"] = netlist_sha(netlist)
    return row


_LOCK = threading.Lock()
POINTS = RESULTS / "comparison_points.jsonl"
# The same records, committed: build/ is empty on a fresh machine, and --resume / --reuse-screen / --report-only
# read both logs, so a settled point is never run again. Plain measured records only (no waveforms or netlists).
KEPT = REPORTS / "comparison_points.jsonl"


def _append(path: Path, row: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as f:
        f.write(json.dumps(row, sort_keys=True) + "\n")


def _logged_point(args):
    row = _point(args[:-1])
    row["tag"] = args[-1]
    with _LOCK:
        _append(POINTS, row)
        _append(KEPT, row)
    return row


def run_points(jobs, tag="") -> list[dict]:
    """Every finished point is appended to build/results/comparison_points.jsonl and to the committed
    reports/comparison_points.jsonl as it completes."""
    return run_parallel(_logged_point, [j + (tag,) for j in jobs], what=f"comparison {tag} points",
                        label=lambda j: f"{j[0].name} {j[4]} {j[1].name} {j[2]:+g} dBm")


def logged_points(paths=None) -> list[dict]:
    """Records of the committed log, then of the build log (same record in both counted once), in log order:
    later records win where a caller keeps the latest per point."""
    rows, seen = [], set()
    for path in paths or (KEPT, POINTS):
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            if not line.strip():
                continue
            row = json.loads(line)
            key = json.dumps(row, sort_keys=True)
            if key not in seen:
                seen.add(key)
                rows.append(row)
    return rows


def _save(name, rows):
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(rows, indent=1))
    os.replace(tmp, path)


def screen_corners(tops, settings, corners=None) -> dict:
    corners = [pdk.Corner.parse(c) for c in (corners or spec.corner_names("spec"))]
    jobs = [(t.view, c, SCREEN_PIN, t.cell.spice(), "schematic", settings) for t in tops for c in corners]
    rows = run_points(jobs, "screen")
    _save("comparison_screen", rows)
    for t in tops:
        mine = [r for r in rows if r["cell"] == t.cell.name and "error" not in r and r["corner"] != "tt_27C"]
        # lowest Vout at -15 dBm (= lowest PCE at fixed RL); a corner that failed to converge counts as worst
        failed = [r for r in rows if r["cell"] == t.cell.name and "error" in r and r["corner"] != "tt_27C"]
        name = failed[0]["corner"] if failed else min(mine, key=lambda r: r["vout"])["corner"]
        t.worst = pdk.Corner.parse(name)
    return rows


# ---------------------------------------------------------------- figures
def valid(rows):
    return sorted((r for r in rows if "error" not in r), key=lambda r: r["pin_dbm_target"])


def sensitivity_targets() -> tuple[float, ...]:
    """The Vout levels whose Pin the comparison reports: each Vout row's limit."""
    return (spec.row("vout_m16dbm").min, spec.row("vout_m15dbm").min)


def bracket_of(rows, v) -> tuple[dict, dict] | None:
    """The adjacent settled sweep points between which Vout first reaches v; None when no pair does."""
    pts = valid(rows)
    for a, b in zip(pts, pts[1:]):
        if a["vout"] < v <= b["vout"]:
            return a, b
    return None


def crossing(rows, v) -> float:
    """Pin (dBm) where Vout first reaches v, linear interpolation between the two settled points around it when
    they lie within the spec's sensitivity bracket ([comparison].sensitivity_bracket_db, issue 15); nan when the
    bracket is wider or there is none, -inf when the lowest point already reaches v."""
    pts = valid(rows)
    if len(pts) < 2:
        return float("nan")
    pair = bracket_of(rows, v)
    if pair:
        a, b = pair
        if b["pin_dbm"] - a["pin_dbm"] > spec.comparison().sensitivity_bracket_db + spec.bench().power_tolerance_db:
            return float("nan")
        return a["pin_dbm"] + (v - a["vout"]) * (b["pin_dbm"] - a["pin_dbm"]) / (b["vout"] - a["vout"])
    if pts[0]["vout"] >= v:
        return float("-inf")
    return float("nan")


def refine_pins(rows, targets) -> list[float]:
    """For every target whose settled points around it are further apart than the spec's sensitivity bracket: the
    whole-dBm Pins on either side of the linear estimate of its crossing (at most two per target, one round), so
    that the target is bracketed within 1 dB where Vout is near-linear in Pin over the bracket."""
    width = spec.comparison().sensitivity_bracket_db
    have = {r["pin_dbm_target"] for r in rows}
    out = set()
    for v in targets:
        pair = bracket_of(rows, v)
        if pair and pair[1]["pin_dbm_target"] - pair[0]["pin_dbm_target"] > width:
            a, b = pair
            x = a["pin_dbm_target"] + (v - a["vout"]) * (b["pin_dbm_target"] - a["pin_dbm_target"]) / (b["vout"] - a["vout"])
            for p in (float(math.floor(x)), float(math.ceil(x))):
                if a["pin_dbm_target"] < p < b["pin_dbm_target"] and p not in have:
                    out.add(p)
    return sorted(out)


def sensitivity(rows, v) -> str:
    """Pin for Vout = v as text: interpolated between settled points within the spec's bracket, or the bound the
    sweep gives ("< lowest Pin" when already reached there, "> highest Pin" when never reached, "a..b" when the
    settled points around it are further apart than the bracket), "n/a" with no points."""
    pts = valid(rows)
    if len(pts) == 1:
        return f"< {pts[0]['pin_dbm']:.1f}" if pts[0]["vout"] >= v else f"> {pts[0]['pin_dbm']:.1f}"
    x = crossing(rows, v)
    if x == float("-inf"):
        return f"< {pts[0]['pin_dbm']:.1f}"
    if x == x:
        return f"{x:.2f}"
    pair = bracket_of(rows, v)
    if pair:
        return f"{pair[0]['pin_dbm']:.1f}..{pair[1]['pin_dbm']:.1f}"
    return f"> {pts[-1]['pin_dbm']:.1f}" if pts else "n/a"


def at(rows, pin, key):
    for r in rows:
        if r["pin_dbm_target"] == pin and "error" not in r:
            return r[key]
    return float("nan")


def row_figure(points, name: str) -> float:
    """A point row's figure on one corner's settled points, by spec_check's measurement; NaN when not measured."""
    from afar.signoff.spec_check import measure_row
    value = measure_row(spec.row(name), points)
    return float("nan") if value is None else value


def figure_metrics(rows, area_um2) -> dict:
    v = valid(rows)
    return {
        # the point rows read as the spec check reads them (the row's Pin, its field and unit)
        **{name: row_figure(v, name) for name in ROW_PIN},
        # the ripple row's worst case is its top Pin: without that point settled the figure is not measured
        "ripple": (1e3 * max(r["ripple"] for r in v)
                   if any(r["pin_dbm_target"] == spec.row("ripple").worst_pin_dbm for r in v) else float("nan")),
        "area": area_um2 / 1e6,
        # sensitivity: the Pin where Vout reaches each Vout row's limit
        "sens_m16": sensitivity(rows, sensitivity_targets()[0]), "sens_m15": sensitivity(rows, sensitivity_targets()[1]),
        "vout_top": at(rows, TOP_PIN, "vout"),
        "missing": [r["pin_dbm_target"] for r in rows if "error" in r],
    }


def plots(tops, data, dickson_schem, fit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf
    colors = ["C0", "C1", "C2"]
    out = {}

    def series(rows, key, scale=1.0):
        v = valid(rows)
        return [r["pin_dbm"] for r in v], [scale * r[key] for r in v]

    # PCE and Vout vs Pin
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for t, col in zip(tops, colors):
        for corner, ls in (("tt", "-"), ("worst", "--")):
            rows = data[t.cell.name][corner]
            cname = rows[0]["corner"] if rows else corner
            ax[0].plot(*series(rows, "pce", 100), ls, color=col, marker="o", ms=3, label=f"{t.label} {cname}")
            ax[1].plot(*series(rows, "vout"), ls, color=col, marker="o", ms=3, label=f"{t.label} {cname}")
    pce_row, v16, v15 = spec.row("pce_m15dbm"), spec.row("vout_m16dbm"), spec.row("vout_m15dbm")
    ax[0].plot([pce_row.pin_dbm], [pce_row.min], "kv", ms=9,
               label=f"spec: PCE {pce_row.limit_text} % at {pce_row.pin_dbm:g} dBm")
    ax[1].plot([v16.pin_dbm, v15.pin_dbm], [v16.min, v15.min], "kv", ms=9,
               label=f"spec: Vout >= {v16.min:g} / {v15.min:g} V")
    ax[0].set(xlabel="Pin (dBm)", ylabel="PCE (%)", title=f"PCE vs Pin ({VIEW_TEXT[_view[0]]})")
    ax[1].set(xlabel="Pin (dBm)", ylabel="Vout (V)", title=f"Vout vs Pin, RL = {LOAD_OHMS / 1e3:g} kOhm", yscale="log")
    from matplotlib.ticker import FormatStrFormatter, ScalarFormatter
    ax[1].yaxis.set_major_formatter(ScalarFormatter())
    ax[1].yaxis.set_minor_formatter(FormatStrFormatter("%.1f"))
    for a in ax:
        a.grid(True, alpha=0.3)
    # below the axes: inside, the legend hid the high-Pin end of the curves
    h, l = ax[0].get_legend_handles_labels()
    h2, l2 = ax[1].get_legend_handles_labels()
    fig.legend(h + h2[-1:], l + l2[-1:], fontsize=7, ncol=3, loc="lower center", handlelength=3)
    fig.tight_layout(rect=(0, 0.16, 1, 1))
    out["pce_vout"] = _savefig(fig, "comparison_pce_vout.png")

    # Zin: R || C and series R + jX
    fig, ax = plt.subplots(2, 2, figsize=(11, 7))
    for t, col in zip(tops, colors):
        for corner, ls in (("tt", "-"), ("worst", "--")):
            rows = data[t.cell.name][corner]
            lab = f"{t.label} {rows[0]['corner'] if rows else corner}"
            ax[0, 0].plot(*series(rows, "r_par", 1e-3), ls, color=col, marker="o", ms=3, label=lab)
            ax[0, 1].plot(*series(rows, "c_par", 1e15), ls, color=col, marker="o", ms=3, label=lab)
            ax[1, 0].plot(*series(rows, "z_in_re"), ls, color=col, marker="o", ms=3, label=lab)
            ax[1, 1].plot(*series(rows, "z_in_im"), ls, color=col, marker="o", ms=3, label=lab)
    ax[0, 0].set(ylabel="Rp (kOhm)", title="Zin as R || C (differential)")
    ax[0, 1].set(ylabel="Cp (fF)", title="Zin as R || C (differential)")
    ax[1, 0].set(ylabel="Rs (Ohm)", title="Zin = Rs + jXs", xlabel="Pin (dBm)")
    ax[1, 1].set(ylabel="Xs (Ohm)", title="Zin = Rs + jXs", xlabel="Pin (dBm)")
    for a in ax.flat:
        a.grid(True, alpha=0.3)
    ax[0, 0].legend(fontsize=6)
    fig.tight_layout()
    out["zin"] = _savefig(fig, "comparison_zin.png")

    # Req and Q, flagged where Q exceeds the spec row
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for t, col in zip(tops, colors):
        for corner, ls in (("tt", "-"), ("worst", "--")):
            rows = data[t.cell.name][corner]
            lab = f"{t.label} {rows[0]['corner'] if rows else corner}"
            ax[0].plot(*series(rows, "r_eq", 1e-3), ls, color=col, marker="o", ms=3, label=lab)
            ax[1].plot(*series(rows, "q_lmatch"), ls, color=col, marker="o", ms=3, label=lab)
            bad = [r for r in valid(rows) if r["q_lmatch"] > measure.Q_REALISABLE]
            ax[1].plot([r["pin_dbm"] for r in bad], [r["q_lmatch"] for r in bad], "rx", ms=10, mew=2)
    ax[1].axhline(measure.Q_REALISABLE, color="r", lw=1, label=f"Q = {measure.Q_REALISABLE:g} (red x: flagged)")
    ax[0].set(xlabel="Pin (dBm)", ylabel="Req = V0^2 / 2Pin (kOhm)", title="Equivalent input resistance")
    ax[1].set(xlabel="Pin (dBm)", ylabel=f"L-match Q to {measure.ANTENNA_OHMS:g} Ohm", title="L-match Q vs Pin")
    for a in ax:
        a.grid(True, alpha=0.3)
    ax[1].legend(fontsize=6)
    fig.tight_layout()
    out["req_q"] = _savefig(fig, "comparison_req_q.png")

    # Smith charts: reference the antenna's resistance ( the high-Q input sits near the rim) and 2 kOhm (spread visible)
    fig, axes = plt.subplots(1, 2, figsize=(12, 6.4))
    for ax, z0 in zip(axes, (measure.ANTENNA_OHMS, 2e3)):
        for t, col in zip(tops, colors):
            for corner, ls in (("tt", "-"), ("worst", "--")):
                rows = valid(data[t.cell.name][corner])
                if not rows:
                    continue
                z = np.array([complex(r["z_in_re"], r["z_in_im"]) for r in rows])
                freq = skrf.Frequency.from_f(np.arange(1, len(z) + 1), unit="Hz")   # index = Pin point
                net = skrf.Network(frequency=freq, z=z.reshape(-1, 1, 1), z0=z0,
                                   name=f"{t.label} {rows[0]['corner']}")
                net.plot_s_smith(ax=ax, color=col, linestyle=ls, marker="o", markersize=3, draw_labels=False)
                ax.plot(net.s_re[0, 0, 0], net.s_im[0, 0, 0], "k^", ms=5)            # lowest-Pin end
        ax.set_title(f"Zin vs Pin (differential), Z0 = {z0:g} Ohm\ntriangle = lowest Pin", fontsize=10)
        # below the chart: inside, it hid the low-resistance traces in the lower half of the 2 kOhm chart
        ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.02), ncol=2)
    out["smith"] = _savefig(fig, "comparison_smith.png")

    # De Vita model vs ngspice (Dickson, schematic, tt)
    cell = DicksonRectifier()
    sources = [(valid(dickson_schem or []), "o", "ngspice bench (schematic)"),
               (valid(data[cell.name]["tt"]), "s", f"ngspice bench ({VIEW_TEXT[_view[0]]})")]
    sources = [s for s in sources if s[0]]
    if sources and fit is not None:
        from afar.model import devita
        amps = np.linspace(0.05, max(r["amplitude"] for rows, _, _ in sources for r in rows) * 1.05, 60)
        model = [devita.vout_resistive_load(devita.dickson_amplitudes(cell.diodes, a), LOAD_OHMS, fit) for a in amps]
        fig, ax = plt.subplots(figsize=(6.5, 4.2))
        ax.plot(amps, model, "-", label=f"De Vita eq. 5 (Is = {fit.i_s:.3g} A, n = {fit.n:.3f})")
        for rows, mk, src in sources:
            ax.plot([r["amplitude"] for r in rows], [r["vout"] for r in rows], mk, mfc="none", label=src)
        ax.set(xlabel="per-side amplitude A (V); differential 2A", ylabel="Vout (V)",
               title=f"{cell.name}: model vs ngspice, tt_27C, RL = {LOAD_OHMS / 1e3:g} kOhm")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        out["devita"] = _savefig(fig, "comparison_devita.png")
    return out


def _savefig(fig, name):
    import matplotlib.pyplot as plt
    REPORTS.mkdir(parents=True, exist_ok=True)
    fig.savefig(REPORTS / name, dpi=110, bbox_inches="tight")
    plt.close(fig)
    return name


# ---------------------------------------------------------------- report text
def _fmt(v, nd=2):
    if isinstance(v, str):
        return v
    if isinstance(v, float) and math.isnan(v):
        return "n/a"
    if v == float("-inf"):
        return f"< {min(REPORT_PINS):g}"
    return f"{v:.{nd}f}"


def unsettled(rows, name) -> bool:
    """The row's Pin point ran and ended in a logged error (did not settle or converge): no result, not 'not run'."""
    p = ROW_PIN.get(name)
    return p is not None and any(r["pin_dbm_target"] == p and "error" in r for r in rows)


def spec_table(tops, data) -> list[str]:
    rows = {r.name: r for r in spec.rectifier_rows()}
    names = ROWS
    head = ("| topology | corner | " + " | ".join(f"{rows[n].parameter} ({rows[n].unit}, {rows[n].limit_text})"
                                               for n in names)
            + f" | Pin @ {rows['vout_m16dbm'].min:g} V (dBm) | Pin @ {rows['vout_m15dbm'].min:g} V (dBm) | "
            f"Vout @ {TOP_PIN:g} dBm (V, info) |")
    out = [head, "|" + "---|" * (len(names) + 5)]
    for t in tops:
        for corner in ("tt", "worst"):
            rs = data[t.cell.name][corner]
            m = figure_metrics(rs, t.area_um2)
            cells = []
            for n in names:
                v = m[n]
                if v != v:
                    cells.append("no result (did not settle)" if unsettled(rs, n) else "not run")
                    continue
                ok = rows[n].passes(v)
                cells.append(f"{_fmt(v, 4 if n == 'area' else 2)} {'PASS' if ok else 'FAIL'}"
                             + ("" if ok else f" ({rows[n].margin(v):+.3g})" if v == v else ""))
            cname = rs[0]["corner"] if rs else (t.worst.name if corner == "worst" else "tt_27C")
            miss = f" (missing points: {m['missing']})" if m["missing"] else ""
            out.append(f"| {t.label} | {cname}{miss} | " + " | ".join(cells)
                       + f" | {_fmt(m['sens_m16'])} | {_fmt(m['sens_m15'])} | {_fmt(m['vout_top'])} |")
    return out


def verdict(tops, data) -> list[str]:
    rows = {r.name: r for r in spec.rectifier_rows()}
    names = ROWS
    out = []
    for t in tops:
        fails, missing, failed_pts = [], [], []
        for corner in ("tt", "worst"):
            rs = data[t.cell.name][corner]
            m = figure_metrics(rs, t.area_um2)
            for n in names:
                if m[n] != m[n] and unsettled(rs, n):
                    failed_pts.append(f"{n} at {rs[0]['corner']}")
                elif m[n] != m[n]:
                    missing.append(f"{n} at {rs[0]['corner'] if rs else t.worst.name if corner == 'worst' else 'tt_27C'}")
                elif not rows[n].passes(m[n]):
                    fails.append(f"{n} at {rs[0]['corner'] if rs else corner} ({_fmt(m[n])}, margin "
                                 f"{rows[n].margin(m[n]):+.3g} {rows[n].unit})" if m[n] == m[n]
                                 else f"{n} at {rs[0]['corner'] if rs else corner} (no result)")
        tt = figure_metrics(data[t.cell.name]["tt"], t.area_um2)
        out.append(f"- **{t.label}** (`{t.cell.name}`): PCE {_fmt(tt['pce_m15dbm'], 1)} % and Vout "
                   f"{_fmt(tt['vout_m15dbm'])} V at {SCREEN_PIN:g} dBm (tt, {VIEW_TEXT[_view[0]]}); "
                   + ("no simulated row fails" if not fails else "misses " + "; ".join(fails))
                   + ("; no result, the point did not settle (logged error): " + ", ".join(failed_pts)
                      if failed_pts else "")
                   + ("; not simulated in this run: " + ", ".join(missing) if missing else "") + ".")
    return out


def devita_table(data, fit) -> list[str]:
    """Model against ngspice, point by point, at the amplitude the bench settled to."""
    from afar.model import devita
    cell = DicksonRectifier()
    out = ["| view | Pin (dBm) | A per side (V) | Vout ngspice (V) | Vout model (V) | model error (%) |",
           "|---|---|---|---|---|---|"]
    for tag, view in (("schem_tt", "schematic"), ("tt", VIEW_TEXT[_view[0]])):
        for r in valid(data[cell.name].get(tag, [])):
            m = devita.vout_resistive_load(devita.dickson_amplitudes(cell.diodes, r["amplitude"]), LOAD_OHMS, fit)
            out.append(f"| {view} | {r['pin_dbm']:.2f} | {r['amplitude']:.3f} | {r['vout']:.3f} | {m:.3f} | "
                       f"{100 * (m / r['vout'] - 1):+.0f} |")
    return out if len(out) > 2 else ["(no Dickson tt point in this run)"]


def recommendation(tops, data) -> str:
    """Rule, applied to this run's figures: among the topologies with every simulated row passing at tt and at
    their worst corner, the one with the highest worst-corner PCE at the PCE row's Pin."""
    rows = {r.name: r for r in spec.rectifier_rows()}
    names = ROWS
    score = {}
    for t in tops:
        ms = [figure_metrics(data[t.cell.name][c], t.area_um2) for c in ("tt", "worst")]
        complete = all(m[n] == m[n] for m in ms for n in names)
        passes = all(rows[n].passes(m[n]) for m in ms for n in names if m[n] == m[n])
        score[t.label] = (complete and passes, ms[1]["pce_m15dbm"], ms[1]["vout_m15dbm"], complete, passes)
    ok = [k for k, v in score.items() if v[0]]
    if not ok:
        failing = [k for k, v in score.items() if not v[4]]
        open_ = [k for k, v in score.items() if v[4] and not v[3]]
        prov = [k for k in open_ if score[k][1] == score[k][1]]
        text = ("No topology has every row simulated and passing at tt and its worst corner in this run. "
                f"Failing a simulated row: {', '.join(failing) or 'none'}. "
                f"No simulated row failing, but rows missing: {', '.join(open_) or 'none'}.")
        if prov:
            best = max(prov, key=lambda k: score[k][1])
            text += (f" Provisionally (highest worst-corner PCE at {SCREEN_PIN:g} dBm among those): **{best}**, "
                     f"{_fmt(score[best][1], 1)} % and {_fmt(score[best][2])} V.")
        return text
    best = max(ok, key=lambda k: score[k][1])
    others = "; ".join(f"{k}: {'all rows pass' if v[0] else 'misses a row or a row is missing'}, worst-corner "
                       f"PCE {_fmt(v[1], 1)} %" for k, v in score.items() if k != best)
    return (f"By the rule (all rows pass at tt and at the worst corner, then highest worst-corner PCE at {SCREEN_PIN:g} "
            f"dBm): **{best}**, worst-corner PCE {_fmt(score[best][1], 1)} % and Vout {_fmt(score[best][2])} V at "
            f"{SCREEN_PIN:g} dBm. "
            f"Others: {others}.")


def coverage(tops, data, planned) -> list[str]:
    """Planned Pin points per topology and corner against the settled and failed ones in the log."""
    out = ["| topology | corner | Pin planned (dBm) | settled | failed (logged error) | not run |", "|---|---|---|---|---|---|"]
    for t in tops:
        for corner in ("tt", "worst"):
            rs = data[t.cell.name][corner]
            ok = sorted(r["pin_dbm_target"] for r in rs if "error" not in r)
            bad = sorted(r["pin_dbm_target"] for r in rs if "error" in r)
            todo = [p for p in planned[corner] if p not in ok and p not in bad]
            cname = t.worst.name if corner == "worst" else "tt_27C"
            fmt = lambda ps: ", ".join(f"{p:g}" for p in ps) or "none"
            out.append(f"| {t.label} | {cname} | {fmt(planned[corner])} | {fmt(ok)} | {fmt(bad)} | {fmt(todo)} |")
    return out


REDUCTION_LOG = REPORTS / "comparison_reduction.json"


def reduction_check(tops, logged, shas, view, run: bool) -> list[dict]:
    """The extracted view's reduction measured for each cell at the ripple row's worst Pin, tt and the cell's
    worst corner (afar.signoff.reduction: the settled point replayed on the reduced and the full R+C netlist).
    Kept in the committed reports/comparison_reduction.json with the netlist keys, so --report-only reads it."""
    from afar.signoff import reduction
    pin = spec.row("ripple").worst_pin_dbm
    saved = json.loads(REDUCTION_LOG.read_text()) if REDUCTION_LOG.is_file() else []
    out = []
    for t in tops:
        key = shas[(t.cell.name, view)]
        kept = [r for r in saved if r.get("cell") == t.cell.name and r.get("netlist_sha") == key]
        if kept or not run or view != "extracted":
            out += kept
            continue
        if not t.full_netlist:
            raise RuntimeError(f"{t.cell.name}: no full R+C netlist kept beside the reduced one; delete "
                               f"{WORK / t.cell.name}/netlist_rc.json and run again")
        pts = [r for r in logged if r["cell"] == t.cell.name and r["view"] == view and r.get("tag") == "sweep"
               and "error" not in r and r["pin_dbm_target"] == pin and r["corner"] in ("tt_27C", t.worst.name)]
        recs = reduction.check(t.view, pts, {"extracted": t.netlist, "extracted_full": t.full_netlist})
        out += [{**r, "netlist_sha": key} for r in recs]
    if run:
        REDUCTION_LOG.write_text(json.dumps(out, indent=1) + "\n")
    return out


def regate(row: dict, cells: dict) -> dict:
    """A logged point judged again by the bench's current settling gate (a record settled under an earlier gate
    that the spec's gate no longer passes becomes an error record, never a value)."""
    from afar.benches.rectifier_tran import settled
    cell = cells.get(row["cell"])
    if "error" in row or cell is None:
        return row
    tau = row["load_ohms"] * cell.storage.farads
    if settled(row["slope_v_per_s"], tau, row["vout"]):
        return row
    drift = abs(row["slope_v_per_s"]) * tau
    return {k: row[k] for k in ("cell", "corner", "view", "pin_dbm_target", "tag", "netlist_sha") if k in row} | {
        "error": f"{row['cell']} {row['view']} {row['corner']} {row['pin_dbm_target']} dBm: settled under an earlier "
                 f"gate; the spec's settling gate fails it (drift {1e3 * drift:.3g} mV over RL*C at {row['vout']:.3g} V)"}


def reduction_lines(tops, reductions) -> list[str]:
    from afar.signoff import reduction
    lines = ["## The reduction, measured", "",
             f"Each cell's settled {spec.row('ripple').worst_pin_dbm:g} dBm points (tt and its worst corner; the ripple "
             f"row's worst Pin) replayed for {spec.extraction().replay_cycles} cycles from their end state on the "
             "reduced and on the full R+C netlist (`afar.signoff.reduction`), against spec "
             "[views.extracted.max_reduction_error].", ""]
    for t in tops:
        mine = [r for r in reductions if r["cell"] == t.cell.name]
        lines += [f"**{t.label}** ({t.cell.name}):", ""]
        lines += [reduction.table(mine, spec.extraction(t.cell).max_reduction_error) if mine
                  else "_not measured: no settled point at that Pin in this run_", ""]
        lines += [f"- NOT WITHIN: {p}" for p in reduction.problems(mine)] + ([""] if reduction.problems(mine) else [])
    return lines


def write_report(tops, data, screen, fit, figs, settings, elapsed_s, note: str = "", planned=None,
                 verdict_text: str = "", reductions=()) -> Path:
    lines = ["# Issue 5: rectifier topologies compared at the same spec", "",
             "Generated by `python -m afar.reports.comparison`; raw points in `build/results/comparison_*.json`; every finished point (plain measured record) is also appended to the committed `reports/comparison_points.jsonl`, which `--resume`, `--reuse-screen` and `--report-only` read, so a settled point is never re-run on a fresh machine.",
             f"Same bench for all three (`afar.benches.rectifier_tran`: {FREQ / 1e6:g} MHz differential drive, RL = "
             f"{LOAD_OHMS / 1e3:g} kOhm, Pin = delivered power, settled output) on the **" + VIEW_TEXT[_view[0]]
             + " netlists** (Magic; " + ("`extresist`" if _view[0] == "extracted"
                                         else f"`ext2spice cthresh {spec.extraction().cthresh_ff:g}`, no series R") + "), "
             f"{settings.cycles} carrier cycles per run, window {settings.window} cycles. "
             "Spec limits from `spec/specification.toml`, unchanged.", ""]
    if _view[0] == "extracted":
        lines += ["R+C reduction (`afar.benches.views.reduce_dc_nets` with the spec's [views.extracted], as "
                  "in the cross-coupled sign-off): the resistor meshes of the DC nets are reduced onto their pins "
                  "and device terminals (every resistance between them exact), parallel capacitors merged; every "
                  "net that swings at the carrier (RFP, RFN, the X/Y nodes, the Dickson's pumped nodes) keeps every "
                  "resistor. Per cell:", "",
                  "| cell | reduced nets | resistors extracted | in reduced nets | after reduction | capacitors | after merge |",
                  "|---|---|---|---|---|---|---|"]
        for t in tops:
            r = t.reduction or {}
            lines.append(f"| {t.cell.name} | {', '.join(r.get('nets', []))} | {r.get('resistors_extracted', 'n/a')} | "
                         f"{r.get('resistors_in', 'n/a')} | {r.get('resistors_out', 'n/a')} | "
                         f"{r.get('capacitors_in', 'n/a')} | {r.get('capacitors_out', 'n/a')} |")
        lines.append("")
    if note or planned:
        lines += ["## Coverage of this run", ""]
        if planned:
            lines += ["Settled points per topology and corner (from the point log of the run):", ""] \
                + coverage(tops, data, planned) + [""]
        if note:
            lines += [note, ""]
    if _view[0] == "extracted":
        lines += reduction_lines(tops, list(reductions))
    lines += ["## Topologies", "",
             "- Cross-coupled: `CrossCoupledRectifier()` (two stages, wei2011 Fig. 1), its existing layout "
             "(`afar.layout.rectifier`).",
             f"- Dickson: `DicksonRectifier()` = {DicksonRectifier().diodes} lvt NMOS diodes "
             f"(W = {DicksonRectifier().diode.w} um x {DicksonRectifier().diode.fingers}, L = {DicksonRectifier().diode.l} um), "
             "body tied to the anode in a deep-n-well pocket (toolchain NOTES section 9), pump MiMs alternately on "
             "RFP and RFN (differential drive).",
             f"- Static Vth-compensated: `StaticVthRectifier()` = {StaticVthRectifier().stages} bridge stages, NMOS gates "
             "at the stage output and PMOS gates at the stage input (static bias from the neighbouring stage nodes). "
             "It is bistable; the figures are for the **upper state**: every node is pre-charged to the upper "
             "state's levels (`precharge()`) and the bench iterates to that state's steady state. "
             "The low state is shown by a run from zero pre-charge (tests/test_rivals_sim.py).", "",
             "## Sign-off of the three layouts", "", "```"]
    for t in tops:
        lines += [t.signoff_text or f"{t.cell.name}: sign-off skipped in this run",
                  f"area {t.cell.name}: {t.area_um2 / 1e6:.5f} mm2"]
    lines += ["```", "", "## Worst corner", "",
              f"Chosen per topology from a schematic screen at {SCREEN_PIN:g} dBm over the spec corners "
              "(lowest Vout, which at fixed RL is also lowest PCE):", "",
              "| topology | " + " | ".join(spec.corner_names("spec")) + " | worst |",
              "|" + "---|" * (len(spec.corner_names("spec")) + 2)]
    for t in tops:
        vals = []
        for c in spec.corner_names("spec"):
            mine = [r for r in screen if r["cell"] == t.cell.name and r["corner"] == c]
            r = next((r for r in mine if "error" not in r), mine[0] if mine else None)
            vals.append("not screened" if r is None else "no conv." if "error" in r else f"{r['vout']:.3f} V / {100 * r['pce']:.1f} %")
        lines.append(f"| {t.label} | " + " | ".join(vals) + f" | {t.worst.name} |")
    lines += ["", f"## Spec rows per topology and corner ({VIEW_TEXT[_view[0]]})", "",
              "Each cell: value, PASS/FAIL against the frozen limit, and the margin when it fails. "
              f"Sensitivity = Pin at which Vout reaches {spec.row('vout_m16dbm').min:g} V and "
              f"{spec.row('vout_m15dbm').min:g} V, interpolated between settled points at most "
              f"{spec.comparison().sensitivity_bracket_db:g} dB apart (spec [comparison]; 'a..b' where the settled points "
              "around it are further apart). The Vout "
              f"{spec.row('vout_max_0dbm').limit_text} V row is a rectifier+limiter row (issue 6): Vout at {TOP_PIN:g} dBm "
              "is given for information only.", ""]
    lines += spec_table(tops, data)
    lines += ["", "## Figures", "",
              f"![PCE and Vout vs Pin]({figs['pce_vout']})", "",
              "PCE (left) and Vout (right) vs Pin, solid = tt_27C, dashed = worst corner, all three topologies.", "",
              f"![Zin vs Pin]({figs['zin']})", "",
              "Large-signal differential input impedance at the fundamental (bench `measure.fundamental_impedance`), "
              "as R || C (top) and series R + jX (bottom).", "",
              f"![Req and Q]({figs['req_q']})", "",
              f"Req = V0^2 / (2 Pin) and the L-match Q to a {measure.ANTENNA_OHMS:g} Ohm antenna (devita2005 section "
              f"II.A eq. 9-10); red x marks points with Q > {measure.Q_REALISABLE:g} (not realisable with on-board "
              "parts, spec row q_lmatch_m15dbm).", "",
              f"![Smith chart]({figs['smith']})", "",
              f"Zin vs Pin on Smith charts (scikit-rf) normalised to {measure.ANTENNA_OHMS:g} Ohm (left) and to 2 kOhm "
              "(right, to separate the traces); each marker is one Pin point.", ""]
    flagged = []
    for t in tops:
        for corner in ("tt", "worst"):
            rs = data[t.cell.name][corner]
            f = q_flagged(valid(rs))
            if f:
                flagged.append(f"{t.cell.name} {rs[0]['corner']}: Q > {measure.Q_REALISABLE:g} at Pin = "
                               f"{', '.join(f'{p:g}' for p in f)} dBm")
    lines += [f"Q > {measure.Q_REALISABLE:g} flags: " + ("; ".join(flagged) if flagged else "none"), ""]
    if fit is not None and "devita" in figs:
        lines += ["## De Vita model vs ngspice (Dickson)", "",
                  f"Is = {fit.i_s:.3g} A, n = {fit.n:.3f} fitted to an ngspice DC sweep of the diode-connected lvt NMOS "
                  f"(drain = gate = body) over {fit.v_lo}..{fit.v_hi} V (rms log error {fit.rms_log_err:.3f}); "
                  "devita2005 section II.A eq. 5 applied diode by diode (end diodes see A, inner diodes 2A) with "
                  "VT -> n VT, eq. 8 summed the same way (`afar.model.devita`). The model has no junction, "
                  "gate or bottom-plate capacitance and no reverse leakage beyond the diode law, so it overestimates "
                  "Vout at a given amplitude.", "", f"![De Vita model]({figs['devita']})", ""] + devita_table(data, fit) + [""]
    lines += ["## Verdict", ""] + ([verdict_text, ""] if verdict_text else []) + [
        recommendation(tops, data), ""] + verdict(tops, data) + [
        "", (f"(run time {elapsed_s / 60:.0f} min with AFAR_JOBS={os.environ.get('AFAR_JOBS', '?')})" if elapsed_s
             else "(report rebuilt with --report-only from the point log of the sweep run)"), ""]
    REPORTS.mkdir(parents=True, exist_ok=True)
    path = REPORTS / "comparison.md"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pins", default=",".join(f"{p:g}" for p in REPORT_PINS), help="Pin list at tt (dBm)")
    ap.add_argument("--pins-worst", default=None, help="Pin list at the worst corner (default: same as --pins)")
    ap.add_argument("--pins-model", default=None, help="Pin list of the schematic Dickson sweep for the model plot")
    ap.add_argument("--screen-corners", default=None, help="corners screened for the worst (default: spec corners)")
    ap.add_argument("--cycles", type=int, default=300)
    ap.add_argument("--skip-signoff", action="store_true")
    ap.add_argument("--pex", choices=("rc", "c"), default="rc",
                    help="extracted view simulated: R+C (default) or C only (the R+C decks can exceed the bench timeout)")
    ap.add_argument("--reuse-screen", action="store_true", help="keep logged corner-screen points, run the rest")
    ap.add_argument("--note", default=None, help="markdown file whose text goes under 'Coverage of this run'")
    ap.add_argument("--resume", action="store_true", help="skip sweep points already settled in the point log")
    ap.add_argument("--verdict", default=None, help="markdown file with the written verdict (goes under 'Verdict')")
    ap.add_argument("--report-only", action="store_true", help="rebuild the report from the logged points")
    args = ap.parse_args(argv)
    pins = [float(p) for p in args.pins.split(",")]
    pins_w = [float(p) for p in args.pins_worst.split(",")] if args.pins_worst else pins
    pins_m = [float(p) for p in args.pins_model.split(",")] if args.pins_model else pins
    settings = BenchSettings(cycles=args.cycles, window=20)
    t0 = time.time()
    tops = topologies()
    for t in tops:
        layout_and_extract(t, args.skip_signoff, args.pex)
        print(t.signoff_text or t.cell.name, flush=True)
    (WORK / "signoff.json").parent.mkdir(parents=True, exist_ok=True)
    saved = json.loads((WORK / "signoff.json").read_text()) if (WORK / "signoff.json").is_file() else {}
    for t in tops:           # a run with --skip-signoff keeps the last sign-off it has
        if t.signoff_text:
            saved[t.cell.name] = t.signoff_text
        t.signoff_text = saved.get(t.cell.name, "")
    (WORK / "signoff.json").write_text(json.dumps(saved))
    screen_c = args.screen_corners.split(",") if args.screen_corners else None
    # a logged point counts only for the netlist it was simulated on (a changed layout or view runs again)
    shas = {(t.cell.name, "schematic"): netlist_sha(t.cell.spice()) for t in tops}
    shas.update({(t.cell.name, "extracted" if args.pex == "rc" else "extracted-C"): netlist_sha(t.netlist) for t in tops})
    shas[(DicksonRectifier().name, "schematic")] = netlist_sha(DicksonRectifier().spice())

    def current_points():
        return [r for r in logged_points() if r.get("netlist_sha") == shas.get((r["cell"], r["view"]))]
    if args.report_only:
        logged = current_points()
        screen = [r for r in logged if r.get("tag") == "screen"]
        for t in tops:
            mine = [r for r in screen if r["cell"] == t.cell.name and r["corner"] != "tt_27C"]
            bad = [r for r in mine if "error" in r]
            t.worst = pdk.Corner.parse(bad[0]["corner"] if bad else min((r for r in mine if "error" not in r),
                                                                          key=lambda r: r["vout"])["corner"])
    elif args.reuse_screen:
        screen = [r for r in current_points() if r.get("tag") == "screen"]
        done = {(r["cell"], r["corner"]) for r in screen if "error" not in r}
        corners = screen_c or spec.corner_names("spec")
        todo = [t for t in tops if any((t.cell.name, c) not in done for c in corners)]
        for t in todo:
            screen += run_points([(t.view, pdk.Corner.parse(c), SCREEN_PIN, t.cell.spice(), "schematic", settings)
                                  for c in corners if (t.cell.name, c) not in done], "screen")
        for t in tops:
            mine = [r for r in screen if r["cell"] == t.cell.name and r["corner"] in corners and r["corner"] != "tt_27C"]
            ok = {r["corner"] for r in mine if "error" not in r}
            bad = [r["corner"] for r in mine if "error" in r and r["corner"] not in ok]
            t.worst = pdk.Corner.parse(bad[0] if bad else min((r for r in mine if "error" not in r),
                                                              key=lambda r: r["vout"])["corner"])
    else:
        screen = screen_corners(tops, settings, screen_c)
    print({t.cell.name: t.worst.name for t in tops}, flush=True)
    dk = DicksonRectifier()
    sel_view = view = "extracted" if args.pex == "rc" else "extracted-C"
    _view[0] = sel_view
    if not args.report_only:
        jobs = []
        for t in tops:
            jobs += [(t.view, pdk.TT, p, t.netlist, view, settings) for p in pins]
            jobs += [(t.view, t.worst, p, t.netlist, view, settings) for p in pins_w]
        jobs += [(dk, pdk.TT, p, dk.spice(), "schematic", settings) for p in pins_m]
        # the spec rows first (tt, then worst), so a cut-short run still has the rows; then the
        # sweep points in a Pin order that brackets the sensitivity first (-20, -10), then the ends; the
        # (stable) sort keeps the three topologies interleaved at each Pin. Order: spec rows, tt then worst
        # at -20/-10, the tt ends, the Dickson schematic sweep (model plot), the worst-corner ends
        first = {ROW_PIN["vout_m15dbm"]: 0, ROW_PIN["vout_m16dbm"]: 1}
        rank = {p: i for i, p in enumerate(SWEEP_ORDER)}
        def order(j):
            if j[4] == "schematic":
                return (3, 0, rank.get(j[2], len(rank)), False)
            if j[2] in first:
                return (0, first[j[2]], 0, j[1] is not pdk.TT)
            r = rank.get(j[2], len(rank))
            return (1 if r < 2 else 2 if j[1] is pdk.TT else 4, j[1] is not pdk.TT, r, False)
        jobs.sort(key=order)
        if args.resume:     # a point already settled in the log (same cell, corner, view, Pin) is not run again
            done = {(r["cell"], r["corner"], r["view"], r["pin_dbm_target"]) for r in current_points()
                    if r.get("tag") == "sweep" and "error" not in r}
            jobs = [j for j in jobs if (j[0].name, j[1].name, j[4], j[2]) not in done]
        run_points(jobs, "sweep")
        # one refinement round: whole-dBm points wherever a sensitivity's bracket is wider than the spec's
        latest = {}
        for r in current_points():
            if r.get("tag") == "sweep":
                latest[(r["cell"], r["corner"], r["view"], r["pin_dbm_target"])] = r
        refine = []
        for t in tops:
            for corner in (pdk.TT, t.worst):
                rows = [r for (c, k, v, _p), r in latest.items() if c == t.cell.name and k == corner.name and v == view]
                refine += [(t.view, corner, p, t.netlist, view, settings)
                           for p in refine_pins(rows, sensitivity_targets())]
        if refine:
            run_points(refine, "sweep")
    reductions = reduction_check(tops, current_points(), shas, sel_view, run=not args.report_only)
    regated = {t.cell.name: t.cell for t in tops} | {dk.name: dk}
    logged = [regate(r, regated) for r in current_points() if r.get("tag") == "sweep"]
    data = {t.cell.name: {"tt": [], "worst": []} for t in tops}
    data[dk.name]["schem_tt"] = []
    latest = {}
    for r in logged:        # the latest result per (cell, corner, view, Pin)
        latest[(r["cell"], r["corner"], r["view"], r["pin_dbm_target"])] = r
    for t in tops:
        for (cell, corner, view, _p), r in sorted(latest.items(), key=lambda kv: kv[0][3]):
            if cell == t.cell.name and view == sel_view:
                if corner == "tt_27C":
                    data[cell]["tt"].append(r)
                elif corner == t.worst.name:
                    data[cell]["worst"].append(r)
    data[dk.name]["schem_tt"] = [r for (cell, corner, view, _p), r in sorted(latest.items(), key=lambda kv: kv[0][3])
                                 if cell == dk.name and view == "schematic" and corner == "tt_27C"]
    for name, d in data.items():
        for tag, rs in d.items():
            _save(f"comparison_{name}_{tag}", rs)
    from afar.model import devita
    v, i = devita.diode_sweep(dk.diode)
    fit = devita.fit_diode(v, i, 27.0)
    figs = plots(tops, data, data[dk.name]["schem_tt"], fit)
    note = Path(args.note).read_text() if args.note else ""
    path = write_report(tops, data, screen, fit, figs, settings, None if args.report_only else time.time() - t0, note,
                        {"tt": pins, "worst": pins_w}, Path(args.verdict).read_text() if args.verdict else "",
                        reductions)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
