"""Schematic transient checks of the rivals at tt, -15 dBm (short form: 300 cycles), and the static cell's
two states. The full sweeps and the extracted views are in reports/comparison.md."""
import shutil

import pytest

from afar import pdk
from afar.benches.characterise import first_guess
from afar.benches.rectifier_tran import BenchSettings, simulate_point
from afar.cells.dickson import DicksonRectifier
from afar.cells.static_vth import StaticVthRectifier

pytestmark = [pytest.mark.sim, pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")]
SHORT = BenchSettings(cycles=300, window=20)


@pytest.mark.parametrize("cell", [DicksonRectifier(), StaticVthRectifier()], ids=lambda c: c.name)
def test_settles_at_m15dbm(cell):
    r = simulate_point(cell, pdk.TT, -15.0, SHORT, guess=first_guess(-15.0, SHORT))
    assert abs(r.pin_dbm + 15.0) <= 0.05
    assert r.vout > 0.3 and 0 < r.pce < 1
    assert r.ripple < 0.05
    assert r.r_par > 0 and r.c_par > 0


def test_dickson_meets_the_m15dbm_rows_at_tt():
    r = simulate_point(DicksonRectifier(), pdk.TT, -15.0, SHORT, guess=first_guess(-15.0, SHORT))
    assert r.vout >= 1.1 and r.pce >= 0.25


class _FromZero:
    """The static cell with every node pre-charged to 0 V: the start-up (low) state."""

    def __init__(self, cell):
        self.cell, self.name, self.storage, self.PINS = cell, cell.name, cell.storage, cell.PINS

    def precharge(self, vout, instance="xdut"):
        return {k: 0.0 for k in self.cell.precharge(1.0, instance)}

    def spice(self):
        return self.cell.spice()


def test_static_cell_upper_state_is_the_one_measured():
    """Same drive amplitude: the bench's pre-charged run ends in the upper state; a run from zero pre-charge
    rises far more slowly (low start-up state). The bench figures are the upper state's."""
    from afar.benches.rectifier_tran import _run
    cell = StaticVthRectifier()
    up = simulate_point(cell, pdk.TT, -15.0, SHORT, guess=first_guess(-15.0, SHORT))
    low = _run(_FromZero(cell), pdk.TT, cell.spice(), "schematic", -15.0, up.amplitude, 0.0, None, SHORT, "from zero")
    assert low["vout"] < 0.8 * up.vout
