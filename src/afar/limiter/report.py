"""Report generator: reports/limiter_pair.md + PNGs from the saved results (build/results) and cached DC runs.

python -m afar.limiter.report   (after `python -m afar.layout.limiter_pair`, `python -m afar.limiter.calibrate`,
`python -m afar.limiter.system` and `python -m afar.limiter.stability --candidates`)

The limiter is the pair limiter (shunt_limiter_pair). The first topology (shunt_limiter) is retired from the flow by
issue 17: reports/limiter.md, which this module wrote for it, is kept as the study that led to the pair limiter.
"""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from afar import pdk, spec  # noqa: E402
from afar.benches.rectifier_tran import LOAD_OHMS  # noqa: E402
from afar.benches.runner import BUILD  # noqa: E402
from afar.cells.limiter import CODES  # noqa: E402
from afar.cells.limiter_pair import PairClampLimiter  # noqa: E402
from afar.limiter import calibrate, dc, system  # noqa: E402

REPORTS = Path(__file__).resolve().parents[3] / "reports"
# report/figure and results prefix, sign-off folder, layout module of the limiter
PREFIX, BLOCK, LAYOUT = "limiter_pair", BUILD / "limiter_pair" / "block", "afar.layout.limiter_pair"
# the spec's corners: tt over the spec temperatures, the other spec corners, and every characterised process at 27 C
TEMP_CORNERS = tuple(pdk.Corner("tt", t) for t in sorted({c.temp_c for c in spec.corners("spec")}))
PROCESS_CORNERS = tuple(c for c in spec.corners("spec") if c != pdk.TT)
# a die is trimmed once at 27 C and keeps its code: its clamp and its low-power current over temperature
DIE_PROCESSES = tuple(dict.fromkeys(c.process for c in spec.corners("characterisation")))
DIE_TEMPS = tuple(t for t in sorted({c.temp_c for c in spec.corners("spec")}) if t != pdk.TT.temp_c)
TRIM_CORNERS = tuple(pdk.Corner(p, pdk.TT.temp_c) for p in DIE_PROCESSES if p != pdk.TT.process)


def _signoff_summary(block: Path, cell: str) -> dict:
    """The block's sign-off record, as its layout step wrote it (afar.signoff.check.Signoff.summary)."""
    p = block / f"{cell}.signoff.json"
    if not p.is_file():
        raise FileNotFoundError(f"{p}: no sign-off record of {cell}; run `python -m {LAYOUT}` first")
    return json.loads(p.read_text())


