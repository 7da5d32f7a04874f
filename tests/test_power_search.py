"""The bench's drive search (issue 26): bracket the requested Pin on log amplitude, then secant or bisection, within
a count of probes. Run on the bench's own loop (rectifier_tran.simulate_point) with a stand-in settle: a known
P(amplitude) curve instead of ngspice, so every shape and every edge of the count is reachable in milliseconds."""
import math
from types import SimpleNamespace

import pytest

from afar import pdk, spec
from afar.benches import measure
from afar.benches import rectifier_tran as rt
from afar.benches.rectifier_tran import DriveProbe, bracket, next_drive, simulate_point
from afar.benches.runner import SimulationError

CELL = SimpleNamespace(name="stand_in", storage=SimpleNamespace(farads=1e-12))
FAR_DB = 3.0      # the bench's settle returns unsettled when the drive misses by more than this on its first run


def stand_in_settle(curve, bias_db=0.0, calls=None):
    """A settle whose delivered power (dBm) is curve(ln amplitude); far from the target it returns unsettled, its
    power off by bias_db (a pre-charge that was not the steady state)."""
    def settle(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau):
        p_dbm = min(curve(math.log(amp)), 40.0)
        far = abs(p_dbm - pin_dbm) > FAR_DB
        if calls is not None:
            calls.append(amp)
        m = dict(p_in=measure.watts(p_dbm + (bias_db if far else 0.0)), vout=1.0, slope=1e9 if far else 0.0,
                 z=complex(100.0, -3000.0), ripple=1e-3, pce=0.4, r_par=6e4, c_par=5e-14, r_eq=6e4, q=29.0)
        return m, v_ic, 1, {}
    return settle


def curve_of(k, x0, pin, kink):
    """P rises k dB per neper of amplitude through the target at ln A = x0; `kink` steepens it fourfold above
    (a clamp turning on) with a bend."""
    def c(x):
        d = x - x0
        return pin + k * d + ((3 * k * d + 0.3 * k * d * d) if kink and d > 0 else 0.0)
    return c


# biases past FAR_DB make unsettled readings of the wrong sign (a drive 4 dB too high read 1 dB too low)
CASES = [(k, dx, bias, kink, pin) for k in (4.0, 9.0, 20.0, 40.0, 80.0) for dx in (-1.5, 0.0, 0.5)
         for bias in (0.0, -2.5, 2.5, -5.0, 5.0) for kink in (False, True) for pin in (-25.0, -15.0, 0.0)]


def test_the_search_converges_on_every_curve_within_its_count():
    """Slopes 4..80 dB/neper, a start 1.5 nepers high or 0.5 low, unsettled probes biased +-2.5 and +-5 dB, a clamp kink, at
    -25, -15 and 0 dBm: every point converges; the worst count used is printed and is below the spec's count."""
    worst = 0
    for k, dx, bias, kink, pin in CASES:
        guess = math.sqrt(2 * measure.watts(pin) * 15e3) / 2
        r = simulate_point(CELL, pdk.TT, pin, netlist="*", guess=(guess, 0.5),
                           settle_fn=stand_in_settle(curve_of(k, math.log(guess) + dx, pin, kink), bias))
        assert abs(r.pin_dbm - pin) <= rt.POWER_TOL_DB
        assert 1 <= r.power_steps <= rt.MAX_POWER_STEPS
        worst = max(worst, r.power_steps)
    print(f"drive search: worst count {worst} of {rt.MAX_POWER_STEPS} over {len(CASES)} curves")
    assert worst <= 2 * rt.MAX_POWER_STEPS // 3, "the count leaves a third as margin for a curve not tried here"


