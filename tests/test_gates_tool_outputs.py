"""Issue 33, a check that cannot run must fail: each reader of a tool's output (ngspice's waveform and sweep files,
a netlist's device list, the main job's records) given a missing or garbled input raises a named error, naming the
file or line and what is missing; never a pass, a zero, a NaN figure or a silent skip. Each garbled input is made
here (under tmp_path) next to a whole one that the same reader accepts."""
import json
import re
import uuid

import numpy as np
import pytest

from afar import mainjob, pdk
from afar.benches import rectifier_tran as rt
from afar.benches import runner
from afar.benches.runner import Deck, SimulationError, run_deck
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.limiter import dc
from afar.reports import comparison
from afar.signoff.extract import device_list

CELL = CrossCoupledRectifier()
NODES = ["vout", "v1", "x1"]           # pre-charged nodes: the file's columns after the five the bench saves


# ---------------------------------------------------------------- the rectifier bench's waveform file
def _deck(folder, settings=rt.BenchSettings()):
    """The bench's own deck (its tran line asks for settings.cycles carrier cycles) in a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    ic = {n: 1.0 for n in NODES}
    (folder / "deck.sp").write_text(rt.render(CELL.spice(), CELL.name, pdk.TT, 0.3, ic, settings, rt.OPTION_SETS[0],
                                              "made-up run"))
    return folder


def _waves(cycles: float) -> np.ndarray:
    """Made-up waveforms on the bench's grid from t = 0: the drive, its currents, a flat Vout and two nodes."""
    t = np.arange(int(round(cycles * rt.SAMPLES_PER_CYCLE)) + 1) / (rt.SAMPLES_PER_CYCLE * rt.FREQ)
    vp = 0.3 * np.sin(2 * np.pi * rt.FREQ * t)
    return np.column_stack([t, vp, -vp, -1e-4 * vp, 1e-4 * vp, np.full_like(t, 1.2), 0.6 + 0 * t, 0.3 * vp])


def _write(folder, data: np.ndarray, edit=None) -> None:
    """out.txt as wrdata writes it (a header of vector names, then rows); `edit` garbles the lines."""
    header = " time v(rfp) v(rfn) i(vp) i(vn) v(vout) v(xdut.v1) v(xdut.x1)"
    lines = [header] + [" ".join(f"{x: .8e}" for x in row) for row in data]
    if edit:
        lines = edit(lines)
    (folder / "out.txt").write_text("\n".join(lines) + "\n")


def test_a_whole_waveform_file_reads_as_before(tmp_path):
    """The control: the bench's 500 cycles, every column, the whole cycles from t = 0 (the same arrays the reader
    returned before it checked anything)."""
    folder = _deck(tmp_path / "run")
    data = _waves(500)
    _write(folder, data)
    assert rt._asked_cycles(folder / "deck.sp") == pytest.approx(500, abs=1e-3)
    waves = rt._read_waves(folder, NODES)
    assert list(waves) == ["time", "vp", "vn", "ip", "in", "vout", "v1", "x1"]
    before = np.loadtxt(folder / "out.txt", skiprows=1)[:500 * rt.SAMPLES_PER_CYCLE]     # the reader before issue 33
    assert all(np.array_equal(waves[k], before[:, j]) for j, k in enumerate(waves))
    assert waves["time"][-1] == pytest.approx(data[-2, 0], rel=1e-7)


def test_a_waveform_file_cut_short_is_an_error_naming_the_cycles(tmp_path):
    """12 of the 500 carrier cycles the deck asked to save: no Vout, ripple or PCE is measured from it."""
    folder = _deck(tmp_path / "run")
    _write(folder, _waves(12))
    with pytest.raises(SimulationError, match=r"out\.txt: holds 12 carrier cycles, the deck asked to save 500 "
                                              r"\(cut short\)"):
        rt._read_waves(folder, NODES)


def _set(line_no: int, column: int, text: str):
    def edit(lines):
        tok = lines[line_no - 1].split()
        tok[column] = text
        lines[line_no - 1] = " ".join(tok)
        return lines
    return edit


