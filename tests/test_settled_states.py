"""CI's settled-state fixtures (afar.benches.settled_states, afar.benches.ci_points; issue 32): one per CI bench,
each for the netlist it was made for; a fixture of another netlist, a missing or garbled one is an error naming
`make fixtures`; a start far from the steady state still ends settled or fails by name."""
import dataclasses
import json
import shutil

import pytest

from afar import pdk
from afar.benches import ci_points, settled_states
from afar.benches.rectifier_tran import BenchSettings, power_converged, settled
from afar.benches.runner import SimulationError
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.devices import Mos
from planted_faults import FAULT_BENCHES

SCHEMATIC = ci_points.bench("cc_rect_n2_schematic")
# every bench CI holds: the product's, and the planted faults' (test code, tests/planted_faults.py)
CI_BENCHES = ci_points.all_benches(FAULT_BENCHES)


@pytest.mark.signoff
def test_every_ci_bench_has_a_fixture_of_its_current_netlist_and_no_other_file_is_there():
    """The list CI holds and the fixtures are one: each bench's every (corner, Pin) loads for the netlist built now
    (the extracted view from this run's sign-off of the block), and no fixture belongs to no bench. The planted
    faults' benches (tests/planted_faults.py) are among them: `make fixtures` loads them with --benches-from."""
    assert {b.label for b in FAULT_BENCHES} == {"cc_rect_n2_fault_diodes", "cc_rect_n2_fault_coupling"}
    for b in CI_BENCHES:
        cell = b.cell()
        netlist = b.netlist_of(cell)
        for corner, pin in b.jobs():
            p = settled_states.load(b.label, b.key_of(cell, netlist), corner, pin)
            assert p.amplitude > 0 and p.vout != 0 and "vout" in p.nodes, (b.label, corner.name, pin)   # a fault may pump negative
            assert set(cell.precharge(1.0)) <= set(p.nodes), (b.label, sorted(p.nodes))
    files = {p.stem for p in settled_states.FIXTURES.glob("*.json")}
    assert files == {b.label for b in CI_BENCHES}
    # the rectifier's benches cover exactly the spec's CI points
    from afar.benches.characterise import ci_jobs
    assert [(c.name, p) for c, p in ci_points.bench("cc_rect_n2_extracted").jobs()] == [(c.name, p) for c, p in ci_jobs()]


def test_a_fixture_for_another_netlist_is_refused_as_stale():
    """One device 10 nm wider: the schematic's digest and the extracted view's key (its GDS) both change, and the
    fixtures refuse the changed cell before any run."""
    base = CrossCoupledRectifier()
    wider = dataclasses.replace(base, stage=dataclasses.replace(
        base.stage, nmos=Mos(pdk.NFET_LVT, w=base.stage.nmos.w + 0.01, l=base.stage.nmos.l, fingers=base.stage.nmos.fingers)))
    assert wider.spice() != base.spice()
    corner, pin = SCHEMATIC.jobs()[0]
    digest = settled_states.netlist_digest
    assert settled_states.load(SCHEMATIC.label, digest(base.spice()), corner, pin).amplitude > 0
    with pytest.raises(settled_states.StaleFixture, match="make fixtures"):
        settled_states.load(SCHEMATIC.label, digest(wider.spice()), corner, pin)
    # refused before any run: a stale start never reaches the bench
    with pytest.raises(settled_states.StaleFixture, match="make fixtures"):
        ci_points.simulate(SCHEMATIC, corner, pin, cell=wider)
    with pytest.raises(settled_states.StaleFixture):
        ci_points.sweep(SCHEMATIC, cell=wider)
    # the extracted view: the key of the wider cell's layout is not the fixture's
    from afar.signoff.check import extracted_view_key
    extracted = ci_points.bench("cc_rect_n2_extracted")
    wide_key = extracted_view_key(wider.gds().cell, wider)
    assert wide_key != extracted_view_key(base.gds().cell, base)
    with pytest.raises(settled_states.StaleFixture, match="make fixtures"):
        settled_states.load(extracted.label, wide_key, *extracted.jobs()[0])


