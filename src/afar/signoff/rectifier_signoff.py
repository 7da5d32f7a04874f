"""Sign off the two-stage cross-coupled rectifier: GDS, Magic + KLayout DRC, netgen LVS, R+C extraction,
the extracted netlist simulated at the corners, and a report with the spec table side by side.

python -m afar.signoff.rectifier_signoff [--short]
  -> views/cc_rect_n2.lef, build/results/cc_rect_n2_{area,extracted}.json, reports/cc_rect_n2_signoff.md + PNG
Exit status 1 when DRC, LVS or the device list is not clean.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from afar import pdk, spec
from afar.benches import characterise, ci_points
from afar.benches.rectifier_tran import BenchSettings, simulate_point
from afar.benches.runner import BUILD, SimulationError, run_parallel
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.reports.plots import vout_pce_vs_pin
from afar.signoff import reduction, spec_check
from afar.signoff.plate_resistance import summary as resistance_summary
from afar.signoff.plate_resistance import storage_problems, terminal_resistances
from afar.signoff.check import signed_block

ROOT = Path(__file__).resolve().parents[3]
REPORTS, VIEWS = ROOT / "reports", ROOT / "views"
# Every spec corner at the rows' Pins (the point rows and each sweep row's worst-case Pin, 0 dBm for ripple);
# tt also gets the points of the curves. An extracted point costs 5-30 min of one core.
EXTRACTED_PINS = spec.row_pins()
EXTRACTED_CURVE_PINS_TT = (-22.0, -19.0, -12.0, -7.0)
EXTRACTED_VOUT_GUESS = 0.85             # first pre-charge of an extracted point, as a fraction of the schematic's Vout
EXTRACTED_DRIVE_GUESS = 0.9             # its first drive, as a fraction of the schematic's (a warm start, not a result)
DC_NETS = ("VSS", "V1", "VOUT")          # nets whose plates and device terminals the report gives resistances of
RESISTANCE_BEFORE = REPORTS / "cc_rect_n2_plate_resistance_before.json"   # the layout before issue 15, measured


def layout_png(gds: Path, png: Path) -> Path:
    script = Path(__file__).parent / "klayout" / "layout_png.py"
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={png}",
                    "-rd", f"lyp={pdk.klayout_lyp()}"], check=True, capture_output=True, timeout=300)
    if not png.is_file():
        raise RuntimeError(f"KLayout wrote no picture {png}")
    return png


def guess_from(points: list[dict], corner: str, pin: float) -> tuple[tuple[float, float], dict | None] | None:
    """Warm start from the schematic's settled point: its drive, and its storage nodes' end state as the first
    pre-charge, scaled to EXTRACTED_VOUT_GUESS of its Vout; EXTRACTED_DRIVE_GUESS of its drive (the layout draws the
    same power at 85-100 % of the schematic's drive and gives 78-94 % of its Vout at the CI points, issue 15's run)."""
    for p in points:
        if p["corner"] == corner and abs(p["pin_dbm_target"] - pin) < 0.1:
            return ((EXTRACTED_DRIVE_GUESS * p["amplitude"], EXTRACTED_VOUT_GUESS * p["vout"]),
                    (p.get("extra") or {}).get("end_state"))
    return None


def simulate_extracted(cell, netlist: str, jobs) -> list[dict]:
    """Settle each (corner, Pin) job on the extracted netlist; failures are kept as error records."""
    schem = []
    for name in (f"{cell.name}_schematic", f"{cell.name}_schematic_short"):
        try:
            schem += characterise.valid(characterise.load(name))
        except FileNotFoundError:
            pass
    settings = BenchSettings()

    def one(job):
        corner, pin = job
        guess, state = guess_from(schem, corner.name, pin) or (characterise.first_guess(pin, settings), None)
        try:
            return simulate_point(cell, corner, pin, settings, netlist, "extracted", guess, state0=state).as_dict()
        except SimulationError as exc:   # reported, not dropped
            return {"cell": cell.name, "corner": corner.name, "view": "extracted", "pin_dbm_target": pin,
                    "error": str(exc)}
    return run_parallel(one, list(jobs), what=f"{cell.name} extracted points", label=lambda j: f"{j[0].name} {j[1]:+g} dBm")


def resistance_table(after: list[dict], before: list[dict]) -> str:
    """Plate and device-terminal resistance to the pin (or the internal net's label), this layout beside the
    layout before issue 15."""
    old = {(r["group"], r["terminal"], r["net"]): r for r in before}
    rows = ["| device (nets) | terminal | net | count | ohm to pin, before | ohm to pin, now |", "|---|---|---|---|---|---|"]
    for r in after:
        b = old.get((r["group"], r["terminal"], r["net"]))
        span = lambda x: f"{x['min_ohms']:.2f} .. {x['max_ohms']:.2f}"
        rows.append(f"| {r['group']} | {r['terminal']} | {r['net']} | {r['count']} | {span(b) if b else '—'} | {span(r)} |")
    return "\n".join(rows)


def replay_points(points: list[dict], short: bool) -> list[dict]:
    """The settled points the reduction is measured at: every point at a row Pin (every spec corner), or in the CI
    form the ripple row's worst case (spec [ci.worst])."""
    if short:
        w = spec.ci_worst("ripple")
        return [p for p in points if p["corner"] == w.corner.name and abs(p["pin_dbm_target"] - w.pin_dbm) < 0.01]
    return [p for p in points if any(abs(p["pin_dbm_target"] - pin) < 0.01 for pin in EXTRACTED_PINS)]


def side_by_side(schem: list[dict], ext: list[dict], corners: list[str]) -> str:
    rows = ["| corner | Pin (dBm) | Vout sch (V) | Vout ext (V) | loss (mV) | PCE sch (%) | PCE ext (%) | loss (points) | ripple ext (mV) | Q ext |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for e in sorted(ext, key=lambda p: (p["corner"], p["pin_dbm_target"])):
        s = next((p for p in schem if p["corner"] == e["corner"]
                  and abs(p["pin_dbm_target"] - e["pin_dbm_target"]) < 0.1), None)
        sv = f"{s['vout']:.3f}" if s else "—"
        sp = f"{100 * s['pce']:.1f}" if s else "—"
        lv = f"{1e3 * (s['vout'] - e['vout']):.0f}" if s else "—"
        lp = f"{100 * (s['pce'] - e['pce']):.1f}" if s else "—"
        rows.append(f"| {e['corner']} | {e['pin_dbm']:.2f} | {sv} | {e['vout']:.3f} | {lv} | {sp} | "
                    f"{100 * e['pce']:.1f} | {lp} | {1e3 * e['ripple']:.2f} | {e['q_lmatch']:.1f} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--short", action="store_true", help="CI form: the spec's CI corners at the point rows' Pins, "
                    "and the ripple row at its CI worst point, each started from its committed settled state "
                    "(afar.benches.ci_points; a stale one is an error naming `make fixtures`)")
    ap.add_argument("--pins", default=None, help="comma-separated Pin list (dBm) at every corner (default: spec points and 0 dBm)")
    ap.add_argument("--no-curves", action="store_true", help="skip the extra tt points of the curves")
    ap.add_argument("--report-only", action="store_true", help="sign off the layout again (DRC, LVS, extraction) "
                    "but read the extracted points and the reduction replays of the last run instead of simulating")
    args = ap.parse_args(argv)
    pdk.check_tools(("ngspice", "magic", "netgen", "klayout"))
    t0 = time.time()
    cell = CrossCoupledRectifier()
    work = BUILD / "signoff" / cell.name
    signed = signed_block(cell)                # once per process: the tests that read it share it
    block, res, netlist, counts, full = signed.block, signed.signoff, signed.netlist, signed.counts, signed.full
    print(res)
    if not args.short:                   # CI's short form writes no tracked file
        VIEWS.mkdir(exist_ok=True)
        (VIEWS / f"{cell.name}.lef").write_text(cell.lef())
    area_mm2 = block.area_um2 / 1e6
    characterise.RESULTS.mkdir(parents=True, exist_ok=True)
    (characterise.RESULTS / f"{cell.name}_area.json").write_text(json.dumps({"area_mm2": area_mm2}))
    terminals = terminal_resistances(full, cell.name, DC_NETS)
    resistances = resistance_summary(terminals)
    (characterise.RESULTS / f"{cell.name}_terminal_resistance.json").write_text(json.dumps(resistances, indent=1))
    ex = spec.extraction(cell)
    t_layout = time.time() - t0
    corners = spec.corners("ci") if args.short else spec.corners("spec")
    pins = characterise.SHORT_PINS if args.short else EXTRACTED_PINS
    if args.pins:
        pins = tuple(float(v) for v in args.pins.split(","))
    jobs = characterise.ci_jobs() if args.short and not args.pins else [(c, p) for c in corners for p in pins]
    if not (args.short or args.no_curves):
        jobs += [(pdk.TT, p) for p in EXTRACTED_CURVE_PINS_TT]
    name = f"{cell.name}_extracted" + ("_short" if args.short else "")
    if args.report_only:
        records = characterise.load(name)
    elif args.short and not args.pins:          # CI's points start from their committed settled states
        records = ci_points.sweep_records(ci_points.bench(f"{cell.name}_extracted"), netlist, cell)
        characterise.save_dicts(records, name)
    else:
        records = simulate_extracted(cell, netlist, jobs)
        characterise.save_dicts(records, name)
    points = characterise.valid(records)
    for p in records:
        if "error" in p:
            print(f"FAILED POINT {p['corner']} {p['pin_dbm_target']} dBm: {p['error'][:300]}")
    print(f"layout + sign-off {t_layout:.0f} s; extracted corners {time.time() - t0 - t_layout:.0f} s")
    # the reduction, measured where rows are read: the same settled point on the reduced and the full netlist
    replay_name = f"{cell.name}_reduction" + ("_short" if args.short else "")
    if args.report_only:
        replays = characterise.load(replay_name)
    else:
        replays = reduction.check(cell, replay_points(points, args.short), {"extracted": netlist, "extracted_full": full})
        characterise.save_dicts(replays, replay_name)
    wrong = reduction.problems(replays) + storage_problems(terminals)
    if not replays:
        wrong.append("no settled point to measure the reduction at")
    for w in wrong:
        print(f"NOT SIGNED: {w}")
    if not args.short:
        corner_names = [c.name for c in corners]
        try:
            schem = characterise.valid(characterise.load(f"{cell.name}_schematic"))
        except FileNotFoundError:
            schem = []
        table = spec_check.table(spec_check.evaluate(spec.rectifier_rows(), {"rectifier": points}, area_mm2, corner_names),
                                 corner_names)
        png = layout_png(work / f"{cell.name}.gds", REPORTS / f"{cell.name}_layout.png")
        series = {}
        for p in schem + points:
            if p["corner"] in corner_names:
                series.setdefault(f"{p['corner']} {p['view']}", []).append(p)
        curves = vout_pce_vs_pin(series, REPORTS / f"{cell.name}_signoff_curves.png",
                                 f"{cell.name}: schematic (solid) and extracted R+C (dashed)")
        md = [f"# {cell.name}: sign-off", "",
              "Generated by `python -m afar.signoff.rectifier_signoff`; every figure is read from that run.", "",
              "## Physical verification", "",
              "| check | result |", "|---|---|",
              f"| Magic drc(full) | {res.magic.count} errors |",
              f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {res.klayout.count} items |",
              f"| netgen LVS (kit setup, W/L/m compared) | {'Circuits match uniquely, no property errors' if res.lvs.clean else 'NOT CLEAN'} |",
              f"| extracted device list = schematic | {res.devices_match} ({sum(res.devices_layout.values())} devices) |",
              f"| poly contacts without NPC | {res.npc_missing} |",
              f"| area (bounding box) | {block.bbox.w:.2f} x {block.bbox.h:.2f} um = {area_mm2:.5f} mm2 |", "",
              f"Extraction: Magic R+C (extresist tolerance {ex.extresist_tolerance:g}, cthresh {ex.cthresh_ff:g} fF). "
              f"The rows are read on its reduced form: the resistor meshes of the DC nets {', '.join(ex.reduced_nets)} "
              f"({counts['resistors_in']} resistors, {counts['nodes_eliminated']} nodes) reduced onto their pins and "
              f"device terminals ({counts['resistors_out']} resistors, every resistance between them exact), the RF "
              f"nets keep every resistor, {counts['capacitors_in']} capacitors merged to {counts['capacitors_out']}.", "",
              f"![layout]({png.name})", "",
              "## Plate and terminal resistance to the pins", "",
              "From the full R+C netlist (`afar.signoff.plate_resistance`): each MiM plate's and each device terminal's "
              "resistance to its net's pin (V1: to its label at the left V1 stack). The storage and hold plates share "
              "one met3 VSS sheet, the storage top plates one met4 sheet, and the VOUT and VSS pins sit on those "
              "sheets. Before: " + json.loads(RESISTANCE_BEFORE.read_text())["layout"] + ".", "",
              resistance_table(resistances, json.loads(RESISTANCE_BEFORE.read_text())["rows"]), "",
              "## The reduction, measured", "",
              f"Each settled point at a row Pin, run once more for {ex.replay_cycles} cycles from its end state on the "
              "reduced and on the full R+C netlist (every resistor and capacitor as extracted): the difference of the "
              "last 10 cycles against spec [views.extracted.max_reduction_error].", "",
              reduction.table(replays, ex.max_reduction_error), "",
              "## Spec table, extracted R+C view", "", table, "",
              "## Schematic versus extracted", "", f"![curves]({curves.name})", "",
              side_by_side(schem, points, corner_names), ""]
        (REPORTS / f"{cell.name}_signoff.md").write_text("\n".join(md))
    return 0 if res.clean and len(points) == len(records) and not wrong else 1


if __name__ == "__main__":
    sys.exit(main())
