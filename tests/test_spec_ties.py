"""The spec is the one source: every limit, corner list, row Pin, bench constant and extraction setting that the
benches, spec_check, the comparison, the limiter flows, the models and the datasheets use equals
spec/specification.toml. A constant changed in one place only (e.g. the Q limit typed again in measure.py) fails
here."""
import inspect
import re
from pathlib import Path

import pytest

from afar import spec

SRC = Path(__file__).resolve().parents[1] / "src" / "afar"


def point_row_pins() -> dict[str, float]:
    return {r.name: r.pin_dbm for r in spec.rectifier_rows() if r.pin_dbm is not None}


def test_bench_constants():
    from afar.benches import measure, rectifier_tran
    from afar.signoff import spec_check
    b = spec.bench()
    assert rectifier_tran.FREQ == b.frequency_hz
    assert rectifier_tran.LOAD_OHMS == b.load_ohms == rectifier_tran.BenchSettings().load_ohms
    assert rectifier_tran.POWER_TOL_DB == b.power_tolerance_db
    assert rectifier_tran.SETTLE_TOL == b.settle_tolerance
    assert rectifier_tran.SETTLE_FLOOR_V == b.settle_floor_v
    assert measure.ANTENNA_OHMS == b.antenna_ohms
    assert inspect.signature(measure.lmatch_q).parameters["r_low"].default == b.antenna_ohms
    assert measure.Q_REALISABLE == spec.row("q_lmatch_m15dbm").max
    assert spec_check.PIN_TOL_DB == b.pin_match_db
    assert rectifier_tran.MAX_POWER_STEPS == b.max_drive_probes
    assert rectifier_tran.MAX_SETTLE == b.max_settle_runs


def test_the_bench_deck_runs_at_the_spec_frequency_and_load():
    from afar import pdk
    from afar.benches import rectifier_tran
    from afar.cells.cross_coupled import CrossCoupledRectifier
    cell = CrossCoupledRectifier()
    deck = rectifier_tran.render(cell.spice(), cell.name, pdk.TT, 0.3, cell.precharge(1.0),
                                 rectifier_tran.BenchSettings(), "method=trap", "tie")
    b = spec.bench()
    sources = re.findall(r"^V[PN]\s+\S+\s+0\s+sin\(0\s+\S+\s+(\S+)", deck, re.I | re.M)
    assert [float(f) for f in sources] == [b.frequency_hz] * 2, deck
    loads = re.findall(r"^RL\s+vout\s+0\s+(\S+)", deck, re.I | re.M)
    assert [float(r) for r in loads] == [b.load_ohms], deck


def test_row_pins_and_ci_points():
    from afar.benches import characterise
    from afar.reports import comparison
    from afar.signoff import rectifier_signoff
    pins = point_row_pins()
    assert set(characterise.SHORT_PINS) == set(pins.values())
    assert set(rectifier_signoff.EXTRACTED_PINS) == set(pins.values()) | {
        r.worst_pin_dbm for r in spec.load(applies_to=("rectifier",)) if r.worst_pin_dbm is not None}
    assert comparison.ROW_PIN == pins
    jobs = characterise.ci_jobs()
    w = spec.ci_worst("ripple")
    assert (w.corner, w.pin_dbm) in jobs
    assert {c for c, _ in jobs} == set(spec.corners("ci")) | {w.corner}


def test_corner_lists():
    from afar.limiter import system
    from afar.reports import characterisation
    from afar.signoff import spec_check
    names = spec.corner_names("spec")
    assert list(system.SYSTEM_CORNERS) == names
    assert {"tt_27C", "ss_m20C", "ss_85C", "ff_m20C", "ff_85C"} <= set(names)   # the mission's minimum
    assert set(names) <= set(spec.corner_names("characterisation"))
    assert set(spec.corner_names("ci")) <= set(names)
    src = inspect.getsource(characterisation.main)
    assert 'spec.corners("ci")' in src and 'spec.corners("characterisation")' in src
    assert inspect.signature(spec_check.main) and 'spec.corner_names("spec")' in inspect.getsource(spec_check.main)


def test_limiter_targets():
    from afar.limiter import dc
    trimmed, leak = spec.row("clamp_trimmed"), spec.row("i_1v1")
    assert dc.V_TARGET == trimmed.target and dc.I_CLAMP == trimmed.current_a
    assert dc.V_INVISIBLE == leak.voltage_v
    # the 1.1 V budget is 1 % of the load current at 1.1 V (issue 6), in the row's unit
    assert leak.max == pytest.approx(0.01 * leak.voltage_v / spec.bench().load_ohms * 1e9)
    assert trimmed.min == pytest.approx(trimmed.target - 0.03) and trimmed.max == pytest.approx(trimmed.target + 0.03)
    from afar.limiter import stability
    damping = spec.row("clamp_damping")
    assert stability.CURRENTS == damping.currents_a and stability.STEP_FRACTION == damping.step_fraction
    assert trimmed.current_a in damping.currents_a          # the loop is stepped at the trim current too


