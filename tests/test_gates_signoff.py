"""Sign-off gates that provably bite (issues 14, 33): each gate fails just past its limit, on each side and of each
kind, and passes just inside; and each fails with a named error when its input is missing or garbled (a tool that
did not run, ran on nothing, or wrote a report cut short is never a pass). Counts come from spec [signoff]; DRC
geometry from pdk rules; LVS cases are the project-written netlists tests/cases/lvs_stack*.spice."""
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from afar import pdk, spec
from afar.signoff import drc as drc_mod
from afar.signoff._run import SignoffError, magic
from afar.signoff.check import PARTS, Signoff, write_gds
from afar.signoff.drc import (DrcResult, allowed, gds_bbox, klayout_drc, klayout_sections, magic_drc,
                              parse_klayout_report, parse_magic_drc)
from afar.signoff.extract import device_list
from afar.signoff.lvs import LvsResult, PortCheck, PortView, lvs, parse_report
from afar.signoff.wells import WellCheck

CASES = Path(__file__).parent / "cases"
LVS_CELL = "lvs_stack"
LVS_PORTS = ("D", "G1", "G2", "VSS")
ONE_DEVICE = Counter({("sky130_fd_pr__nfet_01v8", 0.42, 0.15): 2})


def _lvs_clean() -> LvsResult:
    return LvsResult("gate", match=True, property_errors=False, report=Path("unused.lvs.out"),
                     ports=PortCheck(LVS_PORTS, LVS_PORTS))


def _signoff(magic: int, klayout: int, lvs_result: LvsResult | None = None,
             devices=(ONE_DEVICE, ONE_DEVICE)) -> Signoff:
    return Signoff("gate", magic=DrcResult("gate", "magic", magic), klayout=DrcResult("gate", "klayout", klayout),
                   lvs=lvs_result or _lvs_clean(), wells=WellCheck("gate", substrate="VSS"),
                   devices_layout=devices[0], devices_schematic=devices[1])


# ---------------------------------------------------------------- DRC counts (Signoff.clean, DrcResult.clean)
def test_drc_count_limits_are_the_spec_values():
    s = spec.signoff()
    assert (allowed("magic"), allowed("klayout")) == (s.magic_drc_errors_max, s.klayout_drc_items_max)
    with pytest.raises(ValueError, match="no count in spec"):
        allowed("calibre")


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_result_is_clean_at_its_limit_and_not_one_past(tool):
    assert DrcResult("gate", tool, allowed(tool)).clean
    assert not DrcResult("gate", tool, allowed(tool) + 1).clean


def test_signoff_clean_with_both_drc_counts_at_the_limit():
    assert _signoff(allowed("magic"), allowed("klayout")).clean


@pytest.mark.parametrize("extra", [(1, 0), (0, 1)], ids=["magic_one_past", "klayout_one_past"])
def test_signoff_fails_one_drc_error_past_the_limit_in_either_tool(extra):
    res = _signoff(allowed("magic") + extra[0], allowed("klayout") + extra[1])
    assert not res.clean, str(res)


# ---------------------------------------------------------------- DRC decks on a tiny GDS (real parsers)
def _met1_pair(name: str, width: float, space: float) -> gdstk.Cell:
    """Two parallel met1 strips `width` wide, `space` apart (2 um long: above the met1 minimum area)."""
    lay, dt = pdk.LAYERS["met1"]
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, 2.0), layer=lay, datatype=dt),
             gdstk.rectangle((width + space, 0), (2 * width + space, 2.0), layer=lay, datatype=dt))
    return cell


W, S, STEP = pdk.rule("met1.1"), pdk.rule("met1.2"), pdk.GRID
# name -> (strip width, spacing, the rule Magic names, the rule KLayout names); one grid step past a rule
MET1 = {
    "met1_at_rules": (W, S, None, None),
    "met1_space_one_grid_under": (W, round(S - STEP, 3), "met1.2", "m1.2"),
    "met1_width_one_grid_under": (round(W - STEP, 3), S, "met1.1", "m1.1"),
}


