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


def test_damping_row_takes_the_least_damped_current_per_corner():
    def result(corner, decay):
        return st.StepResult(corner, 3, 20e-6, 1.8, 1e-3, 0.01, decay, 3, 1e-6)
    row = st.damping_row([result("tt_27C", 0.1), result("tt_27C", 0.6), result("ff_85C", 0.0)])
    assert row.values["tt_27C"] == pytest.approx(result("tt_27C", 0.6).zeta)      # decay 0.6 rings longest
    assert row.values["ff_85C"] == 1.0 and row.status == "FAIL"


@pytest.mark.sim
def test_pair_clamp_damping_at_every_spec_corner(spec_report):
    """CI measures the damping row where it lives: every spec corner at the row's operating currents (a corner's
    worst current decides). Corners that miss it must be on spec/shortfalls.toml."""
    from afar import shortfalls, spec
    from afar.cells.limiter_pair import PairClampLimiter
    from afar.signoff import spec_check
    res = st.run(PairClampLimiter(), corners=spec.corners("spec"))
    assert len(res) == len(spec.corners("spec")) * len(spec.row("clamp_damping").currents_a)
    row = st.damping_row(res)
    spec_report("shunt_limiter_pair clamp loop, load step (schematic; per corner the least damped current)",
                st.table(res) + "\n\n" + spec_check.table([row], spec.corner_names("spec")))
    problems = shortfalls.unlisted([row], "shunt_limiter_pair", "schematic")
    assert not problems, problems
