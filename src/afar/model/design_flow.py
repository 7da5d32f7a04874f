"""Wei's five-step rectifier design flow (wei2011_differential_rf_frontend_gen2.txt, section II.C) on the
region model, confirmed with one settled ngspice point.

    AFAR_JOBS=3 python -m afar.model.design_flow --sensitivity-dbm -18 --rl <ohms> [--vout-min V] [--pce-min fraction]

Steps: (1) sensitivity Pin; (2) load RL; (3) the smallest N whose Vo at the sensitivity reaches
--vout-min (default: the limit of spec row vout_m16dbm); (4) the PMOS W/L (NMOS at W/L / 2.5, as
afar.model.sim_grid) with the highest PCE at the sensitivity among those meeting Vo, and where its PCE
peak sits; (5) if PCE at the sensitivity is below --pce-min (default: the limit of spec row pce_m15dbm) the
sensitivity is relaxed by 1 dB and steps 3-5 repeat. The proposal is then simulated in ngspice.
"""
from __future__ import annotations

import argparse
import json

import numpy as np

from afar import pdk, spec
from afar.benches.characterise import first_guess
from afar.benches.rectifier_tran import BenchSettings, simulate_point
from afar.benches.runner import BUILD
from afar.model.region_model import model_for
from afar.model.sim_grid import cell_for

WL_CANDIDATES = tuple(range(20, 130, 10))
MAX_STAGES = 4
SCAN = np.arange(-30.0, -4.0, 0.5)


def peak(m) -> tuple[float, float]:
    pts = m.sweep(SCAN)
    k = int(np.argmax([p.pce for p in pts]))
    return float(SCAN[k]), pts[k].pce


def propose(sensitivity: float, rl: float, vout_min: float, pce_min: float, corner=pdk.TT, log=print) -> dict:
    pin = sensitivity
    for _ in range(6):
        log(f"step 1: sensitivity {pin:+.1f} dBm; step 2: RL = {rl / 1e3:g} kOhm")
        stages = next((n for n in range(1, MAX_STAGES + 1)
                       if model_for(n, 70, rl, corner).at_pin(pin).vout >= vout_min), None)
        if stages is None:
            log(f"step 3: no N <= {MAX_STAGES} reaches {vout_min} V at {pin:+.1f} dBm")
        else:
            log(f"step 3: N = {stages} (smallest reaching Vo >= {vout_min} V at W/L 70)")
            rows = []
            for wl in WL_CANDIDATES:
                m = model_for(stages, wl, rl, corner)
                pt = m.at_pin(pin)
                rows.append((wl, pt.vout, pt.pce, *peak(m)))
            ok = [r for r in rows if r[1] >= vout_min] or rows
            wl, vo, pce, pk_pin, pk = max(ok, key=lambda r: r[2])
            log("step 4: W/L  Vo(V)  PCE(%)  peak at (dBm)  peak PCE(%)")
            for r in rows:
                log(f"        {r[0]:4d}  {r[1]:.3f}  {100 * r[2]:5.1f}   {r[3]:+6.1f}       {100 * r[4]:5.1f}"
                    + ("   <- chosen" if r[0] == wl else ""))
            if pce >= pce_min:
                log(f"step 5: PCE {100 * pce:.1f} % at {pin:+.1f} dBm >= {100 * pce_min:.0f} %: accepted")
                return dict(sensitivity_dbm=pin, load_ohms=rl, stages=stages, wl_p=wl, wl_n=wl / 2.5,
                            vout_model=vo, pce_model=pce, peak_pin_dbm=pk_pin, peak_pce_model=pk)
            log(f"step 5: PCE {100 * pce:.1f} % < {100 * pce_min:.0f} %: relax the sensitivity by 1 dB")
        pin += 1.0
    raise SystemExit("design flow: no proposal within 6 dB of the requested sensitivity")


def model_guess(stages, wl_p, rl, pin, corner) -> tuple[float, float]:
    """(amplitude, Vout) start for the ngspice point from the model (the hand guess if it has none)."""
    try:
        pt = model_for(stages, wl_p, rl, corner).at_pin(pin)
        return float(pt.amplitude), float(pt.vout)
    except RuntimeError:
        return first_guess(pin, BenchSettings(load_ohms=rl))


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sensitivity-dbm", type=float, required=True)
    ap.add_argument("--rl", type=float, required=True)
    ap.add_argument("--vout-min", type=float, default=spec.row("vout_m16dbm").min)
    ap.add_argument("--pce-min", type=float, default=spec.row("pce_m15dbm").min / 100)   # the row is in %
    ap.add_argument("--corner", default="tt_27C")
    ap.add_argument("--no-sim", action="store_true", help="skip the ngspice confirmation")
    args = ap.parse_args(argv)
    corner = pdk.Corner.parse(args.corner)
    steps: list[str] = []

    def log(line: str) -> None:
        print(line)
        steps.append(line)
    prop = propose(args.sensitivity_dbm, args.rl, args.vout_min, args.pce_min, corner, log=log)
    prop["steps"] = steps
    cell = cell_for(prop["stages"], prop["wl_p"])
    print(f"proposal: N = {prop['stages']}, PMOS {cell.stage.pmos.fingers} x {cell.stage.pmos.w} / {cell.stage.pmos.l} um "
          f"(W/L {prop['wl_p']}), NMOS {cell.stage.nmos.fingers} x {cell.stage.nmos.w} / {cell.stage.nmos.l} um")
    if not args.no_sim:
        settings = BenchSettings(load_ohms=args.rl)
        r = simulate_point(cell, corner, prop["sensitivity_dbm"], settings,
                           guess=model_guess(prop["stages"], prop["wl_p"], args.rl, prop["sensitivity_dbm"], corner))
        prop.update(vout_sim=r.vout, pce_sim=r.pce, pin_sim_dbm=r.pin_dbm)
        print(f"ngspice at {r.pin_dbm:+.2f} dBm: Vo = {r.vout:.3f} V (model {prop['vout_model']:.3f}), "
              f"PCE = {100 * r.pce:.1f} % (model {100 * prop['pce_model']:.1f})")
    out = BUILD / "model" / "design_flow"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{corner.name}_{args.sensitivity_dbm:+.0f}dBm_{args.rl / 1e3:g}k.json"
    path.write_text(json.dumps(prop, indent=1))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
