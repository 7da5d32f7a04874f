"""Trends of the region model's computed curves (kit-extracted device figures, tt 27 C).

The first call extracts the device figures with ngspice (~30 s) and caches them in build/; later runs
read the cache. Trends as Wei states them (wei2011_differential_rf_frontend_gen2.txt, section II.C) where
the model and ngspice agree; where they do not (peak PCE versus N), the test pins down what the model
and ngspice actually show (reports/model_validation.md, "Trends").
"""
import numpy as np
import pytest

from afar.model.region_model import model_for

PINS = np.arange(-32.0, -4.0, 0.5)


def curve(n, wl, rl):
    pts = model_for(n, wl, rl).sweep(PINS)
    return np.array([p.vout for p in pts]), np.array([p.pce for p in pts])


def peak(n, wl, rl):
    _, pce = curve(n, wl, rl)
    k = int(np.argmax(pce))
    return PINS[k], pce[k]


@pytest.fixture(scope="module")
def peaks_by_n():
    return {n: peak(n, 70, 160e3) for n in (1, 2, 3)}


def test_peak_pce_moves_to_higher_pin_as_n_rises(peaks_by_n):
    """Wei's right shift of the optimal region with N holds."""
    assert peaks_by_n[1][0] < peaks_by_n[2][0] < peaks_by_n[3][0]


def test_peak_pce_does_not_fall_as_n_rises(peaks_by_n):
    """Finding: the expected fall of peak PCE with N does not hold here (Pin = delivered power under an ideal
    match, RL = 160 kOhm): the peak rises with N in the model and in ngspice (reports/model_validation.md)."""
    assert peaks_by_n[1][1] < peaks_by_n[2][1] < peaks_by_n[3][1]


def test_peak_pce_pin_rises_as_rl_falls():
    pins = [peak(2, 70, rl)[0] for rl in (320e3, 160e3, 80e3)]
    assert pins[0] < pins[1] < pins[2]


@pytest.mark.parametrize("pin", [-19.0, -16.0, -13.0, -10.0])
def test_vout_rises_with_rl_at_fixed_pin(pin):
    vo = [model_for(2, 70, rl).at_pin(pin).vout for rl in (80e3, 160e3, 320e3)]
    assert vo[0] < vo[1] < vo[2]


def test_peak_pce_falls_as_wl_rises():
    """Model and ngspice agree (reports/model_validation.md): over W/L 30..100 the smaller device wins at
    RL = 160 kOhm, its lower capacitance at X outweighing its higher on-resistance."""
    pk = [peak(2, wl, 160e3)[1] for wl in (30, 50, 70, 100)]
    assert pk[0] > pk[1] > pk[2] > pk[3]


@pytest.mark.parametrize("n", [2, 3])
def test_n_stages_behave_as_one_stage_into_rl_over_n(n):
    """Why peak PCE does not fall with N here: with every stage's bodies on its own nodes the N stages are
    alike, each carrying Io at Vo/N (a load RL/N) and taking Pin/N. The computed curves of N stages at
    (RL, Pin) and one stage at (RL/N, Pin - 10 log N) coincide. In the model this follows from its
    structure (identical stages, Pin = N x stage power); the report's stage-scaling table holds ngspice to it."""
    pin1 = PINS - 10 * np.log10(n)
    one = model_for(1, 70, 240e3 / n).sweep(pin1)
    many = model_for(n, 70, 240e3).sweep(PINS)
    pce1, pcen = np.array([p.pce for p in one]), np.array([p.pce for p in many])
    assert np.max(np.abs(pce1 - pcen)) < 0.02
    assert np.allclose([p.vout / n for p in many], [p.vout for p in one], rtol=0.03)