def test_the_count_is_the_spec_count_at_its_edge():
    """A point whose search converges on its last allowed probe is a result; one that needs one more probe fails."""
    assert rt.MAX_POWER_STEPS == spec.bench().max_drive_probes
    for needed, ok in ((rt.MAX_POWER_STEPS, True), (rt.MAX_POWER_STEPS + 1, False)):
        calls = []

        def settle(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau, calls=calls, needed=needed):
            calls.append(amp)
            err = 0.0 if len(calls) >= needed else (0.5 if len(calls) % 2 else -0.5)
            m = dict(p_in=measure.watts(pin_dbm + err), vout=1.0, slope=0.0, z=complex(1.0, 0.0), ripple=0.0,
                     pce=0.5, r_par=1.0, c_par=1e-15, r_eq=1e4, q=10.0)
            return m, v_ic, 1, {}
        if ok:
            assert simulate_point(CELL, pdk.TT, -15.0, netlist="*", guess=(0.3, 0.5), settle_fn=settle).power_steps == needed
        else:
            with pytest.raises(SimulationError, match=rf"after {rt.MAX_POWER_STEPS} amplitude steps .*last bracket: "
                                                      r"below A=.* above A="):
                simulate_point(CELL, pdk.TT, -15.0, netlist="*", guess=(0.3, 0.5), settle_fn=settle)
        assert len(calls) == min(needed, rt.MAX_POWER_STEPS)


def test_a_drive_that_cannot_reach_the_target_fails_with_its_bracket():
    """P saturates 1 dB below the request (no drive reaches it): a named error with the last bracket, never a result."""
    with pytest.raises(SimulationError, match=r"stand_in schematic tt_27C -15.0 dBm: delivered power not within .*"
                                              r"last bracket: below A=.*, above none"):
        simulate_point(CELL, pdk.TT, -15.0, netlist="*", guess=(0.3, 0.5),
                       settle_fn=stand_in_settle(lambda x: -16.0 - math.exp(-x)))


def test_the_old_stall_is_gone():
    """The probes of the point that failed on the old search (ff -20 C, -25 dBm, schematic: reports of issue 26):
    two unsettled bracket ends, then settled probes above the target. The old false position crept from the
    settled side (0.3195, 0.3184, 0.3175 ... V); the secant of the settled probes steps to the crossing at once."""
    probes = [DriveProbe(math.log(0.310125), -3.058, False), DriveProbe(math.log(0.333428), +1.663, False),
              DriveProbe(math.log(0.325026), +0.940, True), DriveProbe(math.log(0.321459), +0.612, True)]
    widths = [b[1].x - b[0].x for b in (bracket(probes[:n]) for n in (2, 3, 4))]
    x = next_drive(probes, widths)
    secant = math.log(0.321459) - 0.612 * (math.log(0.321459) - math.log(0.325026)) / (0.612 - 0.940)
    assert x == pytest.approx(secant)
    assert 0.314 < math.exp(x) < 0.316      # the settled points give ~ -25.0 dBm near 0.3150 V


def test_an_unsettled_probe_that_a_settled_one_contradicts_is_dropped():
    """An unsettled probe below the target at a drive where a settled probe is already above it was the settling's
    error, not the drive's: it bounds nothing."""
    wrong = DriveProbe(0.0, -1.5, False)
    right = DriveProbe(-0.1, +0.8, True)
    below, above = bracket([wrong, right])
    assert below is None and above == right
    kept = DriveProbe(-0.3, -1.5, False)
    assert bracket([kept, right]) == (kept, right)


def test_a_stalled_bracket_is_bisected():
    """When the bracket has not halved in BISECT_AFTER steps, the next probe is its middle; when it has, the secant
    of the two latest settled probes."""
    probes = [DriveProbe(0.0, -1.0, True), DriveProbe(1.0, +1.0, True), DriveProbe(0.9, +0.9, True),
              DriveProbe(0.85, +0.8, True)]
    assert next_drive(probes, [1.0] * (rt.BISECT_AFTER + 1)) == pytest.approx(0.5 * (0.0 + 0.85))
    secant = 0.85 - 0.8 * (0.85 - 0.9) / (0.8 - 0.9)
    assert next_drive(probes, [1.0, 0.4]) == pytest.approx(secant)