def test_the_digest_sees_a_size_a_node_and_a_value_but_not_noise_below_six_digits():
    net = ".subckt a P M\nX0 P M n1 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15\nR1 P M 1234.56789\n.ends a\n"
    d = settled_states.netlist_digest
    assert d(net) == d(net.replace("1234.56789", "1234.56788"))           # the 9th digit: arithmetic noise
    assert d(net) == d("* a comment\n" + net + "\n")
    assert d(net) != d(net.replace("1234.56789", "1234.6"))                # a parasitic changed
    assert d(net) != d(net.replace("w=2.1", "w=2.11"))                    # a size
    assert d(net) != d(net.replace("n1", "n2"))                           # a node
    assert d(net) != d(net.replace("lvt", "hvt"))                         # a device


def test_the_extracted_view_key_follows_the_layout_and_the_extraction_settings(monkeypatch):
    """Magic's R+C text is not reproducible, so the extracted view is keyed by what makes it: the same cell drawn
    twice gives one key; another size, another extraction setting or other reduction code another."""
    import afar.benches.views
    from afar import spec
    from afar.signoff.check import extracted_view_key
    cell = CrossCoupledRectifier()
    key = extracted_view_key(cell.gds().cell, cell)
    assert key == extracted_view_key(cell.gds().cell, cell)
    ex = spec.extraction(cell)
    # deliberate test bug: another extresist tolerance, then other reduction code, seen by the key only
    monkeypatch.setattr(spec, "extraction", lambda c=None: dataclasses.replace(ex, extresist_tolerance=ex.extresist_tolerance + 1))
    assert extracted_view_key(cell.gds().cell, cell) != key
    monkeypatch.undo()
    import inspect
    src = inspect.getsource(afar.benches.views)
    monkeypatch.setattr(inspect, "getsource", lambda obj: src + "# other code" if obj is afar.benches.views else src)
    assert extracted_view_key(cell.gds().cell, cell) != key


def test_missing_garbled_and_incomplete_fixtures_are_errors_naming_the_target(tmp_path):
    corner, pin = SCHEMATIC.jobs()[0]
    netlist = settled_states.netlist_digest(SCHEMATIC.netlist_of(SCHEMATIC.cell()))    # the key it is loaded for
    with pytest.raises(settled_states.MissingFixture, match="make fixtures"):
        settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)
    path = tmp_path / f"{SCHEMATIC.label}.json"
    path.write_text("{ not json")
    with pytest.raises(settled_states.FixtureError, match="garbled"):
        settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)
    good = json.loads(settled_states.path_of(SCHEMATIC.label).read_text())
    for cut in ("netlist_key", "points"):
        path.write_text(json.dumps({k: v for k, v in good.items() if k != cut}))
        with pytest.raises(settled_states.FixtureError, match=cut):
            settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)
    no_nodes = dict(good, points=[{k: v for k, v in p.items() if k != "nodes"} for p in good["points"]])
    path.write_text(json.dumps(no_nodes))
    with pytest.raises(settled_states.FixtureError, match="nodes"):
        settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)
    one_less = dict(good, points=[p for p in good["points"] if (p["corner"], p["pin_dbm"]) != (corner.name, pin)])
    path.write_text(json.dumps(one_less))
    with pytest.raises(settled_states.MissingFixture, match=corner.name):
        settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)
    path.write_text(json.dumps(dict(good, label="another_bench")))
    with pytest.raises(settled_states.FixtureError, match="another_bench"):
        settled_states.load(SCHEMATIC.label, netlist, corner, pin, folder=tmp_path)


