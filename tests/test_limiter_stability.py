"""The clamp-loop step measurement on known waveforms (afar.limiter.stability.measure): a damped ringing of known
damping gives that damping back; a plain exponential recovery reads as no ringing."""
import math

import numpy as np
import pytest

from afar.limiter import stability as st


def waveform(error):
    t = np.arange(0.0, st.T_STOP, st.T_STEP)
    tau = np.clip(t - st.T_UP, 0.0, None)
    v = 1.8 + np.where(t >= st.T_UP, 1e-3 + error(tau), 0.0)      # 1 mV static step plus the loop's error
    return t, v


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.6])
def test_damping_of_a_known_ringing_is_recovered(zeta):
    w = 2 * math.pi / 7e-6                                          # the pair clamp rings near 7 us
    wd = w * math.sqrt(1 - zeta ** 2)
    a = zeta * w                  # the second-order step response's error: extrema every pi/wd, each r = e^(-a pi/wd)
    t, v = waveform(lambda x: 0.045 * np.exp(-a * x) * (np.cos(wd * x) + a / wd * np.sin(wd * x)))
    r = st.measure(t, v, "synthetic", 3, 300e-6)
    assert r.zeta == pytest.approx(zeta, abs=0.02)
    # the final value is read over the window's last 3 us, where zeta 0.1 still rings by a few mV
    assert r.peak == pytest.approx(0.045, rel=0.06) and r.dv_static == pytest.approx(1e-3, abs=3e-3)
    assert r.ringing_peaks >= 2


def test_an_exponential_recovery_has_no_ringing():
    t, v = waveform(lambda x: 0.01 * np.exp(-x / 2e-6))
    r = st.measure(t, v, "synthetic", 3, 300e-6)
    assert r.decay == 0.0 and r.zeta == 1.0 and r.phase_margin_deg == pytest.approx(76.3, abs=0.1)
    assert r.settle_s == pytest.approx(2e-6 * math.log(20), rel=0.01)


def test_a_step_that_moves_nothing_is_an_error():
    t, v = waveform(lambda x: 0.0 * x - 1e-3)
    with pytest.raises(ValueError, match="nothing to read"):
        st.measure(t, v, "synthetic", 3, 300e-6)
