"""One ngspice-backed check of the region model (slow: about a minute the first time, cached after)."""
import pytest

from afar import pdk, spec
from afar.benches.characterise import first_guess
from afar.benches.rectifier_tran import LOAD_OHMS, BenchSettings, simulate_point
from afar.model.region_model import model_for
from afar.model.sim_grid import cell_for


@pytest.mark.sim
def test_model_vout_within_15_percent_of_ngspice_n1_m16dbm():
    settings = BenchSettings(load_ohms=LOAD_OHMS)
    sim = simulate_point(cell_for(1, 70), pdk.TT, -16.0, settings, guess=first_guess(-16.0, settings))
    pt = model_for(1, 70, LOAD_OHMS).at_pin(sim.pin_dbm)
    assert pt.vout == pytest.approx(sim.vout, rel=spec.models().region_model_vout_error)
    assert pt.pce == pytest.approx(sim.pce, abs=0.10)
