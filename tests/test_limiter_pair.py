"""The second limiter topology (VEB multiplier + pfet-pair delta-VGS): netlist, validation, and its DC clamp in
ngspice over temperature (the reason it exists: the first cell falls 2.2 mV/K and fails the cold system row)."""
import re

import pytest

from afar import pdk, spec
from afar.cells.devices import Mos
from afar.cells.limiter_pair import CODES, PairClampLimiter
from afar.limiter import calibrate, dc


def test_trim_adds_lsb_units_per_code_and_alpha_rises():
    cell = PairClampLimiter()
    units = [cell.ladder_units(c) for c in CODES]
    assert all(b - a == cell.lsb_units for a, b in zip(units, units[1:]))
    alphas = [cell.alpha(c) for c in CODES]
    assert all(b > a for a, b in zip(alphas, alphas[1:])) and 1.2 < alphas[4] < 1.6


def test_lvs_view_draws_every_unit_and_merged_view_sums_them():
    cell = PairClampLimiter()
    lvs, sim = cell.spice(), cell.spice(merged=True)
    n_units = sum(n for *_x, n in cell.runs())
    assert len(re.findall(rf"{pdk.RES_XHIGH_PO} l=40 ", lvs)) == n_units
    total_l = sum(float(m) for m in re.findall(rf"{pdk.RES_XHIGH_PO} l=([\d.]+)", sim))
    assert total_l == pytest.approx(n_units * cell.seg.l)
    assert "XM1 DM A S S sky130_fd_pr__pfet_01v8_lvt" in lvs and f"mult={cell.pair_ratio}" in lvs


def test_bad_parameters_name_the_field():
    with pytest.raises(ValueError, match="n_x"):
        PairClampLimiter(n_x=0)
    with pytest.raises(ValueError, match="pair_ratio"):
        PairClampLimiter(pair_ratio=4)
    with pytest.raises(ValueError, match="shunt"):
        PairClampLimiter(shunt=Mos(pdk.PFET, w=5.0, l=0.5, fingers=8))
    with pytest.raises(ValueError, match="60 nA"):
        PairClampLimiter(n_top=10, rg_units=20)


@pytest.mark.sim
def test_clamp_is_flat_over_temperature_and_trim_is_monotonic():
    """tt, code 4, clamp voltage at the trim current from -20 to 85 C: the first cell moves 233 mV here; this one
    must stay within 60 mV (seen: 39 mV). The trim must be monotonic at each temperature, and the current at the
    i_1v1 voltage within the spec row at code 4."""
    cell = PairClampLimiter()
    runs = dc.run_many(cell, corners=[pdk.Corner("tt", t) for t in (-20.0, 27.0, 85.0)])
    at_code4 = []
    for curves in runs:
        v = calibrate.clamp_table(curves)
        assert calibrate.is_monotonic([v[c] for c in CODES])
        at_code4.append(v[4])
        assert calibrate.i_1v1_passes(curves[4].i_at(dc.V_INVISIBLE))
    assert max(at_code4) - min(at_code4) < 0.060, at_code4
    assert abs(at_code4[1] - dc.V_TARGET) < 0.1     # 27 C: the trim range (about +-100 mV) is centred near the target


N_CI_DIES = 6


@pytest.mark.sim
def test_short_monte_carlo_trims_every_die_into_the_window(spec_report):
    """CI's short form of the trim calibration: the first 6 of the report's 40 fixed seeds (1001..1006), kit
    mismatch + per-die process draws; the tester routine trims each die at the trim current, 27 C. Every trimmed die
    must pass the spec row clamp_trimmed and the current at its code the row i_1v1 (the gates run_mc's summary uses),
    the dies must differ (variation is on), and each die's trim stays monotonic."""
    s = calibrate.run_mc(N_CI_DIES, PairClampLimiter())
    u, t = s["untrimmed"], s["trimmed"]
    window, leak = spec.row("clamp_trimmed"), spec.row("i_1v1")
    out_of_window, over_current = calibrate.trim_window_failures(s["rows"]), calibrate.i_1v1_failures(s["rows"])
    worst_v = window.worst(r["v_trimmed"] for r in s["rows"])
    worst_i = max(r["i_1v1"][str(r["code"])] for r in s["rows"])
    spec_report(f"shunt_limiter_pair, short Monte Carlo ({N_CI_DIES} dies, seeds {s['seeds'][0]}..{s['seeds'][-1]}, "
                "tt mc models, 27 C)", "\n".join([
                    "| figure | issue 6 | ours | verdict |", "|---|---|---|---|",
                    f"| untrimmed clamp (code {u['code']}) | (report) | mean {u['mean']:.4f} V, sigma "
                    f"{1e3 * u['std']:.1f} mV | - |",
                    f"| clamp as trimmed, worst die | {window.brief} | {worst_v:.4f} V ({window.limit_text} V; worst "
                    f"abs(V - {window.target:g} V) {1e3 * t['worst_dev']:.1f} mV) | "
                    f"{'FAIL' if out_of_window else 'PASS'} |",
                    f"| current at {leak.voltage_v:g} V as trimmed, worst die | {leak.limit_text} nA | "
                    f"{1e9 * worst_i:.1f} nA | {'FAIL' if over_current else 'PASS'} |"]))
    assert s["distinct_dies"] == N_CI_DIES
    assert u["std"] > 2e-3, u                       # mismatch really is switched on (40 dies: 23 mV)
    assert s["all_monotonic"]
    assert not out_of_window and s["trim_failures"] == [], (out_of_window, t)
    assert not over_current and s["i_1v1_failures"] == [], over_current