def test_datasheet_limiter_rows_are_the_spec_rows():
    from afar.cells.limiter_pair import PairClampLimiter
    from afar.views import datasheet
    rows = {r.name: r for r in datasheet._limiter_targets(PairClampLimiter())}
    for name, r in rows.items():
        s = spec.row(name)
        assert (r.min, r.max) == (s.min, s.max), name


def test_extraction_settings():
    from afar.cells.cross_coupled import CrossCoupledRectifier
    from afar.cells.dickson import DicksonRectifier
    from afar.cells.static_vth import StaticVthRectifier
    from afar.reports import comparison
    from afar.signoff import extract
    e = spec.extraction()
    tcl = (SRC / "signoff" / "tcl" / "magic_extract.tcl").read_text()
    assert not re.search(r"extresist tolerance\s+\d", tcl) and not re.search(r"cthresh\s+\d", tcl), \
        "the extraction settings are typed in the Tcl script"
    env = extract.magic_env(Path("a.gds"), "c", Path("."), rc=True)
    assert float(env["EXTRESIST_TOLERANCE"]) == e.extresist_tolerance and float(env["CTHRESH"]) == e.cthresh_ff
    for cell in (CrossCoupledRectifier(), DicksonRectifier(), StaticVthRectifier()):
        assert comparison.reduced_nets(cell) == spec.extraction(cell).reduced_nets
    assert set(spec.extraction(CrossCoupledRectifier()).reduced_nets) == {"VOUT", "V1", "VSS", "ISO"}
    from afar.signoff import reduction
    assert reduction.replay_settings().cycles == e.replay_cycles
    assert e.max_reduction_error == spec.ReductionError(**{k: float(v) for k, v in
                                                           spec._data()["views"]["extracted"]["max_reduction_error"].items()})


def test_every_row_names_the_view_that_signs_it():
    rows = spec.load()
    assert all(r.signed_on in r.views for r in rows)
    assert {r.signed_on for r in rows if r.applies_to != "layout"} == {"extracted"}
    assert {r.signed_on for r in rows if r.applies_to == "layout"} == {"layout"}
    d = dict(spec._data()["row"][0])
    for wrong in ("schematic_only", None, "layout"):      # not one of the row's views (or missing) is an error
        with pytest.raises(spec.SpecError, match="signed_on"):
            spec._row({**d, "signed_on": wrong})
    assert spec._row(d).signed_on == "extracted"


def test_comparison_settings():
    from afar.reports import comparison
    c = spec.comparison()
    assert c.sensitivity_bracket_db == spec._data()["comparison"]["sensitivity_bracket_db"]
    # a bracket just wider than the spec's is not interpolated; one just inside is
    v = 1.0
    for width, interpolated in ((c.sensitivity_bracket_db * 0.99, True), (c.sensitivity_bracket_db + 0.1, False)):
        rows = [{"pin_dbm_target": -18.0, "pin_dbm": -18.0, "vout": 0.8},
                {"pin_dbm_target": -18.0 + width, "pin_dbm": -18.0 + width, "vout": 1.2}]
        x = comparison.crossing(rows, v)
        assert (x == x) is interpolated
        if interpolated:
            assert x == pytest.approx(-18.0 + width / 2)
        else:                                        # the whole-dBm Pins around the linear estimate
            assert comparison.refine_pins(rows, (v,)) == [-17.0]
    wide = [{"pin_dbm_target": -20.0, "pin_dbm": -20.0, "vout": 0.6}, {"pin_dbm_target": -17.0, "pin_dbm": -17.0, "vout": 1.2}]
    assert comparison.refine_pins(wide, (0.9,)) == [-19.0, -18.0]     # estimate -18.5
    assert comparison.refine_pins(wide, (1.0,)) == [-18.0]            # estimate -18.0 exactly


def test_signoff_and_model_limits():
    from afar.model import validate
    from afar.signoff import drc
    s, m = spec.signoff(), spec.models()
    assert drc.allowed("magic") == s.magic_drc_errors_max and drc.allowed("klayout") == s.klayout_drc_items_max
    from afar.signoff import plate_resistance
    assert s.storage_plate_max_ohms == spec._data()["signoff"]["storage_plate_max_ohms"]
    assert "storage_plate_max_ohms" in inspect.getsource(plate_resistance.storage_problems)
    assert validate.TOL == m.region_model_vout_error


# the spec's numbers that mean nothing else: typed anywhere in src/ outside afar/spec.py, they are a second source
SPEC_ONLY = (r"900e6", r"160e3", r"160_?000\b", r"68\.75", r"\b72\.0\b", r"\b0\.030\b", r"Q_REALISABLE\s*=\s*\d")


@pytest.mark.parametrize("pattern", SPEC_ONLY)
def test_no_spec_number_typed_in_the_code(pattern):
    hits = [f"{p.relative_to(SRC)}:{n}" for p in sorted(SRC.rglob("*.py")) if p.name != "spec.py"
            for n, line in enumerate(p.read_text().splitlines(), 1)
            if re.search(pattern, line.split("#")[0])]
    assert not hits, f"{pattern} typed in: {hits}"