@pytest.mark.signoff
@pytest.mark.parametrize("name", sorted(MET1))
def test_drc_decks_on_met1_at_and_one_grid_past_the_rules(name, tmp_path):
    width, space, magic_rule, klayout_rule = MET1[name]
    gds = write_gds(_met1_pair(name, width, space), tmp_path / f"{name}.gds")
    mg, kl = magic_drc(gds, name, tmp_path), klayout_drc(gds, name, tmp_path)
    if magic_rule is None:
        assert mg.count == 0 and mg.clean, str(mg)
        assert kl.count == 0 and kl.clean, str(kl)
        assert _signoff(mg.count, kl.count).clean
    else:
        # each deck flags the planted rule and nothing else
        assert mg.count >= 1 and not mg.clean and set(mg.by_rule) == {magic_rule}, str(mg)
        assert kl.count >= 1 and not kl.clean and set(kl.by_rule) == {klayout_rule}, str(kl)
        assert not _signoff(mg.count, kl.count).clean


# ---------------------------------------------------------------- LVS (real netgen, kit setup)
def _lvs(variant: str, workdir: Path) -> LvsResult:
    return lvs(CASES / f"{LVS_CELL}_{variant}.spice", LVS_CELL, CASES / f"{LVS_CELL}.spice", LVS_CELL, workdir)


@pytest.mark.signoff
def test_lvs_same_circuit_renamed_and_reordered_is_clean(tmp_path):
    res = _lvs("same", tmp_path)
    assert res.match and not res.property_errors and res.clean, f"{res}: {res.details} ({res.report})"
    assert _signoff(0, 0, res).clean


@pytest.mark.signoff
def test_lvs_one_device_wider_is_a_unique_match_with_a_property_error(tmp_path):
    res = _lvs("wide", tmp_path)        # w 0.5 against 0.42 um: past the kit setup's 1 % tolerance
    assert res.match and res.property_errors and not res.clean, f"{res}: {res.details} ({res.report})"
    assert any("0.42" in d and "0.5" in d for d in res.details), res.details
    assert not _signoff(0, 0, res).clean


@pytest.mark.signoff
def test_lvs_one_device_missing_is_a_mismatch(tmp_path):
    res = _lvs("missing", tmp_path)
    assert not res.match and not res.clean, f"{res}: {res.details} ({res.report})"
    assert not _signoff(0, 0, res).clean


# ---------------------------------------------------------------- device lists (Signoff.devices_match)
def _devices(variant: str | None = None) -> Counter:
    name = f"{LVS_CELL}_{variant}" if variant else LVS_CELL
    return device_list((CASES / f"{name}.spice").read_text(), LVS_CELL)


def test_device_lists_of_the_same_circuit_match():
    res = _signoff(0, 0, devices=(_devices("same"), _devices()))
    assert res.devices_match and res.clean, str(res)


@pytest.mark.parametrize("variant", ["wide", "missing"], ids=["one_size_differs", "one_device_fewer"])
def test_device_lists_differing_by_one_device_fail(variant):
    layout, schematic = _devices(variant), _devices()
    assert sum(schematic.values()) - sum(layout.values()) == (1 if variant == "missing" else 0)
    res = _signoff(0, 0, devices=(layout, schematic))
    assert not res.devices_match and not res.clean, str(res)


# ---------------------------------------------------------------- a sign-off part that did not run (issue 33)
@pytest.mark.parametrize("part", PARTS)
def test_signoff_with_one_asked_part_not_run_is_not_clean(part):
    res = _signoff(0, 0)
    assert res.clean
    setattr(res, part, None)
    assert not res.clean and res.not_run == [part] and f"{part} gate: NOT RUN" in str(res)


def test_signoff_asking_only_drc_is_clean_without_lvs():
    res = Signoff("gate", magic=DrcResult("gate", "magic", 0), klayout=DrcResult("gate", "klayout", 0),
                  asked=("magic", "klayout"))
    assert res.clean and res.not_run == []


@pytest.mark.parametrize("asked", [(), ("calibre",)], ids=["nothing", "unknown_part"])
def test_signoff_asking_nothing_or_an_unknown_part_is_an_error(asked):
    with pytest.raises(ValueError, match="asked parts"):
        Signoff("gate", asked=asked)


