"""The cross-coupled rectifier's short-form benches in ngspice, held against the spec; planted faults.

Short form: the point rows (-16 and -15 dBm) at the spec's CI corners, and the ripple row at its worst case
(spec [ci.worst]: 0 dBm at the corner where the full run peaks). Rows that do not pass must be on
spec/shortfalls.toml; listed rows that pass fail the test.
"""
import pytest

from afar import pdk, shortfalls, spec
from afar.benches import characterise, ci_points
from afar.benches.rectifier_tran import BenchSettings, power_converged, settled
from afar.benches.runner import Deck, SimulationError, run_deck
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.signoff import spec_check
from planted_faults import FAULT_COUPLING, FAULT_DIODES, gates_as_diodes

pytestmark = [pytest.mark.sim]

CORNERS = spec.corner_names("ci")
ROWS_OWNED = ("vout_m16dbm", "vout_m15dbm", "pce_m15dbm", "q_lmatch_m15dbm", "ripple")


def row_corners() -> dict[str, list[str]]:
    """Each sweep row at its CI worst corner; the point rows at every CI corner."""
    return {"ripple": [spec.ci_worst("ripple").corner.name]}


def evaluate(points, corners=CORNERS):
    rows = [r for r in spec.load() if r.name in ROWS_OWNED]
    return {r.row.name: r for r in spec_check.evaluate(rows, {"rectifier": points}, None, corners, row_corners())}


@pytest.fixture(scope="module")
def short_form():
    # each point starts from its committed settled state (afar.benches.ci_points); the gates are the bench's own
    points = ci_points.sweep(ci_points.bench("cc_rect_n2_schematic"))
    characterise.save_dicts(points, "cc_rect_n2_schematic_short")
    return points


def test_short_form_meets_the_rows_it_owns(short_form, spec_report):
    results = evaluate(short_form)
    spec_report("cc_rect_n2 schematic, short form (ripple at its worst point: "
                f"{spec.ci_worst('ripple').corner.name}, {spec.ci_worst('ripple').pin_dbm:g} dBm)",
                spec_check.table(list(results.values()), CORNERS))
    assert set(results) == set(ROWS_OWNED)
    assert not shortfalls.unlisted(results.values(), "cc_rect_n2", "schematic")
    # the ripple row was read at its worst case, not at the point rows' Pins
    assert list(results["ripple"].values) == [spec.ci_worst("ripple").corner.name]


def test_points_hit_the_requested_power_and_settled(short_form):
    tau = spec.bench().load_ohms * CrossCoupledRectifier().storage.farads
    for p in short_form:
        assert power_converged(p["p_in"], p["pin_dbm_target"])
        assert settled(p["slope_v_per_s"], tau, p["vout"])


def test_fault_gates_rewired_as_diodes_fails_pce():
    """Planted fault 1 (tests/planted_faults.py, gates_as_diodes): the spec check must fail on PCE."""
    b = FAULT_DIODES
    assert b.netlist_of(b.cell()) == gates_as_diodes(CrossCoupledRectifier())    # the bench runs the fault
    assert b.netlist_of(b.cell()) != CrossCoupledRectifier().spice()
    p = ci_points.simulate(b, pdk.TT, -15.0)
    assert p.view == "fault_diodes"
    results = evaluate([p.as_dict()])
    assert results["pce_m15dbm"].status == "FAIL", results["pce_m15dbm"].values


def test_fault_coupling_tenth_fails_the_spec_check_on_lmatch_q(short_form):
    """Planted fault 2 (tests/planted_faults.py, coupling_tenth: coupling MiM cut to a tenth): the spec check must
    fail. It fails on the L-match Q row
    (seen: Q 35.1 > 30 at tt -15 dBm, nominal about 16). Finding: under the ideal-conjugate-match definition
    of Pin the source absorbs the extra series reactance, so Vout at -15 dBm does not fall (it rose, 1.72 V);
    the fault shows as a much higher Req and L-match Q, which the spec's Q row rejects."""
    b = FAULT_COUPLING
    cell = b.cell()
    assert cell.stage.coupling.farads == pytest.approx(CrossCoupledRectifier().stage.coupling.farads / 10, rel=0.02)
    p = ci_points.simulate(b, pdk.TT, -15.0, cell=cell).as_dict()
    nominal = next(q for q in short_form if q["corner"] == "tt_27C" and q["pin_dbm_target"] == -15.0)
    assert p["r_eq"] > 2.5 * nominal["r_eq"]
    results = evaluate([p])
    assert results["q_lmatch_m15dbm"].status == "FAIL", results["q_lmatch_m15dbm"].values


