"""Schematic transient checks of the rivals at tt, -15 dBm (short form: 300 cycles), each started from its committed
settled state (afar.benches.ci_points), and the static cell's two states. The full sweeps and the extracted views
are in reports/comparison.md."""
import pytest

from afar import pdk, spec
from afar.benches import ci_points
from afar.benches.rectifier_tran import BenchSettings, power_converged
from afar.cells.dickson import DicksonRectifier
from afar.cells.static_vth import StaticVthRectifier

pytestmark = [pytest.mark.sim]
SHORT = BenchSettings(cycles=300, window=20)
PIN = spec.row("vout_m15dbm").pin_dbm      # the -15 dBm rows' Pin


BENCH = {DicksonRectifier().name: "dickson_schematic_c300", StaticVthRectifier().name: "static_vth_schematic_c300"}


def settle(cell):
    b = ci_points.bench(BENCH[cell.name])
    assert b.settings == SHORT and b.cell() == cell
    return ci_points.simulate(b, pdk.TT, PIN)


@pytest.mark.parametrize("cell", [DicksonRectifier(), StaticVthRectifier()], ids=lambda c: c.name)
def test_settles_at_m15dbm(cell):
    r = settle(cell)
    assert power_converged(r.p_in, PIN)
    assert r.vout > 0.3 and 0 < r.pce < 1
    assert r.ripple < 0.05
    assert r.r_par > 0 and r.c_par > 0


def test_dickson_meets_the_m15dbm_rows_at_tt():
    r = settle(DicksonRectifier())
    assert spec.row("vout_m15dbm").passes(r.vout) and spec.row("pce_m15dbm").passes(100 * r.pce)


class _FromZero:
    """The static cell with every node pre-charged to 0 V: the start-up (low) state."""

    def __init__(self, cell):
        self.cell, self.name, self.storage, self.PINS = cell, cell.name, cell.storage, cell.PINS

    def precharge(self, vout, instance="xdut"):
        return {k: 0.0 for k in self.cell.precharge(1.0, instance)}

    def spice(self):
        return self.cell.spice()


def test_static_cell_upper_state_is_the_one_measured():
    """Same drive amplitude: the settled point CI measures is in the upper state; a run from zero pre-charge
    rises far more slowly (low start-up state). The bench figures are the upper state's."""
    from afar.benches.rectifier_tran import _run
    cell = StaticVthRectifier()
    up = settle(cell)
    low = _run(_FromZero(cell), pdk.TT, cell.spice(), "schematic", PIN, up.amplitude, 0.0, None, SHORT, "from zero")
    assert low["vout"] < 0.8 * up.vout
