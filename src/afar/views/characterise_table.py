"""Characterise the Vout(Pin, Iload) table behind the Verilog-A model of a rectifier, plus held-out points.

python -m afar.views.characterise_table [--view schematic|extracted]
  -> build/results/<cell>_vatable_<view>.jsonl (one settled point per line, appended as they finish)
     tests/cases/<cell>_va_<view>.json (grid + held-out points, the data the Verilog-A test checks)

Conditions: tt 27 C, 900 MHz differential drive, the bench's 160 kOhm reference load always present;
Iload is the EXTRA DC current drawn from VOUT (BenchSettings.load_amps).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import threading
from pathlib import Path

from afar import pdk
from afar.benches import characterise
from afar.benches.rectifier_tran import BenchSettings, simulate_point
from afar.benches.runner import run_parallel
from afar.cells.cross_coupled import CrossCoupledRectifier

ROOT = Path(__file__).resolve().parents[3]
CASES = ROOT / "tests" / "cases"
GRID_PIN_DBM = (-16.0, -12.0, -8.0)
GRID_ILOAD_A = (0.0, 2.5e-6, 5e-6)
# held-out points, none on a grid line: two inside the table, and a 2 x 2 grid near the four corners of its
# range (Pin -15 / -9 dBm x Iload 0.5 / 4.5 uA)
HELD_OUT = ((-14.0, 1.25e-6), (-10.0, 3.75e-6), (-15.0, 4.5e-6), (-9.0, 0.5e-6), (-15.0, 0.5e-6), (-9.0, 4.5e-6))
CORNER = pdk.TT
_lock = threading.Lock()


def netlist_for(cell, view: str) -> str | None:
    if view == "schematic":
        return None
    from afar.benches.views import reduced_extraction
    rc = characterise.BUILD / "signoff" / cell.name / "rc" / f"{cell.name}_rc.spice"
    if not rc.is_file():
        raise FileNotFoundError(f"{rc}: run python -m afar.signoff.rectifier_signoff first")
    return reduced_extraction(rc, cell)[0]


def sha256(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def records_path(cell, view: str) -> Path:
    return characterise.RESULTS / f"{cell.name}_vatable_{view}.jsonl"


def read_records(cell, view: str, netlist_sha: str | None = None) -> list[dict]:
    """Saved points of this view; with netlist_sha, only those simulated on that exact netlist
    (points of an earlier layout or sizing are ignored, not mixed in)."""
    path = records_path(cell, view)
    recs = [json.loads(l) for l in path.read_text().splitlines() if l.strip()] if path.is_file() else []
    return [r for r in recs if netlist_sha is None or r.get("netlist_sha256") == netlist_sha]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    args = ap.parse_args(argv)
    cell = CrossCoupledRectifier()
    netlist = netlist_for(cell, args.view)
    net_sha = sha256(netlist if netlist is not None else cell.spice())
    characterise.RESULTS.mkdir(parents=True, exist_ok=True)
    done = {(r["pin_dbm_target"], r["load_amps"]) for r in read_records(cell, args.view, net_sha)}
    jobs = [(p, i, "grid") for p in GRID_PIN_DBM for i in GRID_ILOAD_A] + [(p, i, "held_out") for p, i in HELD_OUT]
    # held-out points early, so a cut-short run still leaves something to check against
    jobs = jobs[:4] + jobs[-len(HELD_OUT):] + jobs[4:-len(HELD_OUT)]
    todo = [j for j in jobs if (j[0], j[1]) not in done]

    def one(job):
        pin, iload, role = job
        settings = BenchSettings(load_amps=iload)
        amp, v0 = characterise.first_guess(pin, settings)
        v_ic = max(0.1, v0 - 0.5 * iload * settings.load_ohms) if iload else v0
        r = simulate_point(cell, CORNER, pin, settings, netlist, args.view, (amp, v_ic)).as_dict()
        r["role"] = role
        r["netlist_sha256"] = net_sha
        with _lock:
            with records_path(cell, args.view).open("a") as f:
                f.write(json.dumps(r) + "\n")
        print(f"{role} Pin={pin} Iload={iload:g} -> Vout={r['vout']:.4f} V ({r['iterations']} runs)", flush=True)
        return r

    run_parallel(one, todo, what=f"{cell.name} {args.view} table points",
                 label=lambda j: f"{j[2]} {j[0]:+g} dBm {1e6 * j[1]:g} uA")
    recs = read_records(cell, args.view, net_sha)
    CASES.mkdir(parents=True, exist_ok=True)
    out = {"cell": cell.name, "view": args.view, "corner": CORNER.name, "load_ohms": BenchSettings().load_ohms,
           # the schematic netlist of the cell the table belongs to (a resize changes it: the test then fails),
           # and the netlist actually simulated (the reduced R+C extraction for view=extracted)
           "cell_spice_sha256": sha256(cell.spice()), "netlist_sha256": net_sha,
           "grid_pin_dbm": list(GRID_PIN_DBM), "grid_iload_a": list(GRID_ILOAD_A),
           "points": [{k: r[k] for k in ("role", "pin_dbm_target", "pin_dbm", "load_amps", "vout", "pce")}
                      for r in sorted(recs, key=lambda r: (r["role"], r["pin_dbm_target"], r["load_amps"]))]}
    (CASES / f"{cell.name}_va_{args.view}.json").write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