def test_a_wrong_unsettled_reading_does_not_hold_the_search():
    """The first probe reads 3.5 dB low, unsettled, where the drive is really 2 dB high (a pre-charge far above
    the steady state draws little power): it must not become a bracket end the search closes onto."""
    k, pin = 20.0, -15.0
    guess = 0.3
    x0 = math.log(guess) - 2.0 / k                 # the drive that delivers pin
    calls = []

    def settle(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, tau):
        calls.append(amp)
        true_err = k * (math.log(amp) - x0)
        first = len(calls) == 1
        m = dict(p_in=measure.watts(pin_dbm + (-3.5 if first else true_err)), vout=1.0, slope=1e9 if first else 0.0,
                 z=complex(1.0, 0.0), ripple=0.0, pce=0.5, r_par=1.0, c_par=1e-15, r_eq=1e4, q=10.0)
        return m, v_ic, 1, {}
    r = simulate_point(CELL, pdk.TT, pin, netlist="*", guess=(guess, 0.5), settle_fn=settle)
    assert abs(r.pin_dbm - pin) <= rt.POWER_TOL_DB and r.power_steps <= 8, r


def test_a_bracket_is_never_inverted():
    """Two settled probes that disagree with a rising P (noise near the target): the older goes, below.x < above.x."""
    old_above = DriveProbe(0.0, +0.3, True)
    new_below = DriveProbe(0.1, -0.2, True)
    assert bracket([old_above, new_below]) == (new_below, None)
    same_x = [DriveProbe(0.2, -0.1, True), DriveProbe(0.2, +0.1, True)]
    assert bracket(same_x) == (None, same_x[1])
    x = next_drive([old_above, new_below], [])
    assert math.isfinite(x) and x > 0.1


def test_a_probe_that_drew_no_power_steers_no_slope():
    """p_in <= 0 counts as NO_POWER_DB: the next step is the largest step up, not a secant through -99 dB."""
    probes = [DriveProbe(-1.0, -20.0, True), DriveProbe(-0.9, rt.NO_POWER_DB, False)]
    assert next_drive(probes, []) == pytest.approx(-1.0 + rt.MAX_STEP_NEPER)
    assert next_drive([DriveProbe(-1.0, rt.NO_POWER_DB, False)], []) == pytest.approx(-1.0 + rt.MAX_STEP_NEPER)


def test_the_settle_count_is_the_spec_count_at_its_edge(monkeypatch):
    """A pre-charge that settles on its last allowed run is a result; one that needs one more run is an error."""
    assert rt.MAX_SETTLE == spec.bench().max_settle_runs
    for needed, ok in ((rt.MAX_SETTLE, True), (rt.MAX_SETTLE + 1, False)):
        runs = []

        def run(cell, corner, netlist, view, pin_dbm, amp, v_ic, state, settings, label, runs=runs, needed=needed):
            runs.append(v_ic)
            flat = len(runs) >= needed
            return dict(p_in=measure.watts(pin_dbm), vout=1.0, v_end=1.0 + (0.0 if flat else 0.01),
                        v_final=1.0, slope=0.0 if flat else 1e6, node_end={"vout": 1.0})
        monkeypatch.setattr(rt, "_run", run)
        if ok:
            m, _v, n, _s = rt.settle(CELL, pdk.TT, "*", "schematic", -15.0, 0.3, 1.0, None, rt.BenchSettings(), 1e-6)
            assert n == needed
        else:
            with pytest.raises(SimulationError, match=rf"output not settled after {rt.MAX_SETTLE} runs"):
                rt.settle(CELL, pdk.TT, "*", "schematic", -15.0, 0.3, 1.0, None, rt.BenchSettings(), 1e-6)
        assert len(runs) == min(needed, rt.MAX_SETTLE)
