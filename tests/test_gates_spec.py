"""Every spec gate at its edges: just past the limit on each side and of each kind fails, just inside passes.
Rows are judged through the same code the flows use (SpecRow, spec_check.evaluate/failing, the bench's settling and
power gates); limits are read from the spec, the edge offsets are ours."""
import math

import pytest

from afar import spec
from afar.benches import measure
from afar.benches.rectifier_tran import POWER_TOL_DB, SETTLE_FLOOR_V, SETTLE_TOL, power_converged, settled
from afar.signoff import spec_check

EPS = 1e-4      # relative step past a limit

MIN_ROWS = ("vout_m16dbm", "vout_m15dbm", "pce_m15dbm", "clamp_damping")
MAX_ROWS = ("vout_max_0dbm", "ripple", "area", "q_lmatch_m15dbm", "i_1v1")


def edges(limit: float, sense: str) -> tuple[float, float]:
    """(just past, just inside) of a limit for a >= ('min') or <= ('max') row."""
    step = EPS * max(abs(limit), 1.0)
    return (limit - step, limit) if sense == "min" else (limit + step, limit)


@pytest.mark.parametrize("name,sense", [(n, "min") for n in MIN_ROWS] + [(n, "max") for n in MAX_ROWS])
def test_row_edges(name, sense):
    """A >= row fails just below its limit, a <= row just above it; both pass exactly at it."""
    r = spec.row(name)
    assert r.sense == sense
    limit = r.min if sense == "min" else r.max
    past, inside = edges(limit, sense)
    assert not r.passes(past) and r.margin(past) < 0
    assert r.passes(inside) and r.margin(inside) == 0


def test_window_row_edges_on_both_sides():
    r = spec.row("clamp_trimmed")
    assert r.sense == "window"
    for past in (r.min - EPS, r.max + EPS):
        assert not r.passes(past), past
    for inside in (r.min, r.max, r.target):
        assert r.passes(inside), inside


@pytest.mark.parametrize("name", MIN_ROWS + MAX_ROWS + ("clamp_trimmed",))
def test_nan_never_passes(name):
    assert not spec.row(name).passes(math.nan)


def test_the_worst_case_follows_the_row_sense():
    vmin, vmax = spec.row("vout_m15dbm"), spec.row("ripple")
    assert vmin.worst([1.4, 1.2, 1.3]) == 1.2            # a >= row: the minimum decides
    assert vmax.worst([5.0, 12.0, 7.0]) == 12.0          # a <= row: the maximum decides
    win = spec.row("clamp_trimmed")
    assert win.worst([1.79, 1.824, 1.775]) == 1.775      # a window: the value nearest an edge (least margin)
    assert win.worst([1.79, 1.826, 1.775]) == 1.826


# ---------------------------------------------------------------- spec_check on result records
def record(corner: str, pin: float, **fields) -> dict:
    base = dict(corner=corner, pin_dbm_target=pin, vout=1.4, pce=0.4, q_lmatch=15.0, ripple=1e-3)
    return {**base, **fields}


def judge(points, rows=None, corners=("tt_27C",), row_corners=None, scope="rectifier"):
    rows = rows or spec.rectifier_rows()
    res = spec_check.evaluate([r for r in rows if r.applies_to == scope], {scope: points}, None, list(corners), row_corners)
    return {r.row.name: r for r in res}


@pytest.mark.parametrize("name,field,scale", [("vout_m15dbm", "vout", 1.0), ("vout_m16dbm", "vout", 1.0),
                                              ("pce_m15dbm", "pce", 100.0), ("q_lmatch_m15dbm", "q_lmatch", 1.0)])
def test_point_rows_through_spec_check(name, field, scale):
    r = spec.row(name)
    limit = r.min if r.min is not None else r.max
    past, inside = edges(limit, r.sense)
    for value, verdict in ((past, "FAIL"), (inside, "PASS")):
        pts = [record("tt_27C", r.pin_dbm, **{field: value / scale})]
        assert judge(pts)[name].status == verdict, (name, value)


def test_a_point_row_reads_its_own_pin_only():
    r = spec.row("vout_m15dbm")
    # a failing value 1 dB away from the row's Pin is not the row's figure: OPEN, not FAIL or PASS
    res = judge([record("tt_27C", r.pin_dbm - 1.0, vout=0.5)])
    assert res["vout_m15dbm"].status == "OPEN" and "not measured" in res["vout_m15dbm"].note


@pytest.mark.parametrize("pin_offset", [0.09, -0.09])
def test_a_point_within_the_pin_match_serves_the_row(pin_offset):
    r = spec.row("vout_m15dbm")
    assert spec_check.PIN_TOL_DB > abs(pin_offset)
    assert judge([record("tt_27C", r.pin_dbm + pin_offset, vout=r.min)])["vout_m15dbm"].status == "PASS"


def test_min_row_reports_the_minimum_over_corners():
    r = spec.row("vout_m15dbm")
    pts = [record("tt_27C", r.pin_dbm, vout=1.5), record("ff_85C", r.pin_dbm, vout=r.min - EPS)]
    res = judge(pts, corners=("tt_27C", "ff_85C"))["vout_m15dbm"]
    assert res.status == "FAIL" and res.worst_margin == pytest.approx(-EPS)


def test_max_row_reports_the_maximum_over_corners_and_pins():
    r = spec.row("ripple")
    lo, hi = r.pin_range_dbm
    pts = [record("tt_27C", r.worst_pin_dbm, ripple=5e-3), record("tt_27C", lo, ripple=(r.max + 0.01) / 1e3),
           record("ff_m20C", r.worst_pin_dbm, ripple=12e-3)]
    res = judge(pts, corners=("tt_27C", "ff_m20C"))["ripple"]
    assert res.values["tt_27C"] == pytest.approx(r.max + 0.01)     # the worst in the range, not the worst-Pin value
    assert res.status == "FAIL"