def test_signoff_call_with_nothing_to_run_is_an_error(tmp_path):
    from afar.signoff.check import signoff
    with pytest.raises(ValueError, match="nothing to run"):
        signoff(_met1_pair("nothing", W, S), None, tmp_path, drc=False)


def test_signoff_with_empty_device_lists_is_not_clean():
    """The device comparison ran on nothing: two empty lists agree, and that is not a clean LVS."""
    res = _signoff(0, 0, devices=(Counter(), Counter()))
    assert res.devices_match and not res.clean


def test_lvs_result_without_its_port_check_is_not_clean():
    res = LvsResult("gate", match=True, property_errors=False, report=Path("unused"))
    assert not res.clean and res.port_problems == ["port check did not run"]


# ---------------------------------------------------------------- Magic DRC: missing or garbled input
def _met1_gds(tmp_path: Path, name: str = "m1ok") -> Path:
    return write_gds(_met1_pair(name, W, S), tmp_path / f"{name}.gds")


def test_magic_drc_of_a_missing_gds_is_an_error(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        magic_drc(tmp_path / "none.gds", "m1ok", tmp_path)


def test_magic_drc_of_a_cell_the_gds_does_not_hold_is_an_error(tmp_path):
    gds = _met1_gds(tmp_path)
    with pytest.raises(SignoffError, match="holds no cell 'nokit_cell'"):
        magic_drc(gds, "nokit_cell", tmp_path)


def test_magic_drc_of_an_empty_cell_is_an_error(tmp_path):
    lib = gdstk.Library()
    lib.add(gdstk.Cell("empty"))
    lib.write_gds(tmp_path / "empty.gds")
    with pytest.raises(SignoffError, match="'empty' is empty"):
        magic_drc(tmp_path / "empty.gds", "empty", tmp_path)


@pytest.mark.signoff
@pytest.mark.parametrize("what", ["missing_gds", "other_cell"])
def test_magic_drc_script_itself_refuses_what_it_cannot_load(what, tmp_path):
    """Magic's own side of the gate (the Python pre-check bypassed): `load` of an absent cell would make an empty
    one and count 0 errors; the script writes an error line instead, and the parser raises it."""
    gds = _met1_gds(tmp_path) if what == "other_cell" else tmp_path / "none.gds"
    cell = "nokit_cell" if what == "other_cell" else "m1ok"
    out = tmp_path / "drc.txt"
    magic("magic_drc.tcl", tmp_path, {"GDS": str(gds), "CELL": cell, "OUT": str(out)})
    text = out.read_text()
    assert text.startswith("error ") and "count" not in text, text
    with pytest.raises(SignoffError, match="not readable" if what == "missing_gds" else "is not in"):
        parse_magic_drc(text, cell, ((0, 0, 1, 1), (0, 0, 1, 1)), str(out))


BOX = ((-1.0, -1.0, 11.0, 11.0), (0.0, 0.0, 10.0, 10.0))     # all shapes, painted shapes (um)
T = drc_mod.BBOX_TOLERANCE_UM


def _magic_box_text(box) -> str:
    return f"bbox {' '.join(f'{v:.4f}' for v in box)}\ncount 0\n"


@pytest.mark.parametrize("edge", range(4), ids=["x0", "y0", "x1", "y1"])
@pytest.mark.parametrize("side", ["inside_painted", "outside_all"])
def test_magic_box_one_edge_just_past_either_limit_is_an_error(edge, side):
    """Magic's box must hold the painted box and lie within the whole box: one edge moved just past the tolerance
    (inward from the painted box, or outward from the whole box) fails; just inside it passes."""
    outward = 1 if edge >= 2 else -1                     # x1, y1 grow up; x0, y0 grow down
    ref, sense = (BOX[1], -outward) if side == "inside_painted" else (BOX[0], outward)
    for step, ok in ((T - 0.002, True), (T + 0.002, False)):
        box = list(ref)
        box[edge] = ref[edge] + sense * step
        if ok:
            assert parse_magic_drc(_magic_box_text(box), "c", BOX, "t").clean
        else:
            with pytest.raises(SignoffError, match="an empty or other cell"):
                parse_magic_drc(_magic_box_text(box), "c", BOX, "t")


GOOD_MAGIC = "bbox 0 0 10 10\ncount 2\nwhy\tMetal1 spacing < 0.14um (met1.2)\t2\t{0 0 1 1}\n"


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("count 2\n", ""), "no count line"),
    (lambda t: t.replace("bbox 0 0 10 10\n", ""), "no bbox line"),
    (lambda t: t + "garbage line\n", "does not parse"),
    (lambda t: t.replace("count 2", "count two"), "does not parse"),
    (lambda t: t.replace("\t2\t", "\tx\t"), "does not parse"),
    (lambda t: t.replace("count 2", "count 0"), "disagrees with its rules"),
    (lambda t: "", "no bbox line"),
], ids=["no_count", "no_bbox", "extra_line", "count_not_a_number", "boxes_not_a_number", "count_0_with_rules", "empty"])
def test_magic_drc_output_garbled_is_an_error(garble, message):
    assert parse_magic_drc(GOOD_MAGIC, "c", BOX, "t").by_rule == {"met1.2": 2}
    with pytest.raises(SignoffError, match=message):
        parse_magic_drc(garble(GOOD_MAGIC), "c", BOX, "t")


