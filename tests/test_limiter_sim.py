"""Limiter DC benches in ngspice: monotonic trim, low-power invisibility, Monte Carlo seeds (short CI form)."""
import shutil

import pytest

from afar import pdk
from afar.cells.limiter import CODES, Limiter
from afar.limiter import calibrate, dc

pytestmark = [pytest.mark.sim, pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")]


@pytest.fixture(scope="module")
def tt_curves():
    return dc.run(Limiter(), corner=pdk.TT)


def test_clamp_monotonic_in_code(tt_curves):
    v = calibrate.clamp_table(tt_curves)
    assert calibrate.is_monotonic([v[c] for c in CODES]), v
    steps = [v[c + 1] - v[c] for c in CODES[:-1]]
    assert min(steps) > 0.005 and max(steps) < 0.06, steps          # trim resolution keeps +/-30 mV reachable
    assert v[0] < dc.V_TARGET < v[7]


def test_invisible_at_1v1(tt_curves):
    worst = max(tt_curves[c].i_at(1.1) for c in CODES)
    assert worst < 0.01 * 1.1 / 160e3, f"{worst * 1e9:.1f} nA at 1.1 V"


def test_monte_carlo_seeds_fixed_and_different():
    cell = Limiter()
    a, b, a2 = (calibrate.clamp_table(dc.run(cell, seed=s, codes=(2,))) for s in (11, 12, 11))
    assert a == a2                         # same seed, same die
    assert abs(a[2] - b[2]) > 1e-4         # different seeds, different dies
