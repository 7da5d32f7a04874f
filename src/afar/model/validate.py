"""Region model against ngspice: writes reports/model_validation.md and Fig. 3-style PNGs.

    python -m afar.model.validate [--corner tt_27C]

Uses whatever points afar.model.sim_grid has finished (run that first, in the background); points outside
spec [models].region_model_vout_error are listed (outside()), none dropped. The model is evaluated at each point's
measured delivered power.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                 # noqa: E402

from afar import pdk, spec                              # noqa: E402
from afar.benches.runner import BUILD                  # noqa: E402
from afar.model import sim_grid                         # noqa: E402
from afar.model.region_model import model_for           # noqa: E402

REPORTS = Path(__file__).resolve().parents[3] / "reports"
TOL = spec.models().region_model_vout_error     # |model / ngspice - 1| a grid point may have
CURVE_PINS = np.arange(-24.0, -6.0 + 1e-9, 0.5)
REF = "wei2011_differential_rf_frontend_gen2.txt"


def compare(points: list[dict], corner: pdk.Corner) -> list[dict]:
    rows, models = [], {}
    for r in points:
        if not r["ok"]:
            rows.append(dict(r, vo_model=np.nan, pce_model=np.nan, err=np.nan, err_paper=np.nan))
            continue
        key = (r["stages"], r["wl_p"], r["load_ohms"])
        m = models.setdefault(key, model_for(*key, corner))
        pt = m.at_pin(r["pin_dbm"])
        paper = model_for(*key, corner).at_pin(r["pin_dbm"], paper_offset=True)
        rows.append(dict(r, vo_model=pt.vout, pce_model=pt.pce, err=pt.vout / r["vout"] - 1,
                         err_paper=paper.vout / r["vout"] - 1))
    return rows


def outside(points: list[dict]) -> list[dict]:
    """The gate: compared points (compare()) whose Vout error |model / ngspice - 1| exceeds spec
    [models].region_model_vout_error; a NaN error (a compared point without a number) is outside too."""
    return [r for r in points if r["ok"] and not abs(r["err"]) <= TOL]


def _families():
    n0, wl0, rl0 = sim_grid.DEFAULT
    return [
        ("N", "stages", [(n, wl0, rl0) for n in sim_grid.STAGES], lambda k: f"N={k[0]}"),
        ("WL", "wl_p", [(n0, w, rl0) for w in sim_grid.WL_P], lambda k: f"W/L={k[1]:g}"),
        ("RL", "load_ohms", [(n0, wl0, r) for r in sim_grid.LOADS], lambda k: f"RL={k[2] / 1e3:g}k"),
    ]


def plot(rows: list[dict], corner: pdk.Corner, out: Path) -> list[Path]:
    paths = []
    for tag, _, keys, label in _families():
        fig, (ax_v, ax_e) = plt.subplots(1, 2, figsize=(10, 4))
        for k, color in zip(keys, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
            pts = model_for(*k, corner).sweep(CURVE_PINS)
            ax_v.plot(CURVE_PINS, [p.vout for p in pts], color=color, label=f"{label(k)} model")
            ax_e.plot(CURVE_PINS, [100 * p.pce for p in pts], color=color, label=f"{label(k)} model")
            sim = [r for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == k and r["ok"]]
            ax_v.plot([r["pin_dbm"] for r in sim], [r["vout"] for r in sim], "o", color=color, mfc="none",
                      label=f"{label(k)} ngspice")
            ax_e.plot([r["pin_dbm"] for r in sim], [100 * r["pce"] for r in sim], "o", color=color, mfc="none")
        ax_v.set(xlabel="Pin (dBm, delivered)", ylabel="Vo (V)", title=f"Vo vs Pin, varying {tag}")
        ax_e.set(xlabel="Pin (dBm, delivered)", ylabel="PCE (%)", title=f"PCE vs Pin, varying {tag}")
        for ax in (ax_v, ax_e):
            ax.grid(alpha=0.3)
        ax_v.legend(fontsize=7)
        fig.tight_layout()
        path = out / f"model_validation_{tag}.png"
        fig.savefig(path, dpi=110)
        plt.close(fig)
        paths.append(path)
    return paths


def pins_of(rows: list[dict], key) -> set:
    return {r["pin_target"] for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == tuple(key) and r["ok"]}


def coverage(rows: list[dict]) -> str:
    """Which target Pins each configuration has (ok points), grouped by Pin set."""
    by_set: dict[tuple, list] = {}
    for k in sorted({(r["stages"], r["wl_p"], r["load_ohms"]) for r in rows}):
        pins = tuple(sorted({r["pin_target"] for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == k and r["ok"]}))
        by_set.setdefault(pins, []).append(k)
    parts = []
    for pins, keys in sorted(by_set.items(), key=lambda kv: -len(kv[1])):
        what = "every other configuration" if len(keys) > 18 else ", ".join(
            f"N{n} W/L{w:g} RL{r / 1e3:g}k" for n, w, r in keys)
        parts.append(f"{len(keys)} at Pin = {', '.join(f'{p:g}' for p in pins) or 'none'} dBm ({what})")
    return "; ".join(parts)


def plot_grid(rows: list[dict], corner: pdk.Corner, out: Path) -> list[Path]:
    """Every configuration: Vo (and PCE) versus Pin, one panel per (N, W/L), one colour per RL."""
    paths = []
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    curves = {}
    for n in sim_grid.STAGES:
        for w in sim_grid.WL_P:
            for r in sim_grid.LOADS:
                curves[(n, w, r)] = model_for(n, w, r, corner).sweep(CURVE_PINS)
    for qty, ylabel, scale in (("vout", "Vo (V)", 1.0), ("pce", "PCE (%)", 100.0)):
        fig, axes = plt.subplots(len(sim_grid.STAGES), len(sim_grid.WL_P), figsize=(14, 9), sharex=True)
        for i, n in enumerate(sim_grid.STAGES):
            for j, w in enumerate(sim_grid.WL_P):
                ax = axes[i][j]
                for r, color in zip(sim_grid.LOADS, colors):
                    k = (n, w, r)
                    ax.plot(CURVE_PINS, [scale * getattr(p, qty) for p in curves[k]], color=color,
                            label=f"RL={r / 1e3:g}k model")
                    sim = [x for x in rows if (x["stages"], x["wl_p"], x["load_ohms"]) == k and x["ok"]]
                    bad = outside(sim)
                    ax.plot([x["pin_dbm"] for x in sim], [scale * x[qty] for x in sim], "o", color=color,
                            mfc="none", label=f"RL={r / 1e3:g}k ngspice")
                    if bad:
                        ax.plot([x["pin_dbm"] for x in bad], [scale * x[qty] for x in bad], "x", color="k", ms=9)
                ax.set_title(f"N={n}, PMOS W/L={w:g}", fontsize=9)
                ax.grid(alpha=0.3)
                if i == len(sim_grid.STAGES) - 1:
                    ax.set_xlabel("Pin (dBm, delivered)")
                if j == 0:
                    ax.set_ylabel(ylabel)
        axes[0][0].legend(fontsize=6)
        fig.suptitle(f"Region model (lines) vs ngspice (markers; x = outside {100 * TOL:.0f} % on Vo), {corner.name}")
        fig.tight_layout()
        path = out / f"model_validation_grid_{qty}.png"
        fig.savefig(path, dpi=90)
        plt.close(fig)
        paths.append(path)
    return paths


def _peak(pins, pce):
    k = int(np.argmax(pce))
    edge = " (window edge)" if k in (0, len(pins) - 1) else ""
    return f"{100 * pce[k]:.1f} % at {pins[k]:+.1f} dBm{edge}"


def trends(rows: list[dict], corner: pdk.Corner) -> list[str]:
    """Peak PCE and its Pin per configuration of each family, ngspice (its own Pin grid) and model."""
    lines = ["## Trends (Wei section II.C)", "",
             "| family | configuration | ngspice peak PCE | model peak PCE (at the ngspice Pins) | model peak PCE (-32..-4 dBm) |",
             "|---|---|---|---|---|"]
    wide = np.arange(-32.0, -4.0 + 1e-9, 0.5)
    for tag, _, keys, label in _families():
        for k in keys:
            sim = sorted((r for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == k and r["ok"]),
                         key=lambda r: r["pin_dbm"])
            if not sim:
                continue
            spins = np.array([r["pin_dbm"] for r in sim])
            mw = model_for(*k, corner).sweep(wide)
            lines.append(f"| {tag} | {label(k)} | {_peak(spins, [r['pce'] for r in sim])} | "
                         f"{_peak(spins, [r['pce_model'] for r in sim])} | "
                         f"{_peak(wide, [p.pce for p in mw])} |")
    n0, wl0, rl0 = sim_grid.DEFAULT
    sim_peak = {}
    for n in sim_grid.STAGES:
        sim = [r for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == (n, wl0, rl0) and r["ok"]]
        if sim:
            sim_peak[n] = max(r["pce"] for r in sim)
    if len(sim_peak) == len(sim_grid.STAGES):
        rising = all(sim_peak[a] < sim_peak[b] for a, b in zip(sim_grid.STAGES, sim_grid.STAGES[1:]))
        lines += ["", "Peak PCE versus N, ngspice: " + ", ".join(f"N={n} {100 * v:.1f} %" for n, v in sim_peak.items())
                  + ".",
                  ("**Finding:** peak PCE *rises* with N here, where the brief expects it to fall (Wei Fig. 3(b); "
                   f"the argument is in {REF}, section II.C). Wei gives two causes, and this cell and bench remove both: "
                   "(1) the N stages' parallel input lowers Vp, but this bench defines Pin as the power delivered under "
                   "an ideal conjugate match, so a lower input resistance costs no power; (2) the body effect raises "
                   "the NMOS threshold in the higher stages, but here every stage's NMOS sits in its own deep n-well "
                   "with the body on its source and every PMOS body on its own stage output, so all stages are alike. "
                   "What is left is the load: each stage carries the same Io at Vo/N, i.e. works into RL/N, and a lower "
                   "load gives a higher peak (RL family above; stage-scaling table below). The model shows the same "
                   "ordering; the tests pin the trend that holds here."
                   + (" The N = 1 ngspice peak lies below the lowest Pin simulated (window edge), so its figure is a "
                      "lower bound; the model puts it at the value in the last column."
                      if any("window edge" in l and "| N | N=1 |" in l for l in lines) else "")
                   if rising else "Peak PCE falls with N, as in Wei's Fig. 3(b).")]
    lines += ["", "Stage scaling, ngspice (each of N identical stages carries Io at Vo/N, i.e. works into RL/N, and "
              "takes Pin/N: an N-stage rectifier at (RL, Pin) should match N = 1 at (RL/N, Pin - 10 log N)):", "",
              "| N, RL, Pin | PCE | N = 1, RL/N, Pin - 10 log N | PCE | Vo/N vs Vo(N=1) |", "|---|---|---|---|---|"]
    for r in sorted((r for r in rows if r["ok"] and r["stages"] > 1), key=lambda r: (r["stages"], r["wl_p"], r["load_ohms"], r["pin_target"])):
        pin1 = r["pin_target"] - 10 * np.log10(r["stages"])
        one = next((x for x in rows if x["ok"] and x["stages"] == 1 and x["wl_p"] == r["wl_p"]
                    and abs(x["load_ohms"] - r["load_ohms"] / r["stages"]) < 1 and abs(x["pin_target"] - pin1) < 0.05), None)
        if one:
            lines.append(f"| N={r['stages']} W/L={r['wl_p']:g}, {r['load_ohms'] / 1e3:g}k, {r['pin_dbm']:.1f} dBm | "
                         f"{100 * r['pce']:.1f} % | {one['load_ohms'] / 1e3:g}k, {one['pin_dbm']:.1f} dBm | "
                         f"{100 * one['pce']:.1f} % | {r['vout'] / r['stages']:.3f} V vs {one['vout']:.3f} V |")
    lines += ["", "Vo versus RL at fixed Pin (N = 2, W/L = 70), ngspice:", ""]
    pins_rl = sorted({r["pin_target"] for r in rows if r["ok"] and (r["stages"], r["wl_p"]) == (n0, wl0)})
    for pin in pins_rl:
        vals = []
        for rl in sim_grid.LOADS:
            r = next((r for r in rows if (r["stages"], r["wl_p"], r["load_ohms"]) == (n0, wl0, rl)
                      and r["pin_target"] == pin and r["ok"]), None)
            vals.append(f"{r['vout']:.3f}" if r else "-")
        lines.append(f"- {pin:+.0f} dBm: " + ", ".join(f"RL {rl / 1e3:g}k {v} V" for rl, v in zip(sim_grid.LOADS, vals)))
    return lines + [""]


def report(rows: list[dict], pngs: list[Path], corner: pdk.Corner) -> str:
    ok = [r for r in rows if r["ok"]]
    failed = [r for r in rows if not r["ok"]]
    errs = np.array([abs(r["err"]) for r in ok])
    worst = ok[int(np.argmax(errs))] if ok else None
    out = outside(ok)
    cfgs = sorted({(r["stages"], r["wl_p"], r["load_ohms"]) for r in rows})
    all_cfgs = [(n, w, r) for n in sim_grid.STAGES for w in sim_grid.WL_P for r in sim_grid.LOADS]
    lines = [
        "# Region model vs ngspice (cross-coupled rectifier)",
        "",
        f"Model: `afar.model.region_model` ({REF}, sections II.A-B, with the simplifications in its docstring); "
        f"device figures extracted from the kit by `afar.model.device_params`. Reference: settled ngspice "
        f"transients (`afar.benches.rectifier_tran`, Pin = delivered power) from `afar.model.sim_grid`, corner {corner.name}.",
        "NMOS W/L = PMOS W/L / 2.5 (the default cell's ratio, 70 : 28); L = 0.35 um PMOS, 0.15 um NMOS.",
        "The device figures are extracted at the finger width each size uses (PMOS 7 fingers, NMOS 2): the kit's "
        "models are binned in W, and one 5 um extraction for every size left the low-power points up to +17 % high "
        "(the previous revision of this report): at 3.5 um the PMOS weak-inversion current is ~2-3x what the 5 um "
        "fit gives, so the reverse conduction at low drive was underestimated.",
        "",
        f"Generated by `python -m afar.model.validate`. {len(ok)} points compared over {len(cfgs)} configurations"
        + (f"; {len(failed)} ngspice points failed (listed below)." if failed else "."),
        "",
        "## Summary",
        "",
    ]
    if worst:
        lines += [
            f"- Vo error (model/sim - 1): median {100 * np.median(errs):.1f} %, 90th percentile "
            f"{100 * np.percentile(errs, 90):.1f} %, worst {100 * worst['err']:+.1f} % at N={worst['stages']}, "
            f"W/L={worst['wl_p']:g}, RL={worst['load_ohms'] / 1e3:g} kOhm, Pin={worst['pin_dbm']:.1f} dBm "
            f"(sim {worst['vout']:.3f} V, model {worst['vo_model']:.3f} V).",
            f"- Points outside {100 * TOL:.0f} %: {len(out)} of {len(ok)}"
            + (" (" + "; ".join(f"N={r['stages']} W/L={r['wl_p']:g} RL={r['load_ohms'] / 1e3:g}k "
                                f"{r['pin_dbm']:.1f} dBm {100 * r['err']:+.1f} %" for r in out) + ")." if out else "."),
            f"- Coverage: {len(cfgs)} of {len(sim_grid.STAGES) * len(sim_grid.WL_P) * len(sim_grid.LOADS)} "
            "N x W/L x RL configurations have points (`afar.model.sim_grid --grid full`, resumable); "
            + coverage(rows) + ".",
            f"- Short of the acceptance (several Pins from -22 to -8 dBm for every configuration): "
            f"{sum(1 for k in all_cfgs if len(pins_of(rows, k)) < 3)} of {len(all_cfgs)} configurations have fewer "
            "than three settled ngspice Pins (not yet run, or failed: listed below). Settled points are kept in "
            "`reports/model_grid_points.jsonl` (committed; sim_grid skips them), so a fresh machine resumes with "
            "`AFAR_JOBS=2 python -m afar.model.sim_grid --grid full --pins -22 -15 -8`, then "
            "`--grid star --pins -19 -16 -13 -10` for the families' middle points. N = 3 points at <= -19 dBm are "
            "settled by projecting every storage node to its steady state (`afar.model.grid_settle`; the bench's "
            "Vout secant did not settle the -22 dBm ones within 10 runs: the X/Y and inner-stage levels relax as "
            "slowly as Vout); the settling criterion is the bench's.",
            f"- With the paper's fixed X/Y offset Vo1/2 instead of the solved one (`paper_offset=True`): Vo error "
            f"median {100 * np.median([abs(r['err_paper']) for r in ok]):.1f} %, worst "
            f"{100 * max(abs(r['err_paper']) for r in ok):.0f} %.",
            f"- PCE difference (model - sim): worst {100 * max((r['pce_model'] - r['pce'] for r in ok), key=abs):+.1f} points.",
        ]
    lines += [""] + trends(rows, corner)
    flows = sorted((BUILD / "model" / "design_flow").glob(f"{corner.name}_*.json")) \
        if (BUILD / "model" / "design_flow").is_dir() else []
    if flows:
        lines += ["## Design flow (`python -m afar.model.design_flow`, Wei section II.C) confirmed in ngspice", "",
                  "| sensitivity (dBm) | RL (kOhm) | N | PMOS W/L | Vo model (V) | Vo ngspice (V) | PCE model (%) | PCE ngspice (%) |",
                  "|---|---|---|---|---|---|---|---|"]
        for f in flows:
            d = json.loads(f.read_text())
            sim = (f"{d['vout_sim']:.3f} | ", f"{100 * d['pce_sim']:.1f}") if "vout_sim" in d else ("- | ", "-")
            lines.append(f"| {d['sensitivity_dbm']:+.0f} | {d['load_ohms'] / 1e3:g} | {d['stages']} | {d['wl_p']:g} | "
                         f"{d['vout_model']:.3f} | {sim[0]}{100 * d['pce_model']:.1f} | {sim[1]} |")
        for f in flows:
            d = json.loads(f.read_text())
            if d.get("steps"):
                lines += ["", f"Steps for {d['sensitivity_dbm']:+.0f} dBm, {d['load_ohms'] / 1e3:g} kOhm "
                          "(W/L candidates in step 4; NMOS at W/L / 2.5):", "", "```"] + d["steps"] + ["```"]
        lines.append("")
    bench = BUILD / "model" / "benchmark.json"
    if bench.is_file():
        d = json.loads(bench.read_text())
        lines += ["## Benchmark (`python benchmarks/model_vs_spice.py`, one run)", "",
                  f"Cell N={d['stages']}, W/L={d['wl']:g}, RL={d['rl'] / 1e3:g} kOhm at {d['pin']:g} dBm. "
                  f"Model point, warm (sweep neighbour): {1e3 * d['t_model']:.2f} ms; cold (first of a sweep): "
                  f"{1e3 * d['t_cold']:.2f} ms. One settled ngspice transient ({d['cycles']} cycles, pre-charged "
                  f"to the settled output): {d['t_spice']:.1f} s. Ratio: **{d['t_spice'] / d['t_model']:.0f}x** warm, "
                  f"{d['t_spice'] / d['t_cold']:.0f}x cold (target >= 1000x). A full bench point needs "
                  "several such transients (power search and settling), so the real ratio is larger. One run, on the machine "
                  "that wrote this report, with other simulations running beside it; ngspice runs one OpenMP thread "
                  "(num_threads in its .spiceinit: with ngspice's default of two threads, parallel runs spun against "
                  "each other and an earlier report measured 55 s for this transient, which inflated the ratio).", ""]
    lines += ["", "## Figures (model lines, ngspice markers; cf. Wei Fig. 3(a)-(f))", ""]
    lines += [f"![{p.stem}]({p.name})" for p in pngs]
    lines += ["", "## All points", "",
              "| N | PMOS W/L | RL (kOhm) | Pin (dBm) | Vo sim (V) | Vo model (V) | error | PCE sim (%) | PCE model (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["stages"], r["wl_p"], r["load_ohms"], r["pin_target"])):
        if not r["ok"]:
            lines.append(f"| {r['stages']} | {r['wl_p']:g} | {r['load_ohms'] / 1e3:g} | {r['pin_target']:.0f} | "
                         f"failed | | | | |")
            continue
        flag = f" **>{100 * TOL:.0f} %**" if outside([r]) else ""
        lines.append(f"| {r['stages']} | {r['wl_p']:g} | {r['load_ohms'] / 1e3:g} | {r['pin_dbm']:.1f} | "
                     f"{r['vout']:.3f} | {r['vo_model']:.3f} | {100 * r['err']:+.1f} %{flag} | "
                     f"{100 * r['pce']:.1f} | {100 * r['pce_model']:.1f} |")
    if failed:
        lines += ["", "## Failed ngspice points", ""]
        lines += [f"- N={r['stages']} W/L={r['wl_p']:g} RL={r['load_ohms'] / 1e3:g}k {r['pin_target']:.0f} dBm: "
                  f"{r['error'][:200]}" for r in failed]
    return "\n".join(lines) + "\n"


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_27C")
    args = ap.parse_args(argv)
    corner = pdk.Corner.parse(args.corner)
    points = sim_grid.load_points(corner)
    if not points:
        raise SystemExit("no ngspice points yet: run `AFAR_JOBS=3 python -m afar.model.sim_grid` first")
    rows = compare(points, corner)
    REPORTS.mkdir(exist_ok=True)
    pngs = plot(rows, corner, REPORTS) + plot_grid(rows, corner, REPORTS)
    (REPORTS / "model_validation.md").write_text(report(rows, pngs, corner))
    print(f"wrote {REPORTS / 'model_validation.md'} ({len(rows)} points)")


if __name__ == "__main__":
    main()