@pytest.mark.parametrize("edit, match", [
    (_set(7, 5, "nan"), r"out\.txt line 7: vout is nan \(1 non-finite"),
    (_set(300, 1, "-nan"), r"out\.txt line 300: vp is nan"),
    (_set(9, 7, "inf"), r"out\.txt line 9: x1 is inf"),
    (_set(11, 2, "1.2.3"), r"out\.txt line 11: not 8 numbers: '.*1\.2\.3"),
    (lambda lines: lines[:20] + [lines[20].rsplit(" ", 1)[0]] + lines[21:], r"out\.txt line 21: not 8 numbers"),
    (lambda lines: lines[:20] + [lines[20] + " 0.5"] + lines[21:], r"out\.txt line 21: not 8 numbers"),
    (lambda lines: lines[:40] + [""] + lines[40:], r"out\.txt line 41: not 8 numbers: ''"),
    (lambda lines: [lines[0].rsplit(" ", 1)[0]] + lines[1:], r"out\.txt line 1: header names 7 columns, the deck "
                                                             r"saves 8"),
    (lambda lines: lines[:1], r"out\.txt: no data rows below the header"),
], ids=["nan", "minus_nan", "inf", "not_a_number", "a_column_short", "a_column_over", "blank_line", "header",
        "header_only"])
def test_a_garbled_waveform_file_is_an_error_naming_its_line(tmp_path, edit, match):
    folder = _deck(tmp_path / "run")
    _write(folder, _waves(500), edit)
    with pytest.raises(SimulationError, match=match):
        rt._read_waves(folder, NODES)


def test_a_missing_waveform_file_or_deck_is_an_error_naming_it(tmp_path):
    folder = _deck(tmp_path / "run")
    with pytest.raises(SimulationError, match=r"run/out\.txt: waveform file missing"):
        rt._read_waves(folder, NODES)
    _write(folder, _waves(500))
    text = (folder / "deck.sp").read_text()
    (folder / "deck.sp").write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("tran ")))
    with pytest.raises(SimulationError, match=r"run/deck\.sp: no tran line: the cycles it asked to save are unknown"):
        rt._read_waves(folder, NODES)
    (folder / "deck.sp").write_text(text.replace("\ntran ", "\ntran 1n\n* "))
    with pytest.raises(SimulationError, match=r"run/deck\.sp line \d+: tran line not read as tstep tstop"):
        rt._read_waves(folder, NODES)
    (folder / "deck.sp").unlink()
    with pytest.raises(SimulationError, match=r"run/deck\.sp: deck missing"):
        rt._read_waves(folder, NODES)


# ---------------------------------------------------------------- the ngspice run itself (runner.run_deck)
def _deck_writing(name: str, control: str) -> Deck:
    return Deck(name, f"* {name} {uuid.uuid4()}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{control}\n.endc\n.end\n")


@pytest.mark.sim
@pytest.mark.parametrize("control, match", [
    ("wrdata other.txt v(a)", r"deck 'deliberately garbled deck' \(.*\): ngspice failed \(exit 0, markers \[\], "
                              r"missing \['out\.txt'\]\)"),
    ("shell touch out.txt", r"deck 'deliberately garbled deck' \(.*\): ngspice failed .*missing \['out\.txt'\]"),
    ("let y = 0*ln(0*v(a))\nwrdata out.txt v(a) y", r"deck 'deliberately garbled deck' \(.*\): output not a number: "
                                                    r"out\.txt line 1: -nan"),
    ("let y = ln(0*v(a))\nwrdata out.txt v(a) y", r"output not a number: out\.txt line 1: -inf"),
], ids=["output_missing", "output_empty", "nan", "inf"])
def test_an_ngspice_run_whose_output_is_missing_empty_or_not_a_number_is_an_error(tmp_path, monkeypatch, control,
                                                                                  match):
    """ngspice itself exits 0 without a marker here (it writes -nan and -inf as they are): the runner names the
    deck, its folder and what its output lacks; the failed run is not cached as done."""
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    deck = _deck_writing("deliberately garbled deck", control)
    with pytest.raises(SimulationError, match=match):
        run_deck(deck)
    assert not (tmp_path / "runs" / deck.key / "done.json").exists()
    good = _deck_writing("whole deck", "wrdata out.txt v(a)")         # the control: the same runner, a whole output
    assert (run_deck(good) / "done.json").is_file()


