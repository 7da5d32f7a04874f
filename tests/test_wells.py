"""The well and substrate check (afar.signoff.wells) on small .ext texts written here: every rule on each side, one
failing region among several that pass, and every garbled or missing input an error. The block-level faults (an
ISO trunk cut, substrate taps removed, a well's tie removed, planted on copies of the signed-off layouts) are in
tests/test_layout_faults.py."""
from pathlib import Path

import pytest

from afar import pdk
from afar.cells.devices import WellTies
from afar.signoff._run import SignoffError
from afar.signoff.wells import check_wells, read_ext, schematic_wells

CLASSES, VALUES = pdk.magic_resist_classes()
INDEX = {k: CLASSES.index(c) for k, c in pdk.MAGIC_WELL_CLASSES.items()}
LSCALE = 500000
UNIT = LSCALE * 1e-8                     # um per .ext length unit
RECT = WellTies(substrate="VSS", deep_nwell="ISO")
HEADER = ["timestamp 946684800", "version 8.3", "tech sky130A", "style ngspice()", f"scale 1000 1 {LSCALE}",
          "resistclasses " + " ".join(map(str, VALUES)),
          "parameters sky130_fd_pr__pfet_01v8_lvt l=l w=w a1=as p1=ps a2=ad p2=pd"]
SCHEMATIC = """.subckt blk RFP VOUT VSS ISO
* ISO: the deep n-wells' tie, no device terminal
XMP1 X G V1 V1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XMP2 VOUT G VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XMN1 X G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XMN2 X G V1 V1 sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=1
.ends blk
"""


def node(name, x=1.0, y=2.0, record="node", **areas_um2):
    """A node (or substrate) record at (x, y) um with the given well areas (um2) and nothing else."""
    fields = ["0"] * (2 * len(VALUES))
    for kind, a in areas_um2.items():
        fields[2 * INDEX[kind]] = f"{a / UNIT / UNIT:.0f}"
        fields[2 * INDEX[kind] + 1] = "100"
    return f'{record} "{name}" 10 20 {x / UNIT:.0f} {y / UNIT:.0f} m1 ' + " ".join(fields)


def mos(body, gate, s, d, model="sky130_fd_pr__pfet_01v8_lvt"):
    return f'device msubckt {model} 0 0 1 1 l=30 w=200 "{body}" "{gate}" 60 0 "{s}" 200 0,0 "{d}" 200 0,0'


PORTS = ['port "RFP" 2 0 0 10 10 m3', 'port "VOUT" 3 0 0 10 10 m4', 'port "VSS" 4 0 0 10 10 m3',
         'port "ISO" 5 0 0 10 10 m3']
# a clean block: deep n-well + its n-well ring on ISO; a PMOS well on VOUT (a pin) and one on the labelled V1; an
# internal n-well (unnamed node) that is also a source; a p-well pocket on V1 and one on the substrate's net
CLEAN = dict(
    iso=node("ISO", -5, 3, dnwell=185.2, nwell=107.8),
    vout=node("VOUT", 0, 40, nwell=225.3),
    v1=node("V1", -3, 3, nwell=225.3, pwell=54.8),
    inner=node("w_100_200#", 20, 10, nwell=30.0),
    rfp=node("RFP", 9, 9),
    x=node("X", 2, 2),
    g=node("G", 3, 3),
    sub=node("VSS", 0, 45, record="substrate", pwell=54.8),
    devices="\n".join([mos("V1", "G", "V1", "X"), mos("VOUT", "G", "VOUT", "VOUT"),
                       mos("w_100_200#", "G", "w_100_200#", "X"),
                       mos("VSS", "G", "VSS", "X", "sky130_fd_pr__nfet_01v8_lvt"),
                       mos("V1", "G", "V1", "X", "sky130_fd_pr__nfet_01v8_lvt")]),
)


def ext_text(header=HEADER, ports=PORTS, **records):
    parts = dict(CLEAN, **records)
    body = [v for v in parts.values() if v is not None]
    return "\n".join(header + ports + body) + "\n"