@pytest.mark.sim
def test_a_start_far_from_the_steady_state_ends_settled_or_fails_by_name(tmp_path, monkeypatch):
    """The region model's one-stage cell (the cheapest CI bench): its fixture with every node at half its settled
    voltage and the drive 20 % low. The gates are the bench's own: the point must need more runs and end settled at
    the requested power, or raise SimulationError; with the drive probes cut to one, or the settle runs cut to one
    short run, it cannot get there and must fail by name."""
    b = ci_points.bench("region_model_n1_wl70_schematic")
    corner, pin = b.jobs()[0]
    cell = b.cell()
    netlist = b.netlist_of(cell)
    shutil.copy(settled_states.path_of(b.label), tmp_path)
    path = tmp_path / f"{b.label}.json"
    data = json.loads(path.read_text())
    for p in data["points"]:
        p["amplitude"] *= 0.8
        p["vout"] *= 0.5
        p["nodes"] = {k: 0.5 * v for k, v in p["nodes"].items()}
    path.write_text(json.dumps(data))
    exact = ci_points.simulate(b, corner, pin)                                  # from the committed fixture
    (amp, vout), nodes = settled_states.load(b.label, b.key_of(cell, netlist), corner, pin, folder=tmp_path).start()
    from afar.benches.rectifier_tran import simulate_point
    tau = b.settings.load_ohms * cell.storage.farads
    try:
        far = simulate_point(cell, corner, pin, b.settings, netlist, b.view, (amp, vout), state0=nodes)
    except SimulationError as exc:
        assert cell.name in str(exc)
    else:
        assert power_converged(far.p_in, pin) and settled(far.slope_v_per_s, tau, far.vout)
        assert far.iterations > exact.iterations
        assert far.vout == pytest.approx(exact.vout, rel=0.01)
    assert exact.iterations == 1 and exact.power_steps == 1                      # the fixture is the steady state
    # the counts still decide: one drive probe from a drive 20 % low cannot reach the power, and one 30-cycle settle
    # run from half the voltage cannot settle; each fails by name, never passes
    import afar.benches.rectifier_tran as rt
    for count, settings, why in (("MAX_POWER_STEPS", b.settings, "not within"),
                                 ("MAX_SETTLE", BenchSettings(cycles=30, window=10), "not settled")):
        with monkeypatch.context() as m:
            # deliberate test bug: the bench's count cut to one, in this test's process only
            m.setattr(rt, count, 1)
            with pytest.raises(SimulationError, match=f"{cell.name}.*{why}"):
                simulate_point(cell, corner, pin, settings, netlist, b.view, (amp, vout), state0=nodes)


def test_make_fixtures_writes_each_bench_whole_from_its_old_state_or_not_at_all(tmp_path, monkeypatch):
    """regenerate (make fixtures) starts each point from its old fixture (any netlist), writes the bench's file with
    the key of its netlist now, and writes nothing for a bench one of whose points failed."""
    from afar.benches.rectifier_tran import PointResult
    b = ci_points.bench("region_model_n1_wl70_schematic")
    corner, pin = b.jobs()[0]
    shutil.copy(settled_states.path_of(b.label), tmp_path)
    old = json.loads((tmp_path / f"{b.label}.json").read_text())
    old["netlist_key"] = "made-for-another-netlist"
    (tmp_path / f"{b.label}.json").write_text(json.dumps(old))
    starts = []

    # deliberate test bug: the bench replaced by a stand-in that returns a settled-looking point at once
    def fake(cell, corner, pin_dbm, settings, netlist, view, guess, state0=None):
        starts.append((guess, state0))
        return PointResult(cell.name, corner.name, view, pin_dbm, pin_dbm + 0.01, guess[0] * 1.001, 0.7, 1e-3, 0.3,
                           2.5e-5, 1e4, -1e3, 2e4, 1e-13, 2e4, 16.0, 1.0, 1, 160e3, 0.0, 1,
                           extra={"end_state": {"vout": 0.7, **{k: 0.35 for k in cell.precharge(0.7) if k != "vout"}}})
    monkeypatch.setattr(ci_points, "simulate_point", fake)
    assert ci_points.regenerate([b], folder=tmp_path) == 0
    assert starts == [((old["points"][0]["amplitude"], old["points"][0]["vout"]), old["points"][0]["nodes"])]
    new = json.loads((tmp_path / f"{b.label}.json").read_text())
    cell = b.cell()
    assert new["netlist_key"] == b.key_of(cell, b.netlist_of(cell)) and new["points"][0]["vout"] == 0.7
    assert settled_states.load(b.label, new["netlist_key"], corner, pin, folder=tmp_path).vout == 0.7

    def failing(*args, **kwargs):                 # deliberate test bug: every point fails
        raise SimulationError("deliberately failed point")
    monkeypatch.setattr(ci_points, "simulate_point", failing)
    before = (tmp_path / f"{b.label}.json").read_text()
    assert ci_points.regenerate([b], folder=tmp_path) == 1
    assert (tmp_path / f"{b.label}.json").read_text() == before          # not half-written

    # one point of the seven of the schematic bench fails alone: that bench's file is not written either
    seven = ci_points.bench("cc_rect_n2_schematic")
    lone = seven.jobs()[3]
    shutil.copy(settled_states.path_of(seven.label), tmp_path)
    before = (tmp_path / f"{seven.label}.json").read_text()

    def one_fails(cell, corner, pin_dbm, *args, **kwargs):
        if (corner.name, pin_dbm) == (lone[0].name, lone[1]):
            raise SimulationError("deliberately failed point")
        return fake(cell, corner, pin_dbm, *args, **kwargs)
    monkeypatch.setattr(ci_points, "simulate_point", one_fails)
    assert ci_points.regenerate([seven], folder=tmp_path) == 1
    assert (tmp_path / f"{seven.label}.json").read_text() == before


