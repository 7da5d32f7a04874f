"""The bench's impedance and matching measurements: a linear R || C load simulated in ngspice must come back as
the same R and C through measure.fundamental_impedance / parallel_rc; lmatch_q and the Q > 30 flag."""
import math

import numpy as np
import pytest

from afar import spec
from afar.benches import measure
from afar.benches.rectifier_tran import FREQ, SAMPLES_PER_CYCLE
from afar.benches.runner import Deck, run_deck
from afar.reports.comparison import q_flagged


def rc_deck(r, c, amplitude=0.3, cycles=40):
    period = 1.0 / FREQ
    return "\n".join([
        "* linear R || C through the bench's measurement path (differential, antiphase sources)",
        f"VP p 0 sin(0 {amplitude} {FREQ:g} 0 0 0)", f"VN n 0 sin(0 {amplitude} {FREQ:g} 0 0 180)",
        f"R1 p n {r:g}", f"C1 p n {c:g}",
        ".control", f"tran {period / SAMPLES_PER_CYCLE:.6g} {cycles * period:.6g} 0 {period / SAMPLES_PER_CYCLE:.6g}",
        "linearize", "set wr_singlescale", "wrdata out.txt v(p) v(n) i(vp) i(vn)", ".endc", ".end", ""])


@pytest.mark.sim
@pytest.mark.parametrize("r, c", [(15e3, 60e-15), (2e3, 300e-15), (100e3, 5e-15)])
def test_fundamental_impedance_of_linear_rc(r, c):
    folder = run_deck(Deck(f"rc check {r} {c}", rc_deck(r, c)))
    data = np.loadtxt(folder / "out.txt")
    n = (len(data) - 1) // SAMPLES_PER_CYCLE * SAMPLES_PER_CYCLE
    last = data[n - 10 * SAMPLES_PER_CYCLE:n]
    vp, vn, ip, in_ = last[:, 1], last[:, 2], last[:, 3], last[:, 4]
    # exactly as the bench: differential voltage, current into the circuit = -i(source)
    z = measure.fundamental_impedance(vp - vn, (-ip + in_) / 2.0, SAMPLES_PER_CYCLE)
    r_m, c_m = measure.parallel_rc(z, FREQ)
    assert r_m == pytest.approx(r, rel=0.01)
    assert c_m == pytest.approx(c, rel=0.01)
    # the delivered power is the power in R
    p = measure.delivered_power([vp, vn], [-ip, -in_])
    v0 = abs(measure.fundamental_phasor(vp - vn, SAMPLES_PER_CYCLE))
    assert p == pytest.approx(v0 ** 2 / (2 * r), rel=0.01)
    assert measure.equivalent_resistance(v0, p) == pytest.approx(r, rel=0.01)


def test_parallel_rc_algebra():
    r, c = 20e3, 80e-15
    z = 1.0 / (1.0 / r + 1j * 2 * math.pi * FREQ * c)
    assert measure.parallel_rc(z, FREQ) == pytest.approx((r, c), rel=1e-9)


@pytest.mark.parametrize("q", [0.5, 5.0, 30.0, 42.0])
def test_lmatch_q_inverts_the_l_section(q):
    r_high = measure.ANTENNA_OHMS * (1 + q * q)
    assert measure.lmatch_q(r_high) == pytest.approx(q, rel=1e-12)


def test_lmatch_q_rejects_a_low_resistance():
    with pytest.raises(ValueError, match="r_high"):
        measure.lmatch_q(50.0)


def test_q_flag_marks_only_points_above_the_limit():
    q = spec.row("q_lmatch_m15dbm").max
    assert measure.Q_REALISABLE == q
    # just past the limit (q + 0.1) is flagged, at and just inside it is not
    rows = [dict(pin_dbm_target=p, q_lmatch=x) for p, x in ((-25, q + 11), (-22, q + 0.1), (-20, q), (-15, q - 0.1),
                                                             (-10, 12.0))]
    assert q_flagged(rows) == [-25, -22]


def test_point_log_reads_committed_and_build_logs_once(tmp_path):
    """--resume reads the committed point log as well as build/ (a fresh machine has only the former);
    a record present in both counts once, and build records come after the committed ones."""
    import json
    from afar.reports.comparison import logged_points
    a = {"cell": "x", "corner": "tt_27C", "view": "extracted", "pin_dbm_target": -15.0, "vout": 1.2, "tag": "sweep"}
    b = {**a, "pin_dbm_target": -20.0, "error": "did not settle"}
    kept, build = tmp_path / "kept.jsonl", tmp_path / "build.jsonl"
    kept.write_text(json.dumps(a) + "\n")
    build.write_text(json.dumps(dict(reversed(list(a.items())))) + "\n" + json.dumps(b) + "\n")
    assert logged_points((kept, build)) == [a, b]
    assert logged_points((tmp_path / "none.jsonl", kept)) == [a]


def test_a_logged_point_is_judged_by_the_current_settling_gate():
    """A point settled under an earlier (looser) gate and logged becomes an error record once the spec's gate fails
    it; one just inside the gate stays a value."""
    from afar.benches.rectifier_tran import SETTLE_FLOOR_V, SETTLE_TOL
    from afar.cells.dickson import DicksonRectifier
    from afar.reports.comparison import regate
    cell = DicksonRectifier()
    tau = 160e3 * cell.storage.farads
    for vout in (0.02, 1.0):
        edge = SETTLE_TOL * max(vout, SETTLE_FLOOR_V) / tau
        row = {"cell": cell.name, "corner": "tt_27C", "view": "extracted", "pin_dbm_target": -25.0, "vout": vout,
               "load_ohms": 160e3, "tag": "sweep"}
        for sign in (1, -1):
            assert regate({**row, "slope_v_per_s": sign * edge * 0.999}, {cell.name: cell}) == {**row, "slope_v_per_s": sign * edge * 0.999}
            assert "error" in regate({**row, "slope_v_per_s": sign * edge * 1.001}, {cell.name: cell})