def write(tmp_path, text, name="blk.ext"):
    p = tmp_path / name
    p.write_text(text)
    return p


def check(tmp_path, text, ties=RECT, schematic=SCHEMATIC):
    return check_wells(write(tmp_path, text), "blk", schematic, "blk", ties)


# ---------------------------------------------------------------- the rules on each side
def test_clean_block_passes_and_names_where_each_well_sits(tmp_path):
    res = check(tmp_path, ext_text())
    assert res.clean, str(res)
    assert res.substrate == "VSS"
    on = {(r.kind, r.net or r.node) for r in res.regions}
    assert on == {("dnwell", "ISO"), ("nwell", "ISO"), ("nwell", "VOUT"), ("nwell", "V1"), ("pwell", "V1"),
                  ("nwell", "w_100_200#"), ("pwell", "VSS")}
    (iso,) = [r for r in res.regions if r.kind == "dnwell"]
    assert (iso.x, iso.y, iso.area_um2) == (pytest.approx(-5), pytest.approx(3), pytest.approx(185.2, abs=1e-3))
    assert "clean (substrate on VSS; deep n-well on ISO" in str(res)


def test_one_deep_nwell_pocket_cut_from_iso_among_several_is_named(tmp_path):
    """The block's deep n-well on ISO and its other wells pass; a second pocket on a node of its own is the one
    region named, with its position (its n-well ring floats with it)."""
    text = ext_text(cut=node("dw_n1079_680#", -5.395, 3.4, dnwell=185.2, nwell=107.8))
    res = check(tmp_path, text)
    assert not res.clean
    assert len([p for p in res.problems if "deep n-well" in p]) == 1, res.problems
    assert any("deep n-well at (-5.395, 3.400) um on node 'dw_n1079_680#' (185.2 um2) is not on ISO" in p
               for p in res.problems), res.problems
    assert any("n-well at (-5.395, 3.400) um on node 'dw_n1079_680#'" in p and "floats" in p
               for p in res.problems), res.problems
    assert len(res.problems) == 2, res.problems


def test_iso_trunk_cut_leaves_no_deep_nwell_on_iso(tmp_path):
    text = ext_text(iso=node("ISO", -18.17, 0.25),
                    cut=node("dw_n1079_680#", -5.395, 3.4, dnwell=185.2, nwell=107.8))
    res = check(tmp_path, text)
    assert "no deep n-well on ISO: the cell declares its deep n-wells there" in res.problems, res.problems
    assert not res.clean


def test_deep_nwell_area_just_above_zero_off_iso_fails_and_zero_is_no_region(tmp_path):
    tiny = UNIT * UNIT                                   # one .ext area unit
    res = check(tmp_path, ext_text(cut=node("dw_0_0#", 1, 1, dnwell=tiny)))
    assert not res.clean and any("dw_0_0#" in p for p in res.problems), res.problems
    res = check(tmp_path, ext_text(cut=node("dw_0_0#", 1, 1)))
    assert res.clean, str(res)


def test_deep_nwell_in_a_cell_that_declares_none_fails(tmp_path):
    res = check(tmp_path, ext_text(), ties=WellTies(substrate="VSS"))
    assert any("declares no deep n-well tie" in p for p in res.problems), res.problems


def test_nwell_on_a_pin_that_is_no_body_is_wrongly_tied(tmp_path):
    res = check(tmp_path, ext_text(rfp=node("RFP", 9, 9, nwell=5.0)))
    assert len(res.problems) == 1 and "wrongly tied, RFP" in res.problems[0], res.problems
    # the same well on a pin that is a pfet body passes (VOUT in the clean block): see the clean test


def test_pwell_pocket_on_a_pin_that_is_no_nfet_body_is_wrongly_tied(tmp_path):
    res = check(tmp_path, ext_text(vout=node("VOUT", 0, 40, nwell=225.3, pwell=3.0)))
    assert len(res.problems) == 1 and "isolated p-well" in res.problems[0] and "VOUT" in res.problems[0]