# ---------------------------------------------------------------- a netlist's device list (signoff.extract)
NETLIST = """* made-up netlist: every kind of kit device of the project
.subckt leaf A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15
.ends leaf
.subckt top A B C VSS
X1 A B VSS VSS sky130_fd_pr__pfet_01v8_lvt ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5
+ l=0.8
X2 A C sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 A C VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.077 mult=1 m=1
X4 VSS VSS C sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=1
X5 A B VSS leaf m=2
C0 A VSS 1.5f
.ends top
"""


def test_a_whole_netlist_lists_every_kit_device():
    """The control: each device with its sizes (0 for one it does not carry), m= multiplying through a call."""
    assert device_list(NETLIST, "top") == {
        ("sky130_fd_pr__pfet_01v8_lvt", 2.5, 0.8): 1, ("sky130_fd_pr__cap_mim_m3_1", 20.0, 20.0): 1,
        ("sky130_fd_pr__res_xhigh_po_0p69", 0.0, 5.077): 1, ("sky130_fd_pr__pnp_05v5_W3p40L3p40", 0.0, 0.0): 1,
        ("sky130_fd_pr__nfet_01v8_lvt", 2.1, 0.15): 2}


@pytest.mark.parametrize("old, new, match", [
    ("w=2.1 l=0.15", "w=2.1", r"netlist line 3: 'X0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2\.1'.*: "
                              r"sky130_fd_pr__nfet_01v8_lvt lacks l="),
    ("+ l=0.8", "", r"netlist line 6: 'X1 .*': sky130_fd_pr__pfet_01v8_lvt lacks l="),
    ("ps=2.78 w=2.5", "ps=2.78", r"netlist line 6: .*sky130_fd_pr__pfet_01v8_lvt lacks w="),
    ("cap_mim_m3_1 l=20 w=20", "cap_mim_m3_1 l=20", r"netlist line 8: 'X2 .*sky130_fd_pr__cap_mim_m3_1 lacks w="),
    ("cap_mim_m3_1 l=20 w=20", "cap_mim_m3_1", r"netlist line 8: .*sky130_fd_pr__cap_mim_m3_1 lacks w=, l="),
    ("0p69 l=5.077", "0p69", r"netlist line 9: 'X3 .*sky130_fd_pr__res_xhigh_po_0p69 lacks l="),
    ("w=2.1 l=0.15", "w=2.1 l=", r"netlist line 3: .*: l='' is not a number"),
    ("w=2.1 l=0.15", "w=2.1u l=0.15", r"netlist line 3: .*: w='2\.1u' is not a number"),
    ("leaf m=2", "leaf m=1.5", r"netlist line 11: 'X5 A B VSS leaf m=1\.5'.*: m=1\.5 is not a whole count"),
    ("X5 A B VSS leaf m=2", "X5 leaf", r"netlist line 11: 'X5 leaf'.*: instance without nodes and a model"),
    ("X5 A B VSS leaf m=2", "X5 A B VSS leaf_renamed m=2",
     r"netlist line 11: .*: model leaf_renamed is neither a \.subckt of this netlist nor a kit device"),
    ("X2 A C sky130_fd_pr__cap_mim_m3_1", "C2 A C sky130_fd_pr__cap_mim_m3_1",
     r"netlist line 8: 'C2 .*: kit device not written as a subcircuit call"),
    (".ends top\n", "", r"netlist: \.subckt top has no \.ends"),
    (".ends leaf\n", "", r"netlist line 4: '\.subckt top A B C VSS': \.subckt inside \.subckt leaf"),
    (".subckt leaf A B VSS\n", "", r"netlist line 3: '\.ends leaf': \.ends without a \.subckt"),
    (".subckt top A B C VSS", ".subckt", r"netlist line 5: '\.subckt': \.subckt without a name"),
    ("top", "topcell", r"netlist: no \.subckt top \(it holds leaf, topcell\)"),
], ids=["mos_lacks_l", "mos_lacks_continued_l", "mos_lacks_w", "mim_lacks_w", "mim_lacks_both", "res_lacks_l",
        "size_empty", "size_with_unit", "m_fraction", "no_nodes", "unknown_model", "kit_device_not_x",
        "subckt_unclosed", "subckt_nested", "ends_alone", "subckt_unnamed", "top_missing"])
