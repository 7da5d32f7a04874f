"""The ngspice reference grid for the model validation: one settled transient point per JSON file.

Resumable three times over: every settled point is appended to the committed ledger LEDGER
(reports/model_grid_points.jsonl, one plain record a line, keyed by the cell netlist's hash so a changed cell
is re-run), every finished or failed point is a file under build/model_validation/points/, and every transient
inside a point is cached by deck content (afar.benches.runner). Run in the background:

    AFAR_JOBS=2 python -m afar.model.sim_grid [--grid star|full] [--pins ...]

On a shared machine a settled point costs several minutes; run the Pins in phases (e.g. --pins -22, then -8,
then -15 over the full grid, then the star families' remaining Pins), each phase resumable.

The 'star' grid varies one factor at a time around the default cell (N=2, PMOS W/L=70, RL=160 kOhm),
as in Wei Fig. 3 (wei2011_differential_rf_frontend_gen2.txt, section II.C); 'full' adds the rest of
N x W/L x RL.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from afar import pdk
from afar.benches.characterise import first_guess
from afar.benches.rectifier_tran import LOAD_OHMS, BenchSettings, simulate_point
from afar.benches.runner import BUILD, SimulationError, run_parallel
from afar.cells.cross_coupled import CrossCoupledRectifier, CrossCoupledStage
from afar.cells.devices import Mos

POINTS = BUILD / "model_validation" / "points"
LEDGER = Path(__file__).resolve().parents[3] / "reports" / "model_grid_points.jsonl"
_LEDGER_LOCK = threading.Lock()
PINS = (-22.0, -19.0, -16.0, -13.0, -10.0, -8.0)
STAGES = (1, 2, 3)
WL_P = (30, 50, 70, 100)
LOADS = (LOAD_OHMS / 2, LOAD_OHMS, 2 * LOAD_OHMS)     # around the spec's load
DEFAULT = (2, 70, LOAD_OHMS)
# NMOS W/L = PMOS W/L / 2.5: the default cell's ratio (24.5/0.35 = 70 against 4.2/0.15 = 28), close to the
# paper's 2.3 "charging balance" (section III.B); it makes up for the ~2.5-3x lower hole mobility.
NP_RATIO = 2.5
P_FINGERS, N_FINGERS = 7, 2


@dataclass(frozen=True)
class Config:
    stages: int
    wl_p: float
    load_ohms: float

    @property
    def label(self) -> str:
        return f"N{self.stages}_WL{self.wl_p:g}_RL{self.load_ohms / 1e3:g}k"


def cell_for(stages: int, wl_p: float) -> CrossCoupledRectifier:
    """Default cell with PMOS W/L = wl_p (L=0.35, 7 fingers) and NMOS W/L = wl_p/NP_RATIO (L=0.15, 2 fingers)."""
    lp, ln = pdk.PFET_LVT.l_min, pdk.NFET_LVT.l_min
    wp = round(wl_p * lp / P_FINGERS / pdk.GRID) * pdk.GRID
    wn = round(wl_p / NP_RATIO * ln / N_FINGERS / pdk.GRID) * pdk.GRID
    stage = CrossCoupledStage(nmos=Mos(pdk.NFET_LVT, w=round(wn, 3), l=ln, fingers=N_FINGERS),
                              pmos=Mos(pdk.PFET_LVT, w=round(wp, 3), l=lp, fingers=P_FINGERS))
    return CrossCoupledRectifier(stages=stages, stage=stage)


def configs(grid: str = "star") -> list[Config]:
    n0, wl0, rl0 = DEFAULT
    star = [Config(n, wl0, rl0) for n in STAGES] + [Config(n0, w, rl0) for w in WL_P if w != wl0] \
        + [Config(n0, wl0, r) for r in LOADS if r != rl0]
    if grid == "star":
        return star
    # N varies fastest, so a partial run still covers every N
    rest = [Config(n, w, r) for w in WL_P for r in LOADS for n in STAGES if Config(n, w, r) not in star]
    return star + rest


def _path(cfg: Config, pin: float, corner: pdk.Corner):
    key = hashlib.sha256(f"{cfg.label}|{pin:+.2f}|{corner.name}".encode()).hexdigest()[:8]
    return POINTS / f"{cfg.label}_{pin:+.0f}dBm_{corner.name}_{key}.json"


def cell_key(cfg: Config, corner: pdk.Corner) -> str:
    """What a settled point depends on besides Pin: the cell netlist, load and corner (the bench is shared)."""
    text = f"{cell_for(cfg.stages, cfg.wl_p).spice()}|{cfg.load_ohms:g}|{corner.name}"
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def _ledger() -> dict:
    """Settled points of the committed ledger: (cell_key, pin_target) -> record."""
    out = {}
    if LEDGER.is_file():
        for line in LEDGER.read_text().splitlines():
            if line.strip():
                rec = json.loads(line)
                out[(rec["cell_key"], float(rec["pin_target"]))] = rec
    return out


def ledger_record(cfg: Config, pin: float, corner: pdk.Corner) -> dict | None:
    return _ledger().get((cell_key(cfg, corner), float(pin)))


def _append_ledger(rec: dict) -> None:
    with _LEDGER_LOCK:
        LEDGER.parent.mkdir(parents=True, exist_ok=True)
        with LEDGER.open("a") as f:
            f.write(json.dumps(rec, sort_keys=True) + "\n")


def model_guess(cfg: Config, pin: float, corner: pdk.Corner) -> tuple[float, float]:
    """(amplitude, Vout) from the region model: a start a few per cent from the settled point."""
    from afar.model.region_model import model_for
    pt = model_for(cfg.stages, cfg.wl_p, cfg.load_ohms, corner).at_pin(pin)
    return float(pt.amplitude), float(pt.vout)


def settle_fn(cfg: Config, pin: float):
    """The pre-charge iteration: the bench's, except at low drive with N >= 3, where the X/Y and inner-stage
    levels relax as slowly as Vout and every node is projected to its steady state (afar.model.grid_settle)."""
    if cfg.stages >= 3 and pin <= -19.0:
        from afar.model import grid_settle
        return grid_settle.settle
    return None


def run_point(cfg: Config, pin: float, corner: pdk.Corner = pdk.TT, retry_failed: bool = False) -> dict:
    """Settle one point; the start comes from the region model (from the hand guess if the model has none)."""
    kept = ledger_record(cfg, pin, corner)
    if kept:
        return kept
    path = _path(cfg, pin, corner)
    if path.is_file():
        rec = json.loads(path.read_text())
        if rec["ok"] or not retry_failed:
            return rec
    settings = BenchSettings(load_ohms=cfg.load_ohms)
    cell = cell_for(cfg.stages, cfg.wl_p)
    rec = dict(stages=cfg.stages, wl_p=cfg.wl_p, load_ohms=cfg.load_ohms, pin_target=pin, corner=corner.name)
    try:
        guess = model_guess(cfg, pin, corner)
    except RuntimeError:
        guess = first_guess(pin, settings)
    rec["guess"] = [float(g) for g in guess]
    try:
        r = simulate_point(cell, corner, pin, settings, guess=guess, settle_fn=settle_fn(cfg, pin))
        rec.update(ok=True, pin_dbm=r.pin_dbm, vout=r.vout, pce=r.pce, p_in=r.p_in, amplitude=r.amplitude,
                   z_in_re=r.z_in_re, z_in_im=r.z_in_im, iterations=r.iterations)
    except SimulationError as exc:
        rec.update(ok=False, error=str(exc)[:500])
    if rec["ok"]:
        _append_ledger(dict(rec, cell_key=cell_key(cfg, corner)))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1))
    os.replace(tmp, path)
    return rec


def load_points(corner: pdk.Corner = pdk.TT) -> list[dict]:
    """Every finished point of the corner (any grid): the ledger's settled points whose cell is unchanged,
    then build/ points (failed ones, or settled ones not yet in the ledger)."""
    recs, seen = [], set()
    keys = {}
    for rec in _ledger().values():
        if rec["corner"] != corner.name:
            continue
        cfg = Config(rec["stages"], rec["wl_p"], rec["load_ohms"])
        if keys.setdefault(cfg, cell_key(cfg, corner)) != rec["cell_key"]:
            continue   # the cell changed since: stale
        recs.append(rec)
        seen.add((cfg, float(rec["pin_target"])))
    if POINTS.is_dir():
        for p in sorted(POINTS.glob("*.json")):
            r = json.loads(p.read_text())
            if r["corner"] == corner.name and (Config(r["stages"], r["wl_p"], r["load_ohms"]),
                                               float(r["pin_target"])) not in seen:
                recs.append(r)
    recs.sort(key=lambda r: (r["stages"], r["wl_p"], r["load_ohms"], r["pin_target"]))
    return recs


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--grid", choices=("star", "full"), default="star")
    ap.add_argument("--pins", type=float, nargs="*", default=PINS)
    ap.add_argument("--only", nargs="*", help="config labels to keep, e.g. N1_WL70_RL160k")
    ap.add_argument("--retry-failed", action="store_true", help="run failed points again (model start)")
    args = ap.parse_args(argv)
    jobs = [(c, p) for c in configs(args.grid) for p in args.pins if not args.only or c.label in args.only]
    # every point not settled in the ledger; one that failed before is read back as failed (its reason counted
    # in the main job's tally) unless --retry-failed runs it again
    todo = [j for j in jobs if not ledger_record(j[0], j[1], pdk.TT)]
    print(f"{len(jobs)} points, {len(todo)} not in the ledger (settled points are kept in {LEDGER})", flush=True)

    def one(job):
        rec = run_point(*job, retry_failed=args.retry_failed)
        print(f"{job[0].label} {job[1]:+.0f} dBm: " + (f"Vo={rec['vout']:.3f} PCE={rec['pce']:.3f}"
              if rec["ok"] else "FAILED " + rec["error"][:120]), flush=True)
        return rec
    run_parallel(one, todo, what="model grid points", label=lambda j: f"{j[0].label} {j[1]:+g} dBm")


if __name__ == "__main__":
    main()
