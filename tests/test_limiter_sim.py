"""Limiter DC benches in ngspice on the pair limiter (shunt_limiter_pair): monotonic trim whose steps fit the trim
window, low-power invisibility at every code, Monte Carlo seeds fixed (short CI form); the kit facts behind the
Monte Carlo bench (afar.limiter.dc)."""
import numpy as np

import pytest

from afar import pdk, spec
from afar.cells.limiter_pair import CODES, PairClampLimiter
from afar.limiter import calibrate, dc

pytestmark = [pytest.mark.sim]


@pytest.fixture(scope="module")
def tt_curves():
    return dc.run(PairClampLimiter(), corner=pdk.TT)


def test_clamp_monotonic_in_code(tt_curves):
    v = calibrate.clamp_table(tt_curves)
    assert calibrate.is_monotonic([v[c] for c in CODES]), v
    steps = [v[c + 1] - v[c] for c in CODES[:-1]]
    window = spec.row("clamp_trimmed")
    assert min(steps) > 0.005 and max(steps) < window.max - window.min, steps   # a step fits inside the window
    assert v[0] < dc.V_TARGET < v[7]


def test_invisible_at_1v1(tt_curves):
    worst = max(tt_curves[c].i_at(dc.V_INVISIBLE) for c in CODES)
    assert calibrate.i_1v1_passes(worst), f"{worst * 1e9:.1f} nA at {dc.V_INVISIBLE:g} V"


def test_monte_carlo_seeds_fixed_and_different():
    cell = PairClampLimiter()
    a, b, a2 = (calibrate.clamp_table(dc.run(cell, seed=s, codes=(2,))) for s in (11, 12, 11))
    assert a == a2                         # same seed, same die
    assert abs(a[2] - b[2]) > 1e-4         # different seeds, different dies


def test_param_agauss_is_drawn_per_instance(tmp_path):
    """Why dc.process_params writes numbers: ngspice evaluates `.param x={AGAUSS(..)}` anew at each instance that
    uses it, so an AGAUSS .param is a per-device draw, not one global process value."""
    import subprocess
    deck = tmp_path / "p.sp"
    deck.write_text("* per-instance\n.param x={AGAUSS(0,1,1)}\n.subckt rr a b\nR1 a b {1k*(1+0.1*x)}\n.ends\n"
                    "X1 1 0 rr\nX2 2 0 rr\nV1 1 0 1\nV2 2 0 1\n.control\nsetseed 7\nop\nprint 1/i(V1)\n"
                    "print 1/i(V2)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    vals = [abs(float(ln.split("=")[1])) for ln in out.splitlines() if "1/i(v" in ln]
    assert len(vals) == 2 and abs(vals[0] - vals[1]) > 1.0      # two instances, two different draws


def test_process_params_are_one_draw_per_die():
    a, b, c = dc.process_params(1001), dc.process_params(1001), dc.process_params(1002)
    assert a == b and a != c
    assert all("AGAUSS" not in ln.upper() and "GAUSS" not in ln.upper() for ln in a)
    draws = [dc.process_draws(s)["sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc"] for s in range(1001, 1401)]
    assert 0.0045 < float(np.std(draws)) < 0.0075        # the kit's 6 mV sigma


def test_kit_relative_gauss_is_zero_in_ngspice(tmp_path):
    """Why dc.KIT_PROCESS_VARY exists: the kit writes its process sigmas for res_xhigh_po (and other resistors and
    junction caps) as `{nominal} + MC_PR_SWITCH*GAUSS(0, rel, 1)`. ngspice's GAUSS(nom, rvar, sig) is relative to
    its first argument, so with 0 there it is always 0; AGAUSS (absolute) does vary."""
    import subprocess
    deck = tmp_path / "g.sp"
    deck.write_text("* gauss\n.param a = {2000.0} + 1*GAUSS(0,0.04,1)\n.param b = {2000.0} + 1*AGAUSS(0,80,1)\n"
                    "R1 1 0 {a}\nR2 2 0 {b}\nV1 1 0 1\nV2 2 0 1\n.control\nset rndseed=5\nsetseed 5\nmc_source\nop\n"
                    "print 1/i(V1)\nprint 1/i(V2)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    vals = [float(ln.split("=")[1]) for ln in out.splitlines() if "1/i(v" in ln]
    assert abs(abs(vals[0]) - 2000.0) < 1e-6            # kit form: no variation
    assert abs(abs(vals[1]) - 2000.0) > 1e-3            # absolute form: varies