def test_well_on_an_unnamed_node_floats_unless_it_carries_a_terminal_other_than_a_body(tmp_path):
    """The clean block's w_100_200# is a pfet body and source: it passes. Made body-only, it floats."""
    devices = CLEAN["devices"].replace(mos("w_100_200#", "G", "w_100_200#", "X"), mos("w_100_200#", "G", "X", "X"))
    res = check(tmp_path, ext_text(devices=devices))
    assert len(res.problems) == 1, res.problems
    assert "n-well at (20.000, 10.000) um on node 'w_100_200#' (30.0 um2) floats" in res.problems[0]
    # a resistor end is a terminal too: the same node as one end of a resistor passes
    res = check(tmp_path, ext_text(devices=devices + '\ndevice rsubckt sky130_fd_pr__res_xhigh_po_0p69 0 0 1 1 '
                                   'l=100 "VSS" "w_100_200#" 0 0 "X" 0 0,0'))
    assert res.clean, str(res)


def test_pwell_pocket_without_a_tap_floats(tmp_path):
    res = check(tmp_path, ext_text(pocket=node("pw_7_7#", 7, 7, pwell=20.0),
                                   devices=CLEAN["devices"] + "\n" + mos("pw_7_7#", "G", "X", "X",
                                                                         "sky130_fd_pr__nfet_01v8_lvt")))
    assert len(res.problems) == 1 and "isolated p-well at (7.000, 7.000) um" in res.problems[0] \
        and "floats" in res.problems[0], res.problems


def test_substrate_not_on_its_pin_fails_each_way(tmp_path):
    """Taps removed: Magic's default substrate node. Tied to another pin: wrongly tied. On VSS: clean."""
    res = check(tmp_path, ext_text(sub=node("VSUBS", 0, 0, record="substrate"), vss=node("VSS", 0, 45, pwell=54.8)))
    assert res.problems == ["substrate is on node 'VSUBS', not on VSS: no substrate tap ties it to VSS"], res.problems
    res = check(tmp_path, ext_text(sub=node("VOUT", 0, 0, record="substrate"), vout=None,
                                   vss=node("VSS", 0, 45, pwell=54.8)))
    assert any("substrate is on node 'VOUT', not on VSS" in p for p in res.problems), res.problems


def test_substrate_without_a_declared_pin_must_still_sit_on_a_pin(tmp_path):
    loose = WellTies(substrate=None, deep_nwell="ISO")
    assert check(tmp_path, ext_text(), ties=loose).clean
    res = check(tmp_path, ext_text(sub=node("VSUBS", 0, 0, record="substrate"), vss=node("VSS", 0, 45, pwell=54.8)),
                ties=loose)
    assert res.problems == ["substrate is on node 'VSUBS', which is no pin: no substrate tap ties it"]


def test_schematic_wells_reads_bodies_and_pnp_bases():
    allowed = schematic_wells(SCHEMATIC + ".subckt other A\nXQ A B C sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n",
                              "blk")
    assert allowed == {"nwell": {"V1", "VOUT"}, "pwell": {"VSS", "V1"}}
    assert schematic_wells(".subckt p C E\nXQ C C E sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1\n.ends p\n", "p") == \
        {"nwell": {"C"}, "pwell": set()}