def test_a_garbled_netlist_is_an_error_naming_the_line(old, new, match):
    garbled = NETLIST.replace(old, new, 1)
    assert garbled != NETLIST
    with pytest.raises(ValueError, match=match):
        device_list(garbled, "top")


def test_a_netlist_without_a_subckt_is_an_error():
    with pytest.raises(ValueError, match=r"netlist: no \.subckt"):
        device_list("* nothing here\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


# ---------------------------------------------------------------- the limiter's DC clamp curve
def _sweep(v_stop: float = dc.V_STOP) -> np.ndarray:
    v = np.round(np.arange(dc.V_START, v_stop + 1e-9, dc.V_STEP), 6)
    return np.column_stack([v, 1e-9 * np.exp((v - 1.0) / 0.06)])


def test_a_clamp_current_outside_a_cut_short_sweep_is_an_error_naming_both():
    """The sweep cut short at 1.5 V: reading it at 1.8 V gave its 1.5 V current before; now it names the range."""
    d = _sweep(1.5)
    curve = dc.Curve(4, d[:, 0], d[:, 1])
    assert curve.i_at(1.1) == pytest.approx(1e-9 * np.exp(0.1 / 0.06), rel=1e-3)       # the control: inside
    with pytest.raises(ValueError, match=r"dc curve of code 4: VOUT 1\.8 V asked, outside the sweep 1\.\.1\.5 V"):
        curve.i_at(1.8)
    with pytest.raises(ValueError, match=r"VOUT 0\.9 V asked, outside the sweep 1\.\.1\.5 V"):
        curve.i_at(0.9)
    with pytest.raises(ValueError, match=r"VOUT nan V asked, outside the sweep"):
        curve.i_at(float("nan"))


def _sweep_file(path, d: np.ndarray, edit=None):
    lines = [" ".join(f"{x: .8e}" for x in row) for row in d]
    if edit:
        lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("d, edit, match", [
    (_sweep(1.5), None, r"code4\.txt: the sweep holds 1\.\.1\.5 V, the deck asked 1\.\.2\.2 V \(cut short\)"),
    (_sweep()[5:], None, r"code4\.txt: the sweep holds 1\.05\.\.2\.2 V, the deck asked 1\.\.2\.2 V \(cut short\)"),
    (_sweep(), lambda ls: ls[:30] + ["1.30000000e+00 nan"] + ls[31:], r"code4\.txt line 31: nan is not a number"),
    (_sweep(), lambda ls: ls[:30] + ["1.30000000e+00 abc"] + ls[31:],
     r"code4\.txt line 31: not VOUT and a current: '1\.30000000e\+00 abc'"),
    (_sweep(), lambda ls: ls[:30] + ["1.30000000e+00"] + ls[31:], r"code4\.txt line 31: not VOUT and a current"),
    (_sweep(), lambda ls: ls[:1], r"code4\.txt: 1 line\(s\); a sweep holds two at least"),
], ids=["cut_at_1v5", "start_missing", "nan", "not_a_number", "a_column_short", "one_line"])
def test_a_garbled_dc_sweep_file_is_an_error_naming_it(tmp_path, d, edit, match):
    path = _sweep_file(tmp_path / "code4.txt", d, edit)
    with pytest.raises(SimulationError, match=match):
        dc.read_curve(path, 4)


def test_a_whole_or_missing_dc_sweep_file(tmp_path):
    """The control (every point read) and a file the run did not leave."""
    curve = dc.read_curve(_sweep_file(tmp_path / "code4.txt", _sweep()), 4)
    assert (curve.v[0], curve.v[-1], len(curve.v)) == (1.0, 2.2, 121)
    with pytest.raises(SimulationError, match=r"code5\.txt: DC sweep file missing"):
        dc.read_curve(tmp_path / "code5.txt", 5)


# ---------------------------------------------------------------- the comparison's missing points
ARGS = (CELL, pdk.TT, -15.0, "* netlist", "extracted", rt.BenchSettings())


def test_a_bug_in_a_comparison_point_propagates(monkeypatch):
    def buggy(*args, **kw):
        """deliberate test bug: a TypeError inside the bench; comparison._point must let it propagate, not report
        a missing point"""
        raise TypeError("deliberate test bug: unsupported operand")
    monkeypatch.setattr(comparison, "simulate_point", buggy)
    with pytest.raises(TypeError, match="deliberate test bug"):
        comparison._point(ARGS)


def test_a_point_the_bench_gives_up_on_is_a_missing_point(monkeypatch):
    def gives_up(*args, **kw):
        """deliberate test bug: the bench gives up on the point (SimulationError); comparison._point must record it
        as a missing point with its reason"""
        raise SimulationError("cc_rect_n2 extracted tt_27C -15.0 dBm: output not settled after 10 runs")
    monkeypatch.setattr(comparison, "simulate_point", gives_up)
    row = comparison._point(ARGS)
    assert row["error"].endswith("output not settled after 10 runs") and "vout" not in row
    assert (row["cell"], row["corner"], row["pin_dbm_target"]) == (CELL.name, "tt_27C", -15.0)
    assert comparison.valid([row]) == []


# ---------------------------------------------------------------- the main job's records
@pytest.mark.parametrize("line, why", [
    ('{"kind": "points", "what": "w", "planned": 4, "settled": 4}', "points record lacks failed"),
    ('{"kind": "step", "exit": 0}', "step record lacks wall_s"),
    ('{"kind": "pointz", "what": "w"}', "kind 'pointz' unknown"),
    ('[1, 2]', "not a record"),
    ('{"kind": "rows", "title": "t", "rows": [', r"not JSON \(Expecting value\)"),
], ids=["points_lacking_failed", "step_lacking_wall", "unknown_kind", "not_an_object", "torn"])
def test_a_garbled_job_record_fails_the_verdict_naming_file_and_line(tmp_path, monkeypatch, line, why):
    monkeypatch.setattr(mainjob, "JOB", tmp_path)
    (tmp_path / "check.jsonl").write_text('{"kind": "step", "exit": 0, "wall_s": 3.0}\n\n' + line + "\n")
    found = mainjob.problems([mainjob.summarise("check", mainjob.read_records("check"))])
    assert len(found) == 1, found
    assert found[0].startswith(f"step check: job record torn: {tmp_path / 'check.jsonl'} line 3 unreadable: ")
    assert re.search(why, found[0]), found[0]
    assert "Verdict: FAILED (1)" in mainjob.summary_text([mainjob.summarise("check", mainjob.read_records("check"))])


def test_whole_job_records_pass(tmp_path, monkeypatch):
    """The control: every kind of record the job writes, read back from its file, gives no problem."""
    monkeypatch.setattr(mainjob, "JOB", tmp_path)
    recs = [{"kind": "step", "exit": 0, "wall_s": 3.0}, {"kind": "ngspice", "runs": 1, "reused": 2},
            {"kind": "points", "what": "w", "planned": 1, "settled": 1, "failed": []},
            {"kind": "rows", "title": "t", "rows": []}, {"kind": "error", "reason": "said, step exit 0"},
            {"kind": "signoff", "cell": "c", "clean": True, "text": "ok"}]
    (tmp_path / "check.jsonl").write_text("".join(json.dumps(r) + "\n" for r in recs))
    assert mainjob.read_records("check") == recs
    assert mainjob.problems([mainjob.summarise("check", mainjob.read_records("check"))]) == []
