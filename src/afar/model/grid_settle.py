"""Pre-charge iteration for the model grid's slow points: every storage node projected to its steady state.

The bench's `settle` (afar.benches.rectifier_tran) runs a secant on Vout and carries the inner nodes over
from the previous run's end, scaled. At low drive with N = 3 the coupling-capacitor DC levels (X, Y) and
the inner stage outputs relax over about as many cycles as Vout (RL*C ~ 1500 cycles), several slow modes
mixed, so Vout alone is no steady-state coordinate: it rises, turns and falls within one 500-cycle run, and
ten runs did not settle (reports/model_validation.md, earlier revision).

Here the whole node vector is extrapolated from one run: the cycle means of every saved node, sampled every
STEP cycles after SKIP, are fitted by a linear map s[j+1] = A s[j] + b in their leading RANK principal
directions (minimal polynomial / dynamic-mode extrapolation), and the next run is pre-charged to its
fixed point (I - A)^-1 b. The decks are the bench's own (same template, settings, integration retries);
the settling criterion is the bench's, unchanged: |late-cycle slope x RL*C| <= SETTLE_TOL x Vout.
"""
from __future__ import annotations

import json
import os
import shutil

import numpy as np

from afar.benches import measure
from afar.benches import rectifier_tran as rt
from afar.benches.runner import Deck, SimulationError, run_deck

SKIP, STEP, RANK = 100, 20, 3


def fixed_point(means: np.ndarray, skip: int = SKIP, step: int = STEP, rank: int = RANK) -> np.ndarray | None:
    """Steady state of the cycle-mean trajectory `means` (cycles x nodes), or None if the fit is unusable."""
    snaps = means[skip::step]
    if len(snaps) < rank + 3:
        return None
    x, y = snaps[:-1], snaps[1:]
    mu = x.mean(axis=0)
    u, sv, _ = np.linalg.svd((x - mu).T, full_matrices=False)
    rank = min(rank, int(np.sum(sv > 1e-9 * max(sv[0], 1e-30))))
    if rank == 0:
        return snaps[-1]
    p = u[:, :rank]
    z = np.hstack([(x - mu) @ p, np.ones((len(x), 1))])
    coef, *_ = np.linalg.lstsq(z, (y - mu) @ p, rcond=None)
    a, b = coef[:rank].T, coef[rank]
    if not np.all(np.abs(np.linalg.eigvals(a)) < 0.999):
        return None   # not a decay (growing or undamped): no fixed point to project to
    s = mu + p @ np.linalg.solve(np.eye(rank) - a, b)
    return s if np.all(np.isfinite(s)) else None


def _traj_run(deck: Deck, nodes: list[str], settings: rt.BenchSettings) -> dict:
    """The bench's measurement of a deck plus the cycle means of every saved node (kept beside it)."""
    folder = run_deck(deck)
    record = folder / f"traj_w{settings.window}_r{settings.load_ohms:g}_i{settings.load_amps:g}.json"
    if not record.is_file():
        if not (folder / "out.txt").is_file():   # measured by the bench before, waveform dropped: run again
            shutil.rmtree(folder)
            folder = run_deck(deck)
        waves = rt._read_waves(folder, nodes)
        m = rt._measure(waves, settings)
        m["z"] = [m["z"].real, m["z"].imag]
        m["means"] = {k: measure.cycle_means(waves[k], rt.SAMPLES_PER_CYCLE).tolist() for k in nodes}
        tmp = record.with_suffix(".tmp")
        tmp.write_text(json.dumps(m))
        os.replace(tmp, record)
        if not os.environ.get("AFAR_KEEP_WAVES"):
            (folder / "out.txt").unlink()
    m = json.loads(record.read_text())
    m["z"] = complex(*m["z"])
    return m


def _run(cell, corner, netlist, view, pin_dbm, amp, ic, settings, label) -> dict:
    errors = []
    for opts in rt.OPTION_SETS:
        deck = Deck(f"{cell.name} {view} {corner.name} {pin_dbm:+.1f}dBm {label}",
                    rt.render(netlist, cell.name, corner, amp, ic, settings, opts,
                              f"{cell.name} {view} {corner.name} Pin={pin_dbm} dBm"), timeout_s=settings.timeout_s)
        try:
            return _traj_run(deck, list(ic), settings)
        except SimulationError as exc:
            errors.append(str(exc))
    raise SimulationError(f"{cell.name} {view} {corner.name} {pin_dbm} dBm: no integration setting converged: "
                          + " | ".join(errors))


def settle(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau) -> tuple[dict, float, int, dict]:
    """Drop-in for rectifier_tran.settle (same arguments, result and criterion)."""
    ic = rt._precharge(cell, v_ic, state)
    nodes = list(ic)
    for it in range(1, rt.MAX_SETTLE + 1):
        m = _run(cell, corner, netlist, view, pin_dbm, amp, ic, settings, f"A={amp:.5g} proj{it} ic={ic['vout']:.5g}")
        err_db = measure.dbm(m["p_in"]) - pin_dbm if m["p_in"] > 0 else -99.0
        far = abs(err_db) > 3.0 or (abs(err_db) > 1.0 and it >= 2)
        tau_now = tau(m["vout"]) if callable(tau) else tau
        if far or abs(m["slope"] * tau_now) <= rt.SETTLE_TOL * max(abs(m["vout"]), 0.05):
            return m, ic["vout"], it, m["node_end"]
        means = np.array([m["means"][k] for k in nodes]).T
        s = fixed_point(means)
        if s is None:   # fall back to the bench's single-node step: end state, Vout extrapolated
            new = dict(m["node_end"])
            scale = m["v_final"] / new["vout"] if abs(new["vout"]) > 1e-3 else 1.0
            new = {k: v * scale for k, v in new.items()}
        else:
            new = dict(zip(nodes, s.tolist()))
        ic = {k: round(float(new[k]), 6) for k in nodes}
    raise SimulationError(f"{cell.name} {view} {corner.name} {pin_dbm} dBm: output not settled after {rt.MAX_SETTLE} "
                          f"runs at amplitude {amp:.4g} V (last slope {m['slope']:.3g} V/s)")
