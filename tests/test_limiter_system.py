"""Rectifier + limiter system bench pieces, on the pair limiter (shunt_limiter_pair): the limiter's node pre-charge,
the clamp-aware settling time constant and the drive guess (the full system points take minutes each and run in
`python -m afar.limiter.system`)."""
import pytest

from afar import pdk
from afar.benches.rectifier_tran import BenchSettings, clamped
from afar.cells.limiter_pair import PairClampLimiter
from afar.limiter import dc
from afar.limiter.system import RectifierWithLimiter, clamped_guess, limiter_nodes

pytestmark = [pytest.mark.sim]


def test_limiter_nodes_are_the_internal_nets():
    cell = RectifierWithLimiter(code=4)
    assert cell.limiter == PairClampLimiter()                   # the one limiter the flow signs off
    nodes = limiter_nodes(cell._limiter_view(), cell.limiter.name)
    assert set(nodes) == {"G2", "G1", "G0", "N", "A", "A2", "E", "DM", "S", "O"}
    assert not {"VOUT", "VSS", "TRIM0", "TRIM1", "TRIM2"} & set(nodes)


def test_precharge_sets_limiter_nodes_at_their_dc_values():
    cell = RectifierWithLimiter(code=4)
    low, high = cell.precharge(1.1), cell.precharge(1.9)
    # below the clamp the comparator output O (the shunt's gate) stays low (shunt off); above it O is well up
    assert low["xdut.xl.O"] < 0.1
    assert high["xdut.xl.O"] > 0.5
    # the ladder's taps fall from VOUT to the pnp's emitter E, with the PTAT signal across A..A2
    n = {k: high[f"xdut.xl.{k}"] for k in ("G0", "N", "A", "A2", "E")}
    assert n["E"] < n["A2"] < n["A"] < n["N"] < n["G0"] < 1.9


def test_settle_tau_short_only_when_the_clamp_conducts():
    cell = RectifierWithLimiter(code=4)
    settings = BenchSettings(cycles=1000)
    tau = cell.settle_tau(pdk.TT, cell.spice(), settings)
    rc = settings.load_ohms * cell.storage.farads
    loop = cell.limiter.LOOP_TAU_S
    assert tau(1.1) - loop == pytest.approx(rc, rel=0.05)  # clamp off: RL*C (+ the clamp loop's own node)
    assert tau(1.85) - loop < 0.01 * rc                      # clamp on: C on the clamp's small-signal resistance
    assert not clamped(tau, 1.1) and clamped(tau, 1.85)


def test_clamped_guess_drive_falls_with_req():
    a15, v15 = clamped_guess(-15.0)
    a0, v0 = clamped_guess(0.0)
    assert a0 > a15 and v0 <= dc.V_TARGET                  # never pre-charged above the clamp's target
    assert a0 == pytest.approx(1.0, rel=0.01)               # 1 mW into ~2 kOhm differential
