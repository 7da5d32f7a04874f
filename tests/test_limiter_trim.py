"""Limiter: trim routine on synthetic data, the spec gates on trimmed dies and load steps, the pair limiter's
validation and netlist views (no simulator)."""
import math
import re

import pytest

from afar import pdk, spec
from afar.cells.devices import Mos
from afar.cells.limiter import CODES, trim_levels
from afar.cells.limiter_pair import PairClampLimiter
from afar.cells.limiter_devices import XhighRes
from afar.limiter import calibrate, dc, stability
from afar.limiter.calibrate import is_monotonic, trim_code
from afar.limiter.system import merge_series_resistors
from afar.signoff.lvs import subckt_ports

T = dc.V_TARGET       # the trim target (spec row clamp_trimmed); the synthetic dies sit relative to it


def synthetic(v0, step):
    calls = []

    def measure(code):
        calls.append(code)
        return v0 + step * code + 0.002 * code * code
    return measure, calls


@pytest.mark.parametrize("dv0,expect", [(-0.10, 3), (-0.02, 1), (-0.25, 7), (-0.20, 6), (0.05, 0), (-0.0295, 1)])
def test_trim_picks_closest_code(dv0, expect):
    v0 = T + dv0
    measure, calls = synthetic(v0, 0.025)
    code, measured = trim_code(measure, target=T)
    values = {c: v0 + 0.025 * c + 0.002 * c * c for c in CODES}
    assert code == min(CODES, key=lambda c: abs(values[c] - T))
    assert code == expect
    assert len(set(calls)) <= 4 and measured == list(dict.fromkeys(calls))


def test_trim_residual_within_half_step():
    for k in range(50):
        v0 = T - 0.18 + 0.004 * k
        measure, _ = synthetic(v0, 0.03)
        code, _ = trim_code(measure, T)
        if v0 <= T <= v0 + 0.03 * 7 + 0.002 * 49:
            assert abs(measure(code) - T) <= 0.5 * (0.03 + 0.002 * 15) + 1e-9


def die(v_trimmed: float, i_1v1_amps: float = 0.0, code: int = 3) -> dict:
    """One run_mc row: the die's clamp voltage and current at the i_1v1 voltage at its trimmed code."""
    return dict(seed=1001, code=code, v_trimmed=v_trimmed, i_1v1={str(c): i_1v1_amps for c in CODES})


WINDOW = spec.row("clamp_trimmed")


@pytest.mark.parametrize("v, ok", [(WINDOW.min - 1e-4, False), (WINDOW.min, True), (WINDOW.target, True),
                                   (WINDOW.max, True), (WINDOW.max + 1e-4, False), (math.nan, False)],
                         ids=["below", "at_min", "target", "at_max", "above", "nan"])
def test_trim_window_gate_edges(v, ok):
    """The gate run_mc's summary and the CI Monte Carlo test judge trimmed dies by (1.7699 / 1.8301 V fail, 1.77,
    1.8 and 1.83 V pass with the spec's 1.8 V +- 30 mV)."""
    assert calibrate.trim_window_failures([die(v)]) == ([] if ok else [die(v)])


@pytest.mark.parametrize("over_na, ok", [(0.0, True), (0.01, False), (-10.0, True), (math.nan, False)],
                         ids=["at_max", "over", "under", "nan"])
def test_i_1v1_gate_edges(over_na, ok):
    """The same for the current at the i_1v1 voltage, read at the die's trimmed code (68.76 nA fails, 68.75 nA
    passes with the spec's limit); the row is in nA, the dies carry A."""
    amps = 1e-9 * (spec.row("i_1v1").max + over_na)
    assert calibrate.i_1v1_passes(amps) is ok
    assert calibrate.i_1v1_failures([die(T, amps)]) == ([] if ok else [die(T, amps)])
    # only the trimmed code counts: a higher current at another code does not fail the die
    other = dict(die(T, 1e-9 * spec.row("i_1v1").max), i_1v1={**{str(c): 1e-6 for c in CODES}, "3": amps})
    assert bool(calibrate.i_1v1_failures([other])) is not ok


def step(decay: float) -> stability.StepResult:
    return stability.StepResult("tt_27C", 3, 20e-6, 1.8, 1e-3, 0.04, decay, 3, 10e-6)