@pytest.mark.signoff
@pytest.mark.parametrize("what", ["missing_gds", "other_cell"])
def test_magic_extraction_of_what_it_cannot_load_writes_no_netlist(what, tmp_path):
    """The extraction script refuses a missing GDS or a cell the GDS does not hold (`load` would make an empty cell,
    whose netlist has no device): no netlist is written, and extract() raises naming the cell."""
    from afar.signoff.extract import extract
    gds = _met1_gds(tmp_path) if what == "other_cell" else tmp_path / "none.gds"
    cell = "nokit_cell" if what == "other_cell" else "m1ok"
    with pytest.raises(SignoffError, match=f"Magic extraction wrote no {cell}.spice for cell '{cell}'"):
        extract(gds, cell, tmp_path / "ex")


def test_gds_bbox_of_a_torn_gds_is_an_error(tmp_path):
    gds = _met1_gds(tmp_path)
    torn = tmp_path / "torn.gds"
    torn.write_bytes(gds.read_bytes()[:40])
    with pytest.raises(SignoffError, match="does not read|holds no cell"):
        gds_bbox(torn, "m1ok")


# ---------------------------------------------------------------- KLayout DRC: switches, sections, report
def test_klayout_switches_are_the_decks():
    """Each switch the sign-off may ask for is read by the deck (`if $name`), and its section logs the marker the
    gate looks for."""
    deck = pdk.klayout_drc_deck().read_text()
    for switch, marker in pdk.KLAYOUT_SWITCHES.items():
        assert f"if ${switch}" in deck and f'log("{marker}")' in deck, switch
    assert set(spec.signoff().klayout_switches) <= set(pdk.KLAYOUT_SWITCHES)


@pytest.mark.parametrize("switches, message", [((), "no switch"), (("feol", "beool", "offgrid"), "beool")],
                         ids=["no_switch", "misspelt"])
def test_klayout_drc_with_no_or_a_misspelt_switch_is_an_error(switches, message, tmp_path):
    with pytest.raises(SignoffError, match=message):
        klayout_drc(_met1_gds(tmp_path), "m1ok", tmp_path, switches=switches)


@pytest.fixture(scope="module")
def klayout_run(tmp_path_factory):
    """One real KLayout run on a clean met1 pair: its report and log, to garble copies of."""
    d = tmp_path_factory.mktemp("klayout")
    res = klayout_drc(_met1_gds(d), "m1ok", d)
    return d / "m1ok.lyrdb", (d / "m1ok.klayout_drc.txt").read_text(), res