def test_make_fixtures_loads_the_planted_faults_benches_from_the_tests(tmp_path, monkeypatch):
    """The planted faults are test code: the product has no fault module and no fault bench; `make fixtures` loads
    their benches from tests/planted_faults.py (--benches-from), so their fixtures are regenerated with the rest."""
    import importlib
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    with pytest.raises(ModuleNotFoundError):
        importlib.import_module("afar.signoff.faults")
    assert not {b.label for b in FAULT_BENCHES} & {b.label for b in ci_points.BENCHES}
    imports = re.compile(r"^\s*(from|import)\s+\S*(planted_faults|tests)\b", re.M)
    for path in (root / "src" / "afar").rglob("*.py"):
        assert not imports.search(path.read_text()), path                 # the product imports no test code
    recipe = re.search(r"^fixtures:.*\n\t(.*)$", (root / "Makefile").read_text(), re.M).group(1)
    assert "-m afar.benches.ci_points --benches-from tests/planted_faults.py" in recipe, recipe
    loaded = ci_points.benches_from(root / "tests" / "planted_faults.py")
    assert [b.label for b in loaded] == [b.label for b in FAULT_BENCHES]
    for b, mine in zip(loaded, FAULT_BENCHES):        # the same netlists as the tests' (the fixtures' keys)
        assert b.key_of(b.cell(), b.netlist_of(b.cell())) == mine.key_of(mine.cell(), mine.netlist_of(mine.cell()))
    # the command chooses among them by label; without the file, a fault bench is an unknown label
    chosen = []
    monkeypatch.setattr(ci_points, "regenerate", lambda benches: chosen.extend(benches) or 0)
    assert ci_points.main(["--benches-from", str(root / "tests" / "planted_faults.py"),
                           "--bench", "cc_rect_n2_fault_coupling"]) == 0
    assert [b.label for b in chosen] == ["cc_rect_n2_fault_coupling"]
    with pytest.raises(SystemExit):
        ci_points.main(["--bench", "cc_rect_n2_fault_coupling"])
    # a file without CI_BENCHES, or one that defines a label twice, is an error naming it
    empty = tmp_path / "no_benches.py"
    empty.write_text("X = 1\n")
    with pytest.raises(ValueError, match="no_benches.py.*CI_BENCHES"):
        ci_points.benches_from(empty)
    with pytest.raises(ValueError, match="cc_rect_n2_fault_diodes"):
        ci_points.all_benches(FAULT_BENCHES + FAULT_BENCHES[:1])
