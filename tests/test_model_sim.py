"""One ngspice-backed check of the region model (slow: about a minute the first time, cached after)."""
import pytest

from afar import pdk, spec
from afar.benches import ci_points
from afar.benches.rectifier_tran import LOAD_OHMS, BenchSettings
from afar.model.region_model import model_for
from afar.model.sim_grid import cell_for


@pytest.mark.sim
def test_model_vout_within_15_percent_of_ngspice_n1_m16dbm():
    b = ci_points.bench("region_model_n1_wl70_schematic")
    assert b.cell() == cell_for(1, 70) and b.settings == BenchSettings(load_ohms=LOAD_OHMS)
    sim = ci_points.simulate(b, pdk.TT, -16.0)       # from its committed settled state
    pt = model_for(1, 70, LOAD_OHMS).at_pin(sim.pin_dbm)
    assert pt.vout == pytest.approx(sim.vout, rel=spec.models().region_model_vout_error)
    assert pt.pce == pytest.approx(sim.pce, abs=0.10)