def decay_for(zeta: float) -> float:
    """The half-cycle decay whose damping is zeta: inverse of StepResult.zeta, nudged to the smallest decay
    that reads as at least zeta (round-off)."""
    d = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    while step(d).zeta < zeta:
        d = math.nextafter(d, 0.0)
    return d


@pytest.mark.parametrize("dz, ok", [(-1e-4, False), (0.0, True), (0.1, True)], ids=["below", "at_min", "above"])
def test_damping_gate_edges(dz, ok):
    """The clamp_damping gate on StepResults: zeta 0.3999 fails, 0.4 passes with the spec's 0.4."""
    zeta = spec.row("clamp_damping").min + dz
    r = step(decay_for(zeta))
    assert r.zeta == pytest.approx(zeta, abs=1e-12)
    assert stability.damping_failures([r]) == ([] if ok else [r])
    assert stability.damping_failures([step(0.0)]) == []        # no ringing seen: zeta 1


def test_monotonic_helper():
    assert is_monotonic([1.0, 1.1, 1.2])
    assert not is_monotonic([1.0, 1.2, 1.2])


def test_trim_levels_and_ladder():
    assert trim_levels(5) == (1, 0, 1)
    with pytest.raises(ValueError, match="trim code 8"):
        trim_levels(8)
    with pytest.raises(ValueError, match="trim code -1"):
        trim_levels(-1)
    cell = PairClampLimiter()
    units = [cell.trim_units(c) for c in CODES]
    assert units[0] == 0 and all(b - a == cell.lsb_units for a, b in zip(units, units[1:]))
    # each trim group sits between its two nodes, the groups chained from VOUT down to G0
    ends = cell.group_ends()
    assert [ends[b] for b in (2, 1, 0)] == [("VOUT", "G2"), ("G2", "G1"), ("G1", "G0")]
    alphas = [cell.alpha(c) for c in CODES]
    assert all(b > a for a, b in zip(alphas, alphas[1:]))       # higher code -> longer R1a -> higher clamp


def test_cell_validation():
    with pytest.raises(ValueError, match="n_bot"):
        PairClampLimiter(n_bot=0)
    with pytest.raises(ValueError, match="lsb_units"):
        PairClampLimiter(lsb_units=1.5)
    with pytest.raises(ValueError, match="pair must be one finger"):
        PairClampLimiter(pair=Mos(pdk.NFET_LVT, w=16.0, l=1.0))
    with pytest.raises(ValueError, match="pair must be one finger"):
        PairClampLimiter(pair=Mos(pdk.PFET_LVT, w=16.0, l=1.0, fingers=2))
    for name, wrong in (("mirror", Mos(pdk.PFET, w=8.0, l=16.0)), ("tail", Mos(pdk.PFET_LVT, w=0.42, l=20.0)),
                        ("switch", Mos(pdk.NFET_LVT, w=1.0, l=0.15))):
        with pytest.raises(ValueError, match=f"{name} must be"):
            PairClampLimiter(**{name: wrong})
    budget = f"budget {spec.row('i_1v1').max:g} nA"               # low-power invisibility: the resistor path's floor
    with pytest.raises(ValueError, match=re.escape(budget)):
        PairClampLimiter(seg=XhighRes(5.0))
    with pytest.raises(ValueError, match="below the minimum"):
        XhighRes(0.2)


def test_spice_views_agree():
    cell = PairClampLimiter()
    full, merged = cell.spice(), cell.spice(merged=True)
    assert subckt_ports(full, cell.name) == subckt_ports(merged, cell.name) == cell.PINS
    n_res = sum(pdk.RES_XHIGH_PO in ln for ln in full.splitlines())
    assert n_res == len(cell.unit_nodes()) == sum(n for *_x, n in cell.runs())
    assert sum(pdk.RES_XHIGH_PO in ln for ln in merged.splitlines()) == len(cell.runs())
    # merging the LVS view's chains gives the simulation view's lengths
    def lengths(text):
        return sorted(float(t.split("=")[1]) for ln in text.splitlines() if pdk.RES_XHIGH_PO in ln
                      for t in ln.split() if t.startswith("l="))
    assert lengths(merge_series_resistors(full)) == lengths(merged)
