"""The second limiter topology (VEB multiplier + pfet-pair delta-VGS): netlist, validation, and its DC clamp in
ngspice over temperature (the reason it exists: the first cell falls 2.2 mV/K and fails the cold system row)."""
import re
import shutil

import pytest

from afar import pdk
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
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
def test_clamp_is_flat_over_temperature_and_trim_is_monotonic():
    """tt, code 4, clamp voltage at 300 uA from -20 to 85 C: the first cell moves 233 mV here; this one must stay
    within 60 mV (seen: 39 mV). The trim must be monotonic at each temperature, and the 1.1 V current within
    68.75 nA at code 4."""
    cell = PairClampLimiter()
    runs = dc.run_many(cell, corners=[pdk.Corner("tt", t) for t in (-20.0, 27.0, 85.0)])
    at_code4 = []
    for curves in runs:
        v = calibrate.clamp_table(curves)
        assert calibrate.is_monotonic([v[c] for c in CODES])
        at_code4.append(v[4])
        assert curves[4].i_at(dc.V_INVISIBLE) < 68.75e-9
    assert max(at_code4) - min(at_code4) < 0.060, at_code4
    assert 1.70 < at_code4[1] < 1.90        # 27 C: the trim range (about +-100 mV) is centred near 1.8 V


N_CI_DIES = 6


@pytest.mark.sim
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
def test_short_monte_carlo_trims_every_die_into_the_window(spec_report):
    """CI's short form of the trim calibration: the first 6 of the report's 40 fixed seeds (1001..1006), kit
    mismatch + per-die process draws; the tester routine trims each die at 300 uA, 27 C. Every trimmed die must sit
    within 1.8 V +- 30 mV (issue 6), the dies must differ (variation is on), and each die's trim stays monotonic."""
    s = calibrate.run_mc(N_CI_DIES, PairClampLimiter())
    u, t = s["untrimmed"], s["trimmed"]
    worst_i = max(r["i_1v1"][str(r["code"])] for r in s["rows"])
    spec_report(f"shunt_limiter_pair, short Monte Carlo ({N_CI_DIES} dies, seeds {s['seeds'][0]}..{s['seeds'][-1]}, "
                "tt mc models, 27 C)", "\n".join([
                    "| figure | issue 6 | ours | verdict |", "|---|---|---|---|",
                    f"| untrimmed clamp (code {u['code']}) | (report) | mean {u['mean']:.4f} V, sigma "
                    f"{1e3 * u['std']:.1f} mV | - |",
                    f"| trimmed worst abs(V - 1.8 V) | <= 30 mV | {1e3 * t['worst_dev']:.1f} mV | "
                    f"{'PASS' if t['worst_dev'] <= 0.030 else 'FAIL'} |",
                    f"| current at 1.1 V as trimmed, worst die | <= 68.75 nA | {1e9 * worst_i:.1f} nA | "
                    f"{'PASS' if worst_i <= 68.75e-9 else 'FAIL'} |"]))
    assert s["distinct_dies"] == N_CI_DIES
    assert u["std"] > 2e-3, u                       # mismatch really is switched on (40 dies: 23 mV)
    assert s["all_monotonic"]
    assert t["worst_dev"] <= 0.030, t
    assert worst_i <= 68.75e-9, worst_i