def test_a_sweep_row_without_its_worst_case_pin_is_open_not_pass():
    """CI once held ripple at -16/-15 dBm, where it is smallest: a best case must not stand for the row."""
    r = spec.row("ripple")
    pts = [record("tt_27C", p, ripple=0.4e-3) for p in spec.row_pins(worst=False)]
    res = judge(pts)["ripple"]
    assert res.status == "OPEN" and f"{r.worst_pin_dbm:g} dBm" in res.note
    assert spec_check.failing([res], strict=True) == ["ripple"]
    assert spec_check.failing([res], strict=False) == []


def test_a_sweep_row_ignores_points_outside_its_range():
    r = spec.row("ripple")
    pts = [record("tt_27C", r.worst_pin_dbm, ripple=3e-3), record("tt_27C", r.pin_range_dbm[1] + 3.0, ripple=1.0)]
    assert judge(pts)["ripple"].status == "PASS"


def test_system_row_at_its_edges():
    r = spec.row("vout_max_0dbm")
    for value, verdict in ((r.max + EPS, "FAIL"), (r.max, "PASS")):
        pts = [record("ss_85C", r.pin_range_dbm[0], vout=1.4), record("ss_85C", r.worst_pin_dbm, vout=value)]
        assert judge(pts, corners=("ss_85C",), scope="rectifier+limiter")["vout_max_0dbm"].status == verdict


def test_area_row_edges_and_open():
    r = spec.row("area")
    for value, verdict in ((r.max * (1 + EPS), "FAIL"), (r.max, "PASS")):
        res = spec_check.evaluate([r], {}, value, ["tt_27C"])
        assert res[0].status == verdict
    res = spec_check.evaluate([r], {}, None, ["tt_27C"])
    assert res[0].status == "OPEN" and spec_check.failing(res, strict=True) == ["area"]


def test_strict_mode_fails_open_rows_and_both_modes_fail_failed_rows():
    r = spec.row("vout_m15dbm")
    res = judge([record("tt_27C", r.pin_dbm, vout=1.5)], corners=("tt_27C", "ss_m20C"))["vout_m15dbm"]
    assert res.status == "OPEN" and res.missing == ("ss_m20C",)
    assert spec_check.failing([res], strict=True) == ["vout_m15dbm"] and spec_check.failing([res], strict=False) == []
    bad = judge([record("tt_27C", r.pin_dbm, vout=r.min - EPS)], corners=("tt_27C", "ss_m20C"))["vout_m15dbm"]
    assert bad.status == "FAIL"      # a failing corner is FAIL even while another is unmeasured
    assert spec_check.failing([bad], strict=False) == ["vout_m15dbm"]


def test_spec_check_main_exit_status(tmp_path, monkeypatch):
    """The command: a clean set exits 0; one value past a limit exits 1; an OPEN row exits 1 only with --strict."""
    import json
    monkeypatch.setattr(spec_check, "RESULTS", tmp_path)
    corners = spec.corner_names("spec")
    good = [record(c, p, vout=1.5, pce=0.45, q_lmatch=15.0, ripple=5e-3) for c in corners
            for p in spec.row_pins()]
    system = [record(c, spec.row("vout_max_0dbm").worst_pin_dbm, vout=1.8) for c in corners]
    (tmp_path / "good.json").write_text(json.dumps(good))
    (tmp_path / "sys.json").write_text(json.dumps(system))
    (tmp_path / "area.json").write_text(json.dumps({"area_mm2": 0.02}))
    args = ["--rectifier", "good", "--system", "sys", "--area", str(tmp_path / "area.json")]
    assert spec_check.main(args + ["--strict"]) == 0
    bad = [dict(p, ripple=(spec.row("ripple").max + 0.01) / 1e3) if p["corner"] == "ff_m20C" else p for p in good]
    (tmp_path / "bad.json").write_text(json.dumps(bad))
    assert spec_check.main(["--rectifier", "bad", "--system", "sys", "--area", str(tmp_path / "area.json")]) == 1
    no_system = ["--rectifier", "good", "--area", str(tmp_path / "area.json")]
    assert spec_check.main(no_system) == 0 and spec_check.main(no_system + ["--strict"]) == 1


# ---------------------------------------------------------------- bench gates: settling and power convergence
@pytest.mark.parametrize("vout", [1.2, -1.2, 0.01])
def test_settling_gate_edges(vout):
    tau = 1e-6
    scale = max(abs(vout), SETTLE_FLOOR_V)
    edge = SETTLE_TOL * scale / tau                  # slope at which the drift over tau is exactly the tolerance
    for sign in (1, -1):
        assert settled(sign * edge * (1 - EPS), tau, vout)
        assert not settled(sign * edge * (1 + EPS), tau, vout)


@pytest.mark.parametrize("pin", [-25.0, -15.0, 0.0])
def test_power_gate_edges(pin):
    for sign in (1, -1):
        assert power_converged(measure.watts(pin + sign * POWER_TOL_DB * (1 - 1e-3)), pin)
        assert not power_converged(measure.watts(pin + sign * POWER_TOL_DB * (1 + 1e-3)), pin)
    assert not power_converged(0.0, pin) and not power_converged(-1e-6, pin)


def test_spec_check_names_a_missing_result_set(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spec_check, "RESULTS", tmp_path)
    assert spec_check.main(["--rectifier", "nothing_here"]) == 1
    assert "nothing_here" in capsys.readouterr().err