# ---------------------------------------------------------------- missing or garbled input is an error
GARBLED = {
    "missing_file": None,
    "empty_file": "",
    "hierarchical_use": ext_text() + "use sub sub_0 0 0 0 0 0 0\n",
    "unknown_record": ext_text() + "flux 1 2 3\n",
    "other_kit_classes": ext_text(header=[h if not h.startswith("resistclasses") else
                                          "resistclasses " + " ".join(map(str, (VALUES[0] + 1,) + VALUES[1:]))
                                          for h in HEADER]),
    "short_node_record": ext_text(v1=node("V1", -3, 3, nwell=1.0).rsplit(" ", 1)[0]),
    "number_garbled": ext_text(v1=node("V1", -3, 3, nwell=1.0).replace(" m1 0", " m1 zero", 1)),
    "node_before_scale": "\n".join([CLEAN["iso"]] + HEADER + PORTS) + "\n",
    "no_scale": ext_text(header=[h for h in HEADER if not h.startswith("scale")]),
    "no_substrate": ext_text(sub=None),
    "two_substrates": ext_text(sub2=node("VSS2", record="substrate")),
    "no_port": ext_text(ports=[]),
    "port_without_node": ext_text(ports=PORTS + ['port "TRIM0" 6 0 0 1 1 m2']),
    "device_without_terminals": ext_text(devices="device msubckt sky130_fd_pr__pfet_01v8_lvt 0 0 1 1"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_or_missing_extraction_is_an_error(case, tmp_path):
    text = GARBLED[case]
    path = tmp_path / "blk.ext" if text is None else write(tmp_path, text)
    with pytest.raises(SignoffError, match="well check of 'blk'"):
        check_wells(path, "blk", SCHEMATIC, "blk", RECT)


def test_a_declared_tie_pin_that_is_no_port_is_an_error(tmp_path):
    with pytest.raises(SignoffError, match="declared tie pin NW is not a port"):
        check(tmp_path, ext_text(), ties=WellTies(substrate="VSS", deep_nwell="NW"))


@pytest.mark.parametrize("schematic, match", [
    (SCHEMATIC.replace(".subckt blk", ".subckt other").replace(".ends blk", ".ends other"), "no .subckt blk"),
    (SCHEMATIC.replace("XMN1 X G VSS VSS sky130_fd_pr__nfet_01v8_lvt", "XS1 X G VSS stage"), "flat schematic"),
    (SCHEMATIC.replace("XMP1 X G V1 V1", "XMP1 X G V1"), "needs 4 nets"),
    (SCHEMATIC + ".subckt q C E\nXQ C E sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends q\n", None),
], ids=["no_subckt", "hierarchical", "mos_three_nets", "pnp_two_nets"])
def test_garbled_schematic_is_an_error(schematic, match, tmp_path):
    if match is None:           # the pnp case is read from its own subckt
        with pytest.raises(SignoffError, match="needs 3 nets"):
            schematic_wells(schematic, "q")
        return
    with pytest.raises(SignoffError, match=match):
        check(tmp_path, ext_text(), schematic=schematic)


def test_tech_file_missing_or_without_resist_classes_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError, match="Magic tech file"):
        pdk.magic_resist_classes(tmp_path / "nokit.tech")
    bare = tmp_path / "bare.tech"
    bare.write_text("tech\n format 35\n nokit\nend\nextract\n style ngspice\nend\n")
    with pytest.raises(ValueError, match="no resist classes"):
        pdk.magic_resist_classes(bare)


def test_the_well_classes_are_the_kit_tech_files():
    """The three classes the check reads are in the kit's tech file, in its first resist block (the .ext's order)."""
    classes, values = pdk.magic_resist_classes()
    assert [classes.index(c) for c in pdk.MAGIC_WELL_CLASSES.values()] == [0, 1, 2]
    assert len(classes) == len(values) == 24


def test_read_ext_resolves_equivalent_names(tmp_path):
    text = ext_text(vout=node("VOUT_int", 0, 40, nwell=225.3), extra='equiv "VOUT_int" "VOUT"',
                    devices=CLEAN["devices"].replace('"VOUT"', '"VOUT_int"'))
    recs = read_ext(write(tmp_path, text), "blk")
    assert recs.ports["VOUT"] == "VOUT_int" and recs.aliases["VOUT_int"] == {"VOUT_int", "VOUT"}
    res = check(tmp_path, text)
    assert res.clean, str(res)                      # the well sits on the node the VOUT pin names
    assert ("nwell", "VOUT") in {(r.kind, r.net) for r in res.regions}


def test_missing_tech_does_not_pass_a_check(tmp_path, monkeypatch):
    monkeypatch.setattr(pdk, "magic_tech", lambda: Path(tmp_path / "nokit" / "sky130A.tech"))
    with pytest.raises(FileNotFoundError):
        check(tmp_path, ext_text())
