"""The system row held by power conservation (afar.limiter.power_bound): the bound on synthetic clamp curves with
known answers, and CI's short form of the row at every spec corner on the pair limiter (its DC sweep per corner)."""
import math

import numpy as np
import pytest

from afar import shortfalls, spec
from afar.benches import measure
from afar.cells.limiter_pair import PairClampLimiter
from afar.limiter import dc
from afar.limiter.power_bound import system_bound_points, vout_bound
from afar.signoff import spec_check

RL = 160e3


def curve(i_of_v):
    v = np.arange(1.0, 2.2 + 1e-9, 0.01)
    return dc.Curve(4, v, i_of_v(v))


def test_bound_with_no_limiter_is_the_resistive_one():
    c = curve(lambda v: 0.0 * v)
    p = 20e-6
    assert vout_bound(c, p, RL) == pytest.approx(math.sqrt(p * RL), abs=2e-4)     # V^2/RL = P


def test_bound_with_a_steep_clamp_sits_at_the_clamp():
    # 300 uA at 1.80 V, 16 uA per mV (the pair clamp's slope): 1 mW is drawn near 1.8 + (555 - 300)/16 mV
    c = curve(lambda v: np.maximum(300e-6 + 16e-3 * (v - 1.8), 0.0))
    b = vout_bound(c, 1e-3, RL)
    assert b * (300e-6 + 16e-3 * (b - 1.8) + b / RL) == pytest.approx(1e-3, rel=1e-3)
    assert 1.81 < b < 1.82


def test_bound_rises_with_power_and_is_nan_past_the_sweep():
    c = curve(lambda v: 1e-4 * np.exp((v - 1.8) / 0.05))
    b = [vout_bound(c, p, RL) for p in (1e-5, 1e-4, 1e-3)]
    assert b[0] < b[1] < b[2]
    assert math.isnan(vout_bound(curve(lambda v: 0.0 * v), 1.0, RL))
    with pytest.raises(ValueError, match="p_in_w"):
        vout_bound(c, 0.0, RL)


@pytest.mark.sim
def test_pair_limiter_holds_the_system_row_at_every_spec_corner(spec_report):
    """The row's worst case is its highest Pin (0 dBm) at every corner; the bound holds it for any rectifier."""
    row = spec.row("vout_max_0dbm")
    points = system_bound_points(PairClampLimiter())
    corners = spec.corner_names("spec")
    results = spec_check.evaluate([row], {"rectifier+limiter": points}, None, corners)
    spec_report(f"shunt_limiter_pair + any passive rectifier: bound on Vout at {row.worst_pin_dbm:g} dBm "
                "(V * (I_lim + V/RL) = Pin; each die at its 27 C trim code)", spec_check.table(results, corners))
    assert {p["corner"] for p in points} == set(corners)
    for p in points:    # the bound is where the limiter and RL draw exactly Pin
        assert p["vout"] * (p["i_clamp_at_bound"] + p["vout"] / spec.bench().load_ohms) == pytest.approx(
            measure.watts(row.worst_pin_dbm), rel=0.02)
    problems = shortfalls.unlisted(results, "shunt_limiter_pair", "schematic")
    assert not problems, problems
