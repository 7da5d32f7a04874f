"""One ngspice-backed check of the region model (slow: about a minute the first time, cached after)."""
import pytest

from afar import pdk
from afar.benches.characterise import first_guess
from afar.benches.rectifier_tran import BenchSettings, simulate_point
from afar.model.region_model import model_for
from afar.model.sim_grid import cell_for


@pytest.mark.sim
def test_model_vout_within_15_percent_of_ngspice_n1_m16dbm():
    settings = BenchSettings(load_ohms=160e3)
    sim = simulate_point(cell_for(1, 70), pdk.TT, -16.0, settings, guess=first_guess(-16.0, settings))
    pt = model_for(1, 70, 160e3).at_pin(sim.pin_dbm)
    assert pt.vout == pytest.approx(sim.vout, rel=0.15)
    assert pt.pce == pytest.approx(sim.pce, abs=0.10)
