"""Measurement functions on synthetic waveforms with known answers."""
import math

import numpy as np
import pytest

from afar.benches import measure

SPC = 100
F = 900e6


def sine(amplitude, phase=0.0, cycles=10):
    k = np.arange(cycles * SPC)
    return amplitude * np.cos(2 * np.pi * k / SPC + phase)


def test_fundamental_phasor_recovers_amplitude_and_phase():
    x = sine(0.7, 0.3) + 0.2 + 0.05 * sine(1.0, 0.0)[: 10 * SPC] ** 2
    ph = measure.fundamental_phasor(x, SPC)
    assert abs(ph) == pytest.approx(0.7, rel=1e-6)
    assert math.atan2(ph.imag, ph.real) == pytest.approx(0.3, abs=1e-6)


def test_parallel_rc_from_known_admittance():
    r, c = 12e3, 80e-15
    y = 1 / r + 1j * 2 * np.pi * F * c
    v = sine(1.0)
    i = np.real(y * np.exp(1j * 2 * np.pi * np.arange(10 * SPC) / SPC))
    z = measure.fundamental_impedance(v, i, SPC)
    assert measure.parallel_rc(z, F) == pytest.approx((r, c), rel=1e-6)


def test_delivered_power_and_pce():
    v, i = sine(1.0), sine(1e-3, 0.0)
    assert measure.delivered_power([v], [i]) == pytest.approx(0.5e-3)
    assert measure.pce(1.0, 1e3, 2e-3) == pytest.approx(0.5)
    with pytest.raises(ValueError, match="delivered power"):
        measure.pce(1.0, 1e3, 0.0)


def test_settling_slope_and_ripple():
    t = np.arange(20 * SPC) / SPC / F
    v = 1.0 + 2e4 * t + 0.005 * np.sin(2 * np.pi * F * 2 * t)
    assert measure.settling_slope(v, SPC, 1 / F) == pytest.approx(2e4, rel=1e-3)
    assert measure.ripple(v) == pytest.approx(0.01 + 2e4 * t[-1], rel=0.05)


def test_lmatch_q_and_flag():
    assert measure.lmatch_q(72 * 101) == pytest.approx(10.0)
    assert measure.lmatch_q(72 * 1000) > measure.Q_REALISABLE
    with pytest.raises(ValueError, match="r_high"):
        measure.lmatch_q(50.0)


def test_req_and_dbm():
    assert measure.equivalent_resistance(1.0, 1e-4) == pytest.approx(5e3)
    assert measure.dbm(measure.watts(-15.0)) == pytest.approx(-15.0)
