"""The system row (Vout <= 1.9 V up to 0 dBm, rectifier + limiter) bounded by power conservation.

Whatever the rectifier does, it is passive: the DC power it delivers, Vout * Iout, is at most the power it draws,
Pin. In steady state Iout is the limiter's current plus Vout/RL, so Vout can only be where
Vout * (I_lim(Vout) + Vout/RL) <= Pin. The left side rises with Vout; the voltage where it reaches Pin, V*, bounds
the mean output for every rectifier, corner of the rectifier and drive: a limiter whose V* at the row's highest
Pin is within the row's limit meets the row with any rectifier (the ripple, a few mV, only raises the mean limiter
current for a convex clamp, which tightens the bound). It costs one DC sweep per corner, so CI holds the row with
it at every spec corner; the transient system points (afar.limiter.system) give the figure itself.
"""
from __future__ import annotations

import math

import numpy as np

from afar import pdk, spec
from afar.benches import measure
from afar.limiter import dc


def vout_bound(curve: dc.Curve, p_in_w: float, load_ohms: float | None = None) -> float:
    """V* where V * (I_lim(V) + V/RL) first reaches p_in_w on the swept curve (linear interpolation); NaN if the
    sweep ends below it (then the bound is not known, and the row cannot pass on it)."""
    if p_in_w <= 0:
        raise ValueError(f"power_bound: p_in_w={p_in_w} W must be > 0")
    rl = spec.bench().load_ohms if load_ohms is None else load_ohms
    p = curve.v * (np.maximum(curve.i, 0.0) + curve.v / rl)
    k = int(np.argmax(p >= p_in_w))
    if p[k] < p_in_w:
        return math.nan
    if k == 0:
        return float(curve.v[0])
    return float(curve.v[k - 1] + (p_in_w - p[k - 1]) / (p[k] - p[k - 1]) * (curve.v[k] - curve.v[k - 1]))


def system_bound_points(limiter, corners=None, netlist: str | None = None, view: str = "schematic") -> list[dict]:
    """One record per corner at the system row's worst-case Pin: the bound V* for the die trimmed at 27 C (the
    code the tester routine picks for that process), as a result record the spec check reads."""
    from afar.benches.runner import run_parallel
    from afar.limiter.system import trimmed_code
    row = spec.row("vout_max_0dbm")
    p_in = measure.watts(row.worst_pin_dbm)
    corners = list(corners or spec.corners("spec"))
    # independent DC runs over the cores given: each process's 27 C trim once, then each corner's curve
    processes = sorted({c.process for c in corners})
    codes = dict(zip(processes, run_parallel(lambda p: trimmed_code(pdk.Corner(p, 27.0), limiter), processes)))
    curves = run_parallel(lambda c: dc.run(limiter, corner=c, netlist=netlist, codes=(codes[c.process],)), corners)
    out = []
    for corner, curve in zip(corners, curves):
        code = codes[corner.process]
        curve = curve[code]
        v_star = vout_bound(curve, p_in)
        # past the sweep the bound is NaN and the row fails on it; no clamp current is read outside the sweep
        out.append(dict(cell=f"{limiter.name} (power bound)", corner=corner.name, view=view,
                        pin_dbm_target=row.worst_pin_dbm, pin_dbm=row.worst_pin_dbm, vout=v_star,
                        code=code, i_clamp_at_bound=curve.i_at(v_star) if math.isfinite(v_star) else math.nan))
    return out