def fig_iv(curves_by_corner: dict, path: Path, code_nom: int) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    tt = curves_by_corner[pdk.TT.name]
    for c in CODES:
        cu = tt[c]
        axes[0].semilogy(cu.v, np.maximum(cu.i, 1e-10), label=f"code {c}")
    axes[0].axhline(dc.I_CLAMP, color="k", ls=":", lw=0.8)
    axes[0].axvline(dc.V_TARGET, color="k", ls=":", lw=0.8)
    i_row = spec.row("i_1v1")
    axes[0].axhline(1e-9 * i_row.max, color="r", ls="--", lw=0.8,
                    label=f"{i_row.max:g} nA at {i_row.voltage_v:g} V (spec row i_1v1)")
    axes[0].set(xlabel="VOUT (V)", ylabel="limiter current (A)", title="clamp I-V per trim code, tt 27 C (schematic)",
                ylim=(1e-9, 3e-3), xlim=(1.0, 2.2))
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].grid(True, which="both", alpha=0.3)
    for name, curves in curves_by_corner.items():
        cu = curves[code_nom]
        axes[1].semilogy(cu.v, np.maximum(cu.i, 1e-10), label=name)
    axes[1].axhline(dc.I_CLAMP, color="k", ls=":", lw=0.8)
    axes[1].axvline(spec.row("vout_max_0dbm").max, color="r", ls="--", lw=0.8)
    axes[1].set(xlabel="VOUT (V)", title=f"code {code_nom} over corners", ylim=(1e-9, 3e-3), xlim=(1.0, 2.2))
    axes[1].legend(fontsize=7)
    axes[1].grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def fig_hist(mc: dict, path: Path) -> None:
    u = np.array([r["v_clamp"][str(mc["nominal_code"])] for r in mc["rows"]])
    t = np.array([r["v_trimmed"] for r in mc["rows"]])
    fig, axes = plt.subplots(1, 2, figsize=(11, 3.8), sharex=True)
    bins = np.arange(min(u.min(), t.min()) - 0.01, max(u.max(), t.max()) + 0.01, 0.005)
    axes[0].hist(u, bins=bins, color="tab:orange")
    axes[0].set(title=f"untrimmed (code {mc['nominal_code']}), {mc['n']} MC dies, tt 27 C",
                xlabel=f"clamp VOUT at {1e6 * mc['i_clamp']:.0f} uA (V)", ylabel="dies")
    axes[1].hist(t, bins=bins, color="tab:blue")
    axes[1].set(title="after trim", xlabel=f"clamp VOUT at {1e6 * mc['i_clamp']:.0f} uA (V)")
    for ax in axes:
        ax.axvline(mc["target"], color="k", lw=0.8)
        ax.axvspan(spec.row("clamp_trimmed").min, spec.row("clamp_trimmed").max, color="g", alpha=0.12)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def fig_system(rows: list[dict], path: Path) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for corner in sorted({r["corner"] for r in rows}):
        rr = sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["pin_dbm_target"])
        axes[0].plot([r["pin_dbm"] for r in rr], [r["vout"] for r in rr], "o-", label=corner)
        axes[1].plot([r["pin_dbm"] for r in rr], [100 * r["pce"] for r in rr], "o-", label=corner)
    probe = BUILD / "results" / "probe_tt.json"
    if probe.is_file():
        lo, hi = spec.row("vout_max_0dbm").pin_range_dbm
        rr = [r for r in json.loads(probe.read_text()) if lo - 0.5 <= r["pin_dbm_target"] <= hi + 0.5]
        axes[0].plot([r["pin_dbm"] for r in rr], [r["vout"] for r in rr], "k--", lw=0.8, label="tt, no limiter")
    axes[0].axhline(spec.row("vout_max_0dbm").max, color="r", ls="--", lw=0.8)
    axes[0].axhline(spec.row("vout_m15dbm").min, color="r", ls=":", lw=0.8)
    axes[1].axhline(spec.row("pce_m15dbm").min, color="r", ls=":", lw=0.8)
    axes[0].set(xlabel="Pin (dBm)", ylabel="Vout (V)", title="rectifier + limiter: Vout")
    axes[1].set(xlabel="Pin (dBm)", ylabel="PCE (%)", title="rectifier + limiter: PCE (load RL only)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def fig_layout(limiter, path: Path) -> None:
    cell = limiter.gds().cell
    colors = {"nwell": "#cfe8cf", "pnpid": "#f4e3b5", "urpm": "#f2d0e6", "diff": "#66bb66", "tap": "#99cc99",
              "poly": "#d33", "li": "#9b59b6", "met1": "#3a7bd5", "met2": "#e67e22", "met3": "#16a085"}
    (x0, y0), (x1, y1) = cell.bounding_box()
    w = 9.0 if x1 - x0 > y1 - y0 else 7.0            # the figure follows the block's aspect
    fig, ax = plt.subplots(figsize=(w, min(max(w * (y1 - y0) / (x1 - x0) + 1.2, 3.5), 9.5)))
    for name, col in colors.items():
        lay, dt = pdk.LAYERS[name]
        for poly in cell.get_polygons(layer=lay, datatype=dt):
            ax.fill(*poly.points.T, color=col, alpha=0.55 if name.startswith("met") else 0.8, lw=0)
    for lab in cell.labels:
        ax.text(lab.origin[0] + 1.2, lab.origin[1], lab.text, fontsize=7, va="center")
    ax.set_aspect("equal")
    ax.set(xlabel="um", ylabel="um", title=f"{limiter.name} layout\n(poly red, li purple, met1 blue, met2 orange, met3 teal)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def circuit_text(cell) -> list[str]:
    return [
        "- Ladder of res_xhigh_po_0p69 units (L = %g um each, %d units at code 0): VOUT - trim groups (bit2 %d, "
        "bit1 %d, bit0 %d units, each shorted by a pfet_01v8 switch when its TRIM pin is low) - %d units - N - %d "
        "units - A - %d units - A2 - %d units - E; RG = %d units from N to VSS."
        % (cell.seg.l, cell.ladder_units(0), 4 * cell.lsb_units, 2 * cell.lsb_units, cell.lsb_units, cell.n_top,
           cell.n_mid, cell.n_x, cell.n_bot, cell.rg_units),
        "- Reference: Q1 pnp_05v5_W3p40L3p40 (emitter E, base and collector VSS) holds E at VEB; RG draws about "
        "N/RG through the upper ladder R1a, which multiplies VEB by alpha = 1 + R1a/RG (%.2f at code 4). "
        "Threshold, by hand: VOUT = alpha N + (R1a/R_x) X with N = E + X (R_mid + R_x + R_bot)/R_x, where the "
        "comparator forces X = V(A) - V(A2) = n VT ln(%d), a PTAT delta-VGS. A VEB multiplied by about 1.4 "
        "extrapolates to about 1.8 V at 0 K, so the clamp is flat near the %g V target (the first cell's F "
        "extrapolates to 2.3 V and falls 2.2 mV/K)." % (cell.alpha(4), cell.pair_ratio, dc.V_TARGET),
        "- Comparator: pfet_01v8_lvt pair, M1 %d x %g/%g (gate A) and M2 1 x %g/%g (gate A2), bodies on their "
        "common source S; nfet_01v8_lvt mirror %g/%g (diode on M1's side); pfet_01v8 tail %g/%g from VOUT with its "
        "gate at E (nearly off at %g V). Its input signal is the full delta-VGS (about 0.15 V), so an offset "
        "reaches VOUT times about 8, not times 50 as in the delta-VEB comparator of docs/limiter-tempco-study.md."
        % (cell.pair_ratio, cell.pair.w, cell.pair.l, cell.pair.w, cell.pair.l, cell.mirror.w, cell.mirror.l,
           cell.tail.w, cell.tail.l, dc.V_INVISIBLE),
        "- Shunt: nfet_01v8_lvt %d x %g/%g (drain VOUT, gate O = M2's drain): fail-safe, with VOUT too low for "
        "the tail or the mirror, M2 and MN2 leave O low and the shunt off." % (cell.shunt.fingers, cell.shunt.w,
                                                                             cell.shunt.l),
        "- Voltage stress: every device sits between VOUT and VSS, so no terminal pair exceeds VOUT."]


def open_points_text(cell) -> list[str]:
    return ["- Trim steps are nearly equal (the trim groups sit in R1a): the residual after trim is at most half "
            "a step, about 15 mV.",
            "- The clamp loop is under-damped at clamp onset (load-step table above): a 2 pF Miller capacitor from the "
            "comparator output O to VOUT (across the shunt) removes the ringing and cuts the first excursion about "
            "fivefold in the schematic study; it is not in the cell or the layout yet (next revision, then the "
            "system points again)."]


def _damping_verdict(rows) -> str:
    from afar.limiter import stability
    row, fails = spec.row("clamp_damping"), stability.damping_failures(rows)
    return (f"Spec row clamp_damping (zeta {row.limit_text}): " + ("PASS at every point." if not fails else
            f"**FAIL** at {len(fails)} of {len(rows)} points: "
            + ", ".join(f"{r.corner} {1e6 * r.i0:g} uA (zeta {r.zeta:.2f})" for r in fails) + "."))


def stability_section(pre: str) -> list[str]:
    """The clamp-loop step runs of afar.limiter.stability, when they have been made (build/results)."""
    from afar.limiter import stability
    path = BUILD / "results" / f"{pre}_step.json"
    if not path.is_file():
        return []
    rows = [stability.StepResult(**{k: r[k] for k in stability.StepResult.__dataclass_fields__})
            for r in json.loads(path.read_text())]
    worst = min(rows, key=lambda r: r.zeta)
    L = ["", "## Clamp loop: load step", "",
         "`python -m afar.limiter.stability --candidates` (schematic view, each corner's die at its 27 C trim code): the "
         "limiter alone on the rectifier's storage capacitor and RL, fed by an ideal current source (no source "
         "conductance: the least damping the rectifier could leave), starts at its DC operating point; the current "
         f"then steps up by {100 * stability.STEP_FRACTION:g} % and back. Damping is read from the swing ratio of "
         "successive extrema of the ringing (second-order equivalent; phase margin of that loop beside it).", "",
         stability.table(rows), "",
         f"Worst damping: zeta {worst.zeta:.2f} (phase-margin equivalent {worst.phase_margin_deg:.0f} deg) at "
         f"{worst.corner}, {1e6 * worst.i0:g} uA: the loop is stable at every point (the ringing decays), but under-"
         "damped at clamp onset, where the comparator output O and the ladder/pair-gate node A give two slow poles.",
         "", _damping_verdict(rows)]
    cand = BUILD / "results" / f"{pre}_step_candidates.json"
    if cand.is_file():
        cc = json.loads(cand.read_text())
        L += ["", f"Compensation candidates at that point (ideal capacitor added to the schematic; a sizing study for "
              "the next revision, not a signed-off view):", "",
              "| added element | first excursion (mV) | half-cycle decay | zeta | settling 5 % (us) |", "|---|---|---|---|---|"]
        L += [f"| {c['what']} (`{c['element']}`) | {1e3 * c['peak']:+.1f} | {c['decay']:.2f} | {c['zeta']:.2f} | "
              f"{1e6 * c['settle_s']:.1f} |" for c in cc]
    return L


def main() -> Path:
    REPORTS.mkdir(exist_ok=True)
    cell, pre = PairClampLimiter(), PREFIX
    corners = TEMP_CORNERS + PROCESS_CORNERS + TRIM_CORNERS
    corners += tuple(c for c in (pdk.Corner(p, t) for p in DIE_PROCESSES for t in DIE_TEMPS)
                     if c.name not in {k.name for k in corners})
    runs = dc.run_many(cell, corners=corners)
    curves = {c.name: r for c, r in zip(corners, runs)}
    ex = system.extracted_limiter(cell=cell.name)
    ext_curves = dc.run(cell, corner=pdk.TT, netlist=system.merge_series_resistors(ex)) if ex else None
    nom = calibrate.clamp_table(curves[pdk.TT.name])
    code_nom = calibrate.trim_code(lambda c: nom[c])[0]
    fig_iv(curves, REPORTS / f"{pre}_iv.png", code_nom)
    mc = calibrate.load(f"{pre}_mc") if (BUILD / "results" / f"{pre}_mc.json").is_file() else None
    if mc:
        fig_hist(mc, REPORTS / f"{pre}_mc_hist.png")
    sysrows = json.loads((BUILD / "results" / f"{pre}_system.json").read_text()) \
        if (BUILD / "results" / f"{pre}_system.json").is_file() else []
    if sysrows:
        fig_system(sysrows, REPORTS / f"{pre}_system.png")
    so = _signoff_summary(BLOCK, cell.name)
    fig_layout(cell, REPORTS / f"{pre}_layout.png")

    L = [f"# Shunt limiter `{cell.name}` (issue 6)", "",
         "Generated by `python -m afar.limiter.report` from build/results and cached ngspice runs. "
         f"Cell: `{type(cell).__module__}.{type(cell).__name__}` (pins VOUT VSS TRIM0 TRIM1 TRIM2); layout "
         f"`{LAYOUT}`; LEF `views/{cell.name}.lef`.", "",
         "## Circuit", ""] + circuit_text(cell) + ["",
         "## Clamp I-V and trim (tt 27 C, schematic view)", "", f"![I-V]({pre}_iv.png)", "",
         f"Clamp voltage = VOUT where the limiter sinks {1e6 * dc.I_CLAMP:.0f} uA (spec row clamp_trimmed; NOTES "
         "section 9: about the current that holds 0 dBm).", "",
         f"| code | TRIM2..0 | Vclamp (V) | step to next (mV) | I at {dc.V_INVISIBLE:g} V (nA) |", "|---|---|---|---|---|"]
    for c in CODES:
        step = f"{1e3 * (nom[c + 1] - nom[c]):.1f}" if c < 7 else ""
        L.append(f"| {c} | {c:03b} | {nom[c]:.4f} | {step} | {1e9 * curves[pdk.TT.name][c].i_at(dc.V_INVISIBLE):.1f} |")
    worst_i = max(curves[pdk.TT.name][c].i_at(dc.V_INVISIBLE) for c in CODES)
    i_row = spec.row("i_1v1")
    L += ["", f"Trim range {nom[0]:.3f} .. {nom[7]:.3f} V ({1e3 * (nom[7] - nom[0]):.0f} mV), steps "
          f"{1e3 * min(nom[c + 1] - nom[c] for c in CODES[:-1]):.0f} .. "
          f"{1e3 * max(nom[c + 1] - nom[c] for c in CODES[:-1]):.0f} mV, monotonic: "
          f"{calibrate.is_monotonic([nom[c] for c in CODES])}. Nominal code {code_nom}.", "",
          f"**Low-power invisibility:** worst code at VOUT = {dc.V_INVISIBLE:g} V, tt 27 C: {1e9 * worst_i:.1f} nA "
          f"(spec row i_1v1: {i_row.limit_text} nA, {i_row.brief}): "
          f"{'PASS' if calibrate.i_1v1_passes(worst_i) else '**FAIL**'}."]
    if ext_curves:
        ev = calibrate.clamp_table(ext_curves)
        L += [f"Extracted view (Magic, +C, series chains merged), tt 27 C: code {code_nom} clamps at "
              f"{ev[code_nom]:.4f} V (schematic {nom[code_nom]:.4f} V); I({dc.V_INVISIBLE:g} V) worst "
              f"{1e9 * max(ext_curves[c].i_at(dc.V_INVISIBLE) for c in CODES):.1f} nA."]
    L += ["", "Temperature and process, code %d (schematic):" % code_nom, "",
          f"| corner | V at 1 uA | V at 10 uA | V at {1e6 * dc.I_CLAMP:g} uA | V at 1 mA | I at {dc.V_INVISIBLE:g} V (nA) "
          "| I at 1.5 V (uA) |",
          "|---|---|---|---|---|---|---|"]
    for name, cu in curves.items():
        k = cu[code_nom]
        L.append(f"| {name} | {k.v_at(1e-6):.3f} | {k.v_at(1e-5):.3f} | {k.v_at(dc.I_CLAMP):.3f} | {k.v_at(1e-3):.3f} | "
                 f"{1e9 * k.i_at(dc.V_INVISIBLE):.1f} | {1e6 * k.i_at(1.5):.2f} |")
    if mc:
        u, t = mc["untrimmed"], mc["trimmed"]
        L += ["", "## Monte Carlo calibration", "", f"![MC]({pre}_mc_hist.png)", "",
              f"- {mc['n']} dies, seeds {mc['seeds'][0]}..{mc['seeds'][-1]} (fixed), tt models of the kit's `mc` "
              f"section at 27 C; switches: {mc['switches']}. {mc['distinct_dies']} of {mc['n']} dies distinct.",
              f"- Untrimmed (code {u['code']}): mean {u['mean']:.4f} V, sigma {1e3 * u['std']:.1f} mV, "
              f"range {u['min']:.4f} .. {u['max']:.4f} V.",
              f"- Trimmed (tester routine: force {1e6 * mc['i_clamp']:.0f} uA, binary search over the monotonic "
              f"codes, keep the closer bracketing code, <= 4 measurements): mean {t['mean']:.4f} V, sigma "
              f"{1e3 * t['std']:.1f} mV, range {t['min']:.4f} .. {t['max']:.4f} V, worst |V - {mc['target']:g}| "
              f"{1e3 * t['worst_dev']:.1f} mV. Spec row clamp_trimmed ({spec.row('clamp_trimmed').limit_text} V): "
              + (f"**FAIL**, seeds {', '.join(str(r['seed']) for r in calibrate.trim_window_failures(mc['rows']))}."
                 if calibrate.trim_window_failures(mc["rows"]) else "every die passes."),
              f"- Every die monotonic over the 8 codes: {mc['all_monotonic']}.",
              "- Code histogram: " + ", ".join(f"{c}: {sum(r['code'] == c for r in mc['rows'])}" for c in CODES)]
    bd_path = BUILD / "results" / f"{pre}_mc_breakdown.json"
    if bd_path.is_file():
        bd = json.loads(bd_path.read_text())
        first = next(iter(bd.values()))
        L += ["", f"What varies (code {first['code']}, seeds {first['seeds'][0]}..{first['seeds'][-1]}, 27 C, clamp at "
              f"{1e6 * dc.I_CLAMP:.0f} uA):", "", "| variation switched on | mean (V) | sigma (mV) |", "|---|---|---|"]
        L += [f"| {r['what']} | {r['mean']:.4f} | {1e3 * r['std']:.2f} |" for r in bd.values()]
        L += ["", "The kit's mismatch (MC_MM_SWITCH=1, set by our .param after the .lib line) is used as the kit "
              "defines it. Its process part does little in ngspice: the resistor and junction sigmas are written "
              "`{nominal} + MC_PR_SWITCH*GAUSS(0, rel, 1)`, and ngspice's GAUSS is relative to its first argument "
              "(0), so they are exactly 0 (tests/test_limiter_sim.py); the fets' global Vth sigmas exist only as "
              "commented Spectre `vary` lines. Those are switched on with the kit's own numbers, drawn once per die from "
              "its seed and written as plain numbers (afar.limiter.dc.process_draws: an AGAUSS .param would be drawn "
              "anew at every instance, i.e. act as unscaled per-device mismatch; tested)."]
    L += ["", "Trim at the process corners (27 C; the kit's corners are wider than its statistical sigmas):", "",
          "| corner | untrimmed (code %d) | picked code | trimmed |" % code_nom, "|---|---|---|---|"]
    for c in TRIM_CORNERS:
        v = calibrate.clamp_table(curves[c.name])
        k = calibrate.trim_code(lambda x: v[x])[0]
        L.append(f"| {c.name} | {v[code_nom]:.4f} | {k} | {v[k]:.4f} |")
    cold_t, hot_t = DIE_TEMPS[0], DIE_TEMPS[-1]
    vi = f"{dc.V_INVISIBLE:g} V"
    L += ["", f"A die as trimmed: the tester routine picks the code at 27 C ({1e6 * dc.I_CLAMP:.0f} uA); the die keeps "
          f"it. Clamp at {1e6 * dc.I_CLAMP:.0f} uA and the current at {vi} over temperature (schematic):", "",
          f"| process | code picked at 27 C | Vclamp 27 C | Vclamp {cold_t:g} C | Vclamp {hot_t:g} C | I({vi}) {cold_t:g} C "
          f"(nA) | I({vi}) {hot_t:g} C (nA) |", "|---|---|---|---|---|---|---|"]
    die_rows = []
    for proc in DIE_PROCESSES:
        v27 = calibrate.clamp_table(curves[pdk.Corner(proc, pdk.TT.temp_c).name])
        k = system.trimmed_code(pdk.Corner(proc, pdk.TT.temp_c), cell)     # the code the system points use
        cold, hot = curves[pdk.Corner(proc, cold_t).name][k], curves[pdk.Corner(proc, hot_t).name][k]
        die_rows.append((proc, k, v27[k], cold.v_at(dc.I_CLAMP), hot.v_at(dc.I_CLAMP), cold.i_at(dc.V_INVISIBLE),
                         hot.i_at(dc.V_INVISIBLE)))
        L.append("| %s | %d | %.3f | %.3f | %.3f | %.1f | %.1f |" % (die_rows[-1][:5] + (1e9 * die_rows[-1][5],
                                                                                    1e9 * die_rows[-1][6])))
    worst_hot = max(die_rows, key=lambda r: r[6])
    worst_cold = max(die_rows, key=lambda r: r[3])
    ff_hot = pdk.Corner("ff", hot_t)
    L += ["", f"As trimmed, the current at {vi} "
          + ("stays within" if calibrate.i_1v1_passes(worst_hot[6]) else "**exceeds**")
          + f" the spec row i_1v1 ({i_row.limit_text} nA; worst {1e9 * worst_hot[6]:.1f} nA, "
          f"{worst_hot[0]} {hot_t:g} C, code {worst_hot[1]}); an untrimmed code 0 die would draw "
          f"{1e9 * curves[ff_hot.name][0].i_at(dc.V_INVISIBLE):.1f} nA at ff {hot_t:g} C. Highest clamp of a trimmed "
          f"die over {cold_t:g}..{hot_t:g} C: "
          f"{max(worst_cold[3], max(r[4] for r in die_rows)):.3f} V at {1e6 * dc.I_CLAMP:.0f} uA (cold worst "
          f"{worst_cold[3]:.3f} V, {worst_cold[0]}, code {worst_cold[1]}; limit of the system row "
          f"{spec.row('vout_max_0dbm').limit_text} V)."]
    sys_row, v15_row, pce15_row = (spec.row(n) for n in ("vout_max_0dbm", "vout_m15dbm", "pce_m15dbm"))
    pin15 = v15_row.pin_dbm

    def fails_15(r) -> bool:
        """The -15 dBm rows (Vout, PCE) on a system point at their Pin."""
        return not (v15_row.passes(r["vout"]) and pce15_row.passes(100 * r["pce"]))
    sys_head = (f"| corner | code | Pin (dBm) | Vout (V) | clamp current (uA) | PCE (%) | Vout {sys_row.limit_text} | "
                f"{pin15:g} dBm: Vout {v15_row.limit_text}, PCE {pce15_row.limit_text} % |")
    if sysrows:
        trim = sysrows[0]["extra"].get("trim", "fixed")
        L += ["", "## System: rectifier + limiter", "", f"![system]({pre}_system.png)", "",
              f"Views: `{sysrows[0]['view']}` (rectifier schematic unless the view says extracted; the limiter's "
              f"Magic extraction with +C, series chains merged). Trim: {trim}; TRIM pins tied to VOUT/VSS. "
              "Unchanged rectifier bench (`simulate_point`); the limiter's internal nodes are pre-charged from its "
              "DC node table and carried from run to run, and where the clamp holds the output the point settles "
              "by continuation with the clamp's own time constant (afar.limiter.system). PCE counts the "
              f"{LOAD_OHMS / 1e3:g} kOhm load only (the clamp current is loss). Clamp current: the limiter's DC "
              "current at the settled Vout (same corner, code and netlist).", "",
              sys_head, "|---|---|---|---|---|---|---|---|"]
        lim_net = system.merge_series_resistors(ex) if ex else None
        ext_path = BUILD / "results" / f"{pre}_system_extracted.json"
        ext_rows = json.loads(ext_path.read_text()) if ext_path.is_file() else []
        for title, rows in (("", sysrows), ("Both cells extracted (rectifier reduced R+C as in its sign-off, limiter "
                                           "+C), the points run so far:", ext_rows)):
            if not rows:
                continue
            if title:
                L += ["", title + f" view `{rows[0]['view']}`.", "", sys_head, "|---|---|---|---|---|---|---|---|"]
            for r in sorted(rows, key=lambda r: (r["corner"], r["pin_dbm_target"])):
                row15 = ""
                if r["pin_dbm_target"] == pin15:
                    row15 = "**FAIL**" if fails_15(r) else "pass"
                corner = next(c for c in corners if c.name == r["corner"])
                k = r["extra"].get("code")
                i_cl = dc.run(cell, corner=corner, netlist=lim_net, codes=(k,))[k].i_at(r["vout"])
                L.append(f"| {r['corner']} | {k} | {r['pin_dbm']:+.2f} | {r['vout']:.3f} | {1e6 * i_cl:.1f} | "
                         f"{100 * r['pce']:.1f} | {'pass' if sys_row.passes(r['vout']) else '**FAIL**'} | {row15} |")
        sysrows = sysrows + ext_rows
    L += stability_section(pre)
    L += ["", "## Layout and sign-off", "", f"![layout]({pre}_layout.png)", ""]
    L += [f"- Sign-off {'clean' if so['clean'] else '**NOT CLEAN**'}: Magic DRC drc(full) {so['magic_errors']} "
          f"errors; KLayout sky130A_mr.drc (feol, beol, offgrid) {so['klayout_items']} items; {so['lvs']} "
          f"(property errors: {so['lvs_property_errors']}); {so['wells']}; area {so['area_um'][0]:g} x "
          f"{so['area_um'][1]:g} um.",
          "- Extracted devices: " + ", ".join(f"{m.replace('sky130_fd_pr__', '')} w={w:g} l={l:g}: {n}"
                                              for m, w, l, n in so["devices_layout"]),
          "- Primitives (own gdstk drawing, rules in pdk.RULES): res_xhigh_po_0p69 segment and serpentine "
          "(NPC, 66/13, URPM, PSDM drawn; the extracted name is res_xhigh_po_0p69 with l = 66/13 length), "
          "pnp_05v5_W3p40L3p40 drawn to the kit's fixed layout of that device on every layer "
          "(pdk.PNP_W3P40_GEOMETRY; tests/test_pnp_geometry.py compares it with the kit's GDS layer by layer, "
          "issue 17), pfet_01v8 (the shared MOS core without LVTN); each DRC-clean in both decks and LVS-clean "
          "(tests/test_limiter_signoff.py, tests/test_pnp_geometry.py).", ""]
    (t_lo, tm), (t_mid, t27), (t_hi, t85) = ((c.temp_c, curves[c.name][code_nom].v_at(dc.I_CLAMP)) for c in TEMP_CORNERS)
    fails = [r for r in sysrows if not sys_row.passes(r["vout"]) or (r["pin_dbm_target"] == pin15 and fails_15(r))]
    missing = [f"{c} {p:+.0f} dBm" for c in system.SYSTEM_CORNERS
               for p in (system.SYSTEM_PINS if c == pdk.TT.name else system.CORNER_PINS)
               if not any(r["corner"] == c and r["pin_dbm_target"] == p for r in sysrows)]
    L += ["## Open points", "",
          f"- Temperature: the clamp at {1e6 * dc.I_CLAMP:.0f} uA (tt, code {code_nom}) is {tm:.3f} / {t27:.3f} / "
          f"{t85:.3f} V at {t_lo:g} / {t_mid:g} / {t_hi:g} C: {1e3 * (t85 - tm) / (t_hi - t_lo):.2f} mV/K over "
          f"{t_lo:g}..{t_hi:g} C ({1e3 * (t27 - tm) / (t_mid - t_lo):.2f} below {t_mid:g} C, "
          f"{1e3 * (t85 - t27) / (t_hi - t_mid):.2f} above).",
          "- System rows failing: " + (", ".join(f"{r['corner']} {r['pin_dbm_target']:+.0f} dBm ({r['vout']:.3f} V, {r['view']})"
                                                for r in fails) or "none") + ".",
          "- System points missing (did not converge or not run): " + (", ".join(missing) or "none") + ".",
          f"- The clamp current the trim uses ({1e6 * dc.I_CLAMP:.0f} uA) is checked by the settled "
          f"{sys_row.pin_range_dbm[1]:g} dBm system points (the clamp current column), where they have run."]
    L += open_points_text(cell) + [""]
    path = REPORTS / f"{pre}.md"
    path.write_text("\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    print(main())