@pytest.mark.signoff
def test_klayout_run_reads_every_switch_section(klayout_run):
    report, log, res = klayout_run
    sections = klayout_sections(log, pdk.klayout_drc_deck())
    assert set(sections) == set(pdk.KLAYOUT_SWITCHES) and all(len(v) > 10 for v in sections.values())
    assert res.count == 0 and res.clean


@pytest.mark.signoff
@pytest.mark.parametrize("switch", list(pdk.KLAYOUT_SWITCHES))
def test_klayout_log_without_one_switch_section_is_an_error(switch, klayout_run):
    report, log, _ = klayout_run
    cut = "\n".join(l for l in log.splitlines() if l.strip() != pdk.KLAYOUT_SWITCHES[switch])
    with pytest.raises(SignoffError, match=f"switch '{switch}' ran no rule"):
        parse_klayout_report(report, "m1ok", tuple(pdk.KLAYOUT_SWITCHES), klayout_sections(cut, pdk.klayout_drc_deck()))


@pytest.mark.signoff
@pytest.mark.parametrize("switch", list(pdk.KLAYOUT_SWITCHES))
def test_klayout_report_lacking_one_category_of_a_switch_is_an_error(switch, klayout_run, tmp_path):
    report, log, _ = klayout_run
    sections = klayout_sections(log, pdk.klayout_drc_deck())
    victim = sorted(sections[switch])[0]
    tree = ET.parse(report)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if c.findtext("name") == victim:
            cats.remove(c)
    tree.write(tmp_path / "cut.lyrdb")
    with pytest.raises(SignoffError, match=f"lacks 1 categories of switch '{switch}'"):
        parse_klayout_report(tmp_path / "cut.lyrdb", "m1ok", tuple(pdk.KLAYOUT_SWITCHES), sections)


