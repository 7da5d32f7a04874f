"""De Vita eq. 5 and 8 (afar.model.devita): algebra against the paper's form, diode fit from ngspice."""
import math

import numpy as np
import pytest
from scipy import special

from afar.cells.dickson import DicksonRectifier
from afar.model import devita as D


def fake_fit(i_s=1e-12, n=1.2):
    return D.DiodeFit(i_s, n, 27.0, 0.05, 0.25, 0.0)


def test_eq5_equal_amplitudes_is_the_paper_form():
    fit, v0, stages, i_u = fake_fit(), 0.4, 2, 5e-6
    vu = D.vout_current_load(D.devita_multiplier_amplitudes(stages, v0), i_u, fit)
    lhs = (1 + i_u / fit.i_s) * math.exp(vu / (2 * stages * fit.nvt))
    assert lhs == pytest.approx(special.i0(v0 / fit.nvt), rel=1e-9)


def test_eq8_equal_amplitudes_is_the_paper_form():
    fit, v0, stages, i_u = fake_fit(), 0.3, 1, 2e-6
    amps = D.devita_multiplier_amplitudes(stages, v0)
    vu = D.vout_current_load(amps, i_u, fit)
    expect = 2 * stages * fit.i_s * v0 * special.i1(v0 / fit.nvt) * math.exp(-vu / (2 * stages * fit.nvt))
    assert D.input_power(amps, vu, i_u, fit) == pytest.approx(expect, rel=1e-9)
    assert D.input_power(amps, vu, i_u, fit) > vu * i_u          # efficiency below 1


def test_resistive_load_is_self_consistent():
    fit = fake_fit()
    amps = D.dickson_amplitudes(3, 0.6)
    v = D.vout_resistive_load(amps, 160e3, fit)
    assert v == pytest.approx(D.vout_current_load(amps, v / 160e3, fit), abs=1e-6)
    assert amps == [0.6, 1.2, 0.6]


def test_fit_recovers_a_synthetic_diode():
    v = np.linspace(0, 0.4, 81)
    fit = D.fit_diode(v, 3e-12 * (np.exp(v / (1.3 * D.thermal_voltage(27.0))) - 1), 27.0)
    assert fit.i_s == pytest.approx(3e-12, rel=0.02) and fit.n == pytest.approx(1.3, rel=0.01)


@pytest.mark.sim
def test_fit_to_the_lvt_diode():
    v, i = D.diode_sweep(DicksonRectifier().diode)
    fit = D.fit_diode(v, i, 27.0)
    assert 1.0 < fit.n < 1.6 and 1e-14 < fit.i_s < 1e-9
    assert fit.rms_log_err < 0.1