def test_a_failing_deck_is_an_error_naming_it():
    bad = Deck("deliberately broken deck", "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n"
                                            "wrdata out.txt v(nonexistent)\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="deliberately broken deck"):
        run_deck(bad)


def test_a_deck_over_its_time_is_an_error_naming_it():
    slow = Deck("deliberately slow deck", "* slow\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\n"
                                          "tran 1f 1u\nwrdata out.txt v(a)\n.endc\n.end\n", timeout_s=2.0)
    with pytest.raises(SimulationError, match="deliberately slow deck.*exceeded"):
        run_deck(slow)


def test_the_same_deck_run_twice_at_once_lands_one_cached_run():
    """Two benches (threads or processes) may run the same deck at the same time: each runs in a private folder
    renamed into the cache when it ends, so neither deletes the other's files and no private folder is left."""
    import uuid
    from concurrent.futures import ThreadPoolExecutor

    from afar.benches.runner import RUNS
    deck = Deck("twin deck", f"* twin {uuid.uuid4()}\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.control\ntran 10p 20n\n"
                             "wrdata out.txt v(a)\n.endc\n.end\n")
    with ThreadPoolExecutor(4) as pool:
        folders = list(pool.map(lambda _: run_deck(deck), range(4)))
    assert len(set(folders)) == 1 and (folders[0] / "done.json").is_file()
    assert (folders[0] / "out.txt").stat().st_size > 0
    assert not list(RUNS.glob(f"{deck.key}.run*"))


def test_a_run_uses_one_openmp_thread():
    """ngspice takes its OpenMP team size from `num_threads` (2 when unset), not from OMP_NUM_THREADS: parallel runs
    must each get one thread, or they spin against each other on a 2-core machine."""
    import uuid
    folder = run_deck(Deck("thread count", f"* threads {uuid.uuid4()}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                           "echo threads=$num_threads\nwrdata out.txt v(a)\n.endc\n.end\n"))
    assert "threads=1" in (folder / "ngspice.log").read_text()


def test_bench_settings_validation():
    with pytest.raises(ValueError, match="bench.window=3"):
        BenchSettings(window=3)
    with pytest.raises(ValueError, match="bench.load_ohms"):
        BenchSettings(load_ohms=0)


def test_a_cached_record_is_reused_only_by_the_code_that_measured_it(monkeypatch, tmp_path):
    """The runner's cache is keyed by the deck; a run's measured record also by the measuring code's digest. The same
    deck under other measuring code is measured again (its waveform was dropped: the deck runs again), never read
    from the other code's record."""
    import afar.benches.rectifier_tran as rt
    from afar.benches import runner
    from afar.benches.runner import ngspice_counts
    from afar.cells.dickson import DicksonRectifier
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")          # an empty cache of its own
    cell, tiny, label = DicksonRectifier(), BenchSettings(cycles=30, window=10), "cache key"
    before = ngspice_counts()
    first = rt._run(cell, pdk.TT, cell.spice(), "schematic", -15.0, 0.8, 1.0, None, tiny, label)
    assert ngspice_counts()["run"] == before["run"] + 1
    before = ngspice_counts()
    again = rt._run(cell, pdk.TT, cell.spice(), "schematic", -15.0, 0.8, 1.0, None, tiny, label)
    assert ngspice_counts()["run"] == before["run"] and again["vout"] == first["vout"]       # reused
    # deliberate test bug: the measuring code's digest changed, as an edit of the measurement would change it
    monkeypatch.setattr(rt, "measuring_code_digest", lambda: "othercode")
    other = rt._run(cell, pdk.TT, cell.spice(), "schematic", -15.0, 0.8, 1.0, None, tiny, label)
    assert ngspice_counts()["run"] == before["run"] + 1                                     # measured afresh
    assert other["vout"] == pytest.approx(first["vout"], rel=1e-9)