@pytest.mark.signoff
@pytest.mark.parametrize("garble, message", [
    (lambda t: t[: len(t) // 2], "does not parse"),
    (lambda t: "", "does not parse"),
    (lambda t: t.replace("<top-cell>m1ok</top-cell>", "<top-cell>nokit_cell</top-cell>"), "of cell 'nokit_cell'"),
], ids=["cut_in_half", "empty", "other_cell"])
def test_klayout_report_garbled_is_an_error(garble, message, klayout_run, tmp_path):
    report, log, _ = klayout_run
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(garble(report.read_text()))
    with pytest.raises(SignoffError, match=message):
        parse_klayout_report(bad, "m1ok", tuple(pdk.KLAYOUT_SWITCHES), klayout_sections(log, pdk.klayout_drc_deck()))


def test_klayout_exit_code_is_held(tmp_path, monkeypatch):
    def crashed_klayout(cmd, cwd, env=None, timeout=600.0):
        """Deliberate test bug: KLayout exits 1 (a crash). Caught by: klayout_drc's exit-code check."""
        return subprocess.CompletedProcess(cmd, 1, "", "ERROR: deliberate crash")
    monkeypatch.setattr(drc_mod, "run", crashed_klayout)
    with pytest.raises(SignoffError, match="exited 1"):
        klayout_drc(_met1_gds(tmp_path), "m1ok", tmp_path)


# ---------------------------------------------------------------- netgen: report garbled, input missing
@pytest.fixture(scope="module")
def netgen_reports(tmp_path_factory):
    d = tmp_path_factory.mktemp("netgen")
    clean = _lvs("same", d / "same")
    wide = _lvs("wide", d / "wide")
    return clean.report.read_text(), wide.report.read_text()


def _cut_before(text: str, marker: str) -> str:
    top = text.rindex("Subcircuit summary:")
    return text[: text.index(marker, top)]


@pytest.mark.signoff
@pytest.mark.parametrize("garble, message", [
    (lambda t: "", "no 'Subcircuit summary:'"),
    (lambda t: _cut_before(t, "Netlists match"), "no 'Netlists ...' verdict"),
    (lambda t: _cut_before(t, "Subcircuit pins:"), "lacks its pin table"),
    (lambda t: t[: t.rindex("Subcircuit pins:") + 120], "cut short or empty"),
    (lambda t: _cut_before(t, "Final result:"), "no 'Final result:'"),
    (lambda t: t.replace("Circuit 2: lvs_stack", "Circuit 2: nokit_cell"), "not 'lvs_stack' with 'lvs_stack'"),
], ids=["empty", "no_verdict", "no_pin_table", "pin_table_cut", "no_final_result", "other_cell"])
def test_netgen_report_garbled_is_an_error(garble, message, netgen_reports):
    clean, _ = netgen_reports
    assert parse_report(clean, LVS_CELL, LVS_CELL).match
    with pytest.raises(SignoffError, match=message):
        parse_report(garble(clean), LVS_CELL, LVS_CELL)


def _pin_rows_dropped(text: str) -> str:
    """Deliberate test bug on a copy of a clean report: the top cell's pin table with its rows and closing rule gone,
    netgen's statement right under the header rule:
    the form netgen writes when the netlists do not match (seen on the pair limiter with its substrate taps removed,
    issue 17)."""
    head, pins = text.rsplit("Subcircuit pins:", 1)
    lines = pins.splitlines()
    rules = [i for i, line in enumerate(lines) if line.startswith("-" * 20)]
    stated = next(i for i, line in enumerate(lines) if line.strip() == "Cell pin lists are equivalent.")
    return head + "Subcircuit pins:" + "\n".join(lines[:rules[0] + 1] + lines[stated:])


@pytest.mark.signoff
def test_netgen_pin_table_without_rows_but_stated_equivalent_is_read(netgen_reports):
    clean, _ = netgen_reports
    v = parse_report(_pin_rows_dropped(clean), LVS_CELL, LVS_CELL)
    assert v.pins == [] and v.match
    mismatch = _pin_rows_dropped(clean).replace("Netlists match uniquely.", "Netlists do not match.")
    assert not parse_report(mismatch, LVS_CELL, LVS_CELL).match
    # the statement elsewhere than right under the header does not stand in for the rows
    with pytest.raises(SignoffError, match="cut short or empty"):
        parse_report(_pin_rows_dropped(clean).replace("Cell pin lists are equivalent.", "\nCell pin lists are "
                                                      "equivalent."), LVS_CELL, LVS_CELL)


@pytest.mark.signoff
def test_netgen_property_section_is_read(netgen_reports):
    _, wide = netgen_reports
    v = parse_report(wide, LVS_CELL, LVS_CELL)
    assert v.property_errors and v.property_lines and "0.42" in v.property_lines[0]
    # the property lines gone but netgen's verdict still says so: still a property error
    cut = "\n".join(l for l in wide.splitlines() if "circuit1:" not in l)
    assert parse_report(cut, LVS_CELL, LVS_CELL).property_errors


@pytest.mark.parametrize("which", ["layout", "schematic"])
def test_lvs_of_a_missing_netlist_is_an_error(which, tmp_path):
    layout = tmp_path / "none.spice" if which == "layout" else CASES / f"{LVS_CELL}_same.spice"
    schem = tmp_path / "none.spice" if which == "schematic" else CASES / f"{LVS_CELL}.spice"
    with pytest.raises(SignoffError, match=f"the {which} netlist .*none.spice is missing or empty"):
        lvs(layout, LVS_CELL, schem, LVS_CELL, tmp_path)


def test_lvs_of_a_netlist_without_the_cell_is_an_error(tmp_path):
    with pytest.raises(SignoffError, match="has no '.subckt nokit_cell'"):
        lvs(CASES / f"{LVS_CELL}_same.spice", LVS_CELL, CASES / f"{LVS_CELL}.spice", "nokit_cell", tmp_path)


# ---------------------------------------------------------------- the port check (each kind, each side)
ORDER = ("RFP", "RFN", "VOUT", "VSS", "ISO")


@pytest.mark.parametrize("view, ok", [
    (PortView("v", ORDER, "order"), True),
    (PortView("v", ("RFN", "RFP", "VOUT", "VSS", "ISO"), "order"), False),          # two swapped
    (PortView("v", ORDER[:-1], "order"), False),                                    # one missing
    (PortView("v", ("vout", "vss"), "subsequence"), True),
    (PortView("v", ("vss", "vout"), "subsequence"), False),                         # out of order
    (PortView("v", ("vout", "vdd"), "subsequence"), False),                         # not a port
    (PortView("v", (), "subsequence"), False),                                      # declares nothing
    (PortView("v", tuple(reversed(ORDER)), "names"), True),
    (PortView("v", ORDER[:-1], "names"), False),                                    # one missing
    (PortView("v", ORDER + ("VDD",), "names"), False),                              # one extra
], ids=["order_same", "order_swapped", "order_missing", "sub_in_order", "sub_swapped", "sub_unknown", "sub_empty",
        "names_reordered", "names_missing", "names_extra"])
def test_port_view_follows_the_schematic_or_is_named(view, ok):
    problem = view.problem(ORDER)
    assert (problem is None) == ok, problem
    if not ok:
        assert problem.startswith("v:")


def test_port_check_names_the_view_and_the_layout():
    good = PortCheck(ORDER, ("VSS", "RFP", "RFN", "VOUT", "ISO"), (PortView("LEF x.lef", ORDER),))
    assert good.problems == []
    assert any("layout" in p and "ISO" in p for p in PortCheck(ORDER, ORDER[:-1]).problems)
    assert any("LEF x.lef" in p for p in PortCheck(ORDER, ORDER, (PortView("LEF x.lef", ORDER[::-1]),)).problems)
    assert PortCheck(ORDER + ("RFP",), ORDER).problems      # a repeated port
    res = LvsResult("gate", True, False, Path("unused"), ports=PortCheck(ORDER, ORDER[:-1]))
    assert not res.clean and "ISO" in str(res)


VIEWS_OK = (PortView("LEF x.lef", ORDER), PortView("symbol x.sym", ORDER), PortView("Verilog-A x_va.va", ("vout", "vss"),
            "subsequence"), PortView("bench x", tuple(reversed(ORDER)), "names"))
VIEWS_BAD = {"LEF x.lef": ("RFN", "RFP", "VOUT", "VSS", "ISO"), "symbol x.sym": ORDER[:-1],
             "Verilog-A x_va.va": ("vss", "vout"), "bench x": ORDER + ("VDD",)}


@pytest.mark.parametrize("bad", sorted(VIEWS_BAD))
def test_port_check_with_one_view_of_many_wrong_names_that_view_alone(bad):
    assert PortCheck(ORDER, ORDER, VIEWS_OK).problems == []
    views = tuple(PortView(v.view, VIEWS_BAD[bad], v.kind) if v.view == bad else v for v in VIEWS_OK)
    problems = PortCheck(ORDER, ORDER, views).problems
    assert len(problems) == 1 and problems[0].startswith(f"{bad}:"), problems


def test_signoff_with_a_well_problem_is_not_clean():
    res = _signoff(0, 0)
    assert res.clean
    res.wells.problems.append("deep n-well at (0, 0) um on node 'dw_0_0#' is not on ISO")
    assert not res.clean and "1 problem" in str(res)


def test_signoff_summary_is_the_verdict_of_each_part():
    """The plain record a report reads (Signoff.summary): each part's figure and the whole verdict, which turns
    with a single part."""
    res = _signoff(0, 0)
    s = res.summary()
    assert s["clean"] and s["magic_errors"] == 0 and s["klayout_items"] == 0 and s["lvs_clean"] and s["wells_clean"]
    assert s["devices_layout"] == [["sky130_fd_pr__nfet_01v8", 0.42, 0.15, 2]]
    res = _signoff(0, allowed("klayout") + 1)
    assert not res.summary()["clean"] and res.summary()["klayout_items"] == allowed("klayout") + 1
    res = _signoff(0, 0)
    res.wells = None
    assert res.summary()["not_run"] == ["wells"] and res.summary()["wells_clean"] is None and not res.summary()["clean"]


def test_limiter_report_without_the_signoff_record_is_an_error(tmp_path):
    from afar.limiter import report
    with pytest.raises(FileNotFoundError, match="no sign-off record of shunt_limiter_pair"):
        report._signoff_summary(tmp_path, "shunt_limiter_pair")
