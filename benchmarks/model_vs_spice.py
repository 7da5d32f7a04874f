"""Time per region-model point against one settled ngspice transient of the same cell (not a test).

    AFAR_JOBS=3 python benchmarks/model_vs_spice.py [--stages 2] [--pin -16]

The ngspice figure is one 500-cycle transient, pre-charged to the settled output (a bench point needs
several of these); it runs in a fresh folder under build/benchmarks/ so the deck cache does not answer.
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import time

from afar import pdk
from afar.benches.rectifier_tran import OPTION_SETS, BenchSettings, render
from afar.benches.runner import BUILD, spiceinit
from afar.model.region_model import model_for
from afar.model.sim_grid import cell_for


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", type=int, default=2)
    ap.add_argument("--wl", type=float, default=70)
    ap.add_argument("--rl", type=float, default=160e3)
    ap.add_argument("--pin", type=float, default=-16.0)
    ap.add_argument("--repeat", type=int, default=50)
    args = ap.parse_args(argv)

    t0 = time.perf_counter()
    model = model_for(args.stages, args.wl, args.rl)
    t_setup = time.perf_counter() - t0
    pins = [args.pin + 0.01 * (k % 7 - 3) for k in range(args.repeat)]   # small steps, like a sweep
    model.at_pin(args.pin)
    t0 = time.perf_counter()
    for p in pins:
        pt = model.at_pin(p)
    t_model = (time.perf_counter() - t0) / len(pins)
    cold = model_for(args.stages, args.wl, args.rl)
    t0 = time.perf_counter()
    cold.at_pin(args.pin)
    t_cold = time.perf_counter() - t0

    cell = cell_for(args.stages, args.wl)
    deck = render(cell.spice(), cell.name, pdk.TT, pt.amplitude, cell.precharge(pt.vout),
                  BenchSettings(load_ohms=args.rl), OPTION_SETS[0], "benchmark")
    folder = BUILD / "benchmarks" / f"model_vs_spice_{time.time_ns()}"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())      # the kit's spinit and one thread, as every bench run
    (folder / "deck.sp").write_text(deck)
    t0 = time.perf_counter()
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    t_spice = time.perf_counter() - t0
    shutil.rmtree(folder)

    print(f"cell N={args.stages} W/L={args.wl:g} RL={args.rl:g} at {args.pin:g} dBm "
          f"(model Vo={pt.vout:.3f} V, PCE={100 * pt.pce:.1f} %)")
    print(f"model point, warm (sweep neighbour): {1e3 * t_model:8.2f} ms")
    print(f"model point, cold (first in a sweep): {1e3 * t_cold:8.2f} ms   (+ {1e3 * t_setup:.1f} ms setup, cached params)")
    print(f"one settled ngspice transient:        {t_spice:8.2f} s")
    print(f"ratio (transient / warm model point): {t_spice / t_model:8.0f} x")
    print(f"ratio (transient / cold model point): {t_spice / t_cold:8.0f} x")
    out = BUILD / "model" / "benchmark.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(stages=args.stages, wl=args.wl, rl=args.rl, pin=args.pin, t_model=t_model,
                                   t_cold=t_cold, t_setup=t_setup, t_spice=t_spice,
                                   cycles=BenchSettings().cycles), indent=1))
    print(f"wrote {out} (read by afar.model.validate)")


if __name__ == "__main__":
    main()
