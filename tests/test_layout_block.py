"""The whole two-stage cross-coupled rectifier: sign-off, area, pins, mirror symmetry, LEF, parasitic netlist."""
import pytest

from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.layout.rectifier import mirror_mismatch
from afar.signoff.check import signed_block
from afar.signoff.plate_resistance import storage_problems, terminal_resistances

RECT = CrossCoupledRectifier()


@pytest.fixture(scope="module")
def block():
    return RECT.gds()


def test_area_and_pins(block):
    assert block.area_um2 <= 0.04e6, f"bounding box {block.bbox.w} x {block.bbox.h} um"
    assert set(block.pins) == set(RECT.PINS)
    purposes = {(p.layer, p.datatype) for p in block.cell.polygons if p.datatype == 16}
    assert len(purposes) >= 2                     # pins on several metals, all on the pin purpose


def test_halves_are_mirror_images(block):
    mm = mirror_mismatch(block.cell)
    for layer in ("dnwell", "nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "capm"):
        assert mm.get(layer, 0) == 0, (layer, mm)
    # only the X and Y buses (and their straps) sit at different heights
    assert sum(mm.values()) < 0.01 * block.area_um2, mm


def test_lef(block):
    text = RECT.lef()
    assert f"SIZE {block.bbox.w:.3f} BY {block.bbox.h:.3f} ;" in text
    for net in RECT.PINS:
        assert f"  PIN {net}\n" in text
    assert "  OBS\n" in text and "LAYER met4 ;" in text


@pytest.fixture(scope="module")
def signed():
    """The block's one sign-off and R+C extraction of this run (shared with the sign-off test, whichever asks first)."""
    return signed_block(RECT)


@pytest.mark.signoff
def test_block_signoff(signed):
    res = signed.signoff
    assert res.magic.clean, str(res.magic)           # counts within spec [signoff]
    assert res.klayout.clean, str(res.klayout)
    assert res.lvs.clean, f"{res.lvs}: {res.lvs.details} ({res.lvs.report})"
    assert res.devices_match, str(res)
    assert res.npc_missing == 0
    assert res.wells.clean, str(res.wells)          # deep n-wells on ISO, wells tied, substrate on VSS (issue 17)
    assert res.clean, str(res)


@pytest.mark.signoff
def test_parasitic_netlists_have_the_substrate_as_vss(signed):
    ex = signed.rc
    for path in (ex.c, ex.rc):
        text = path.read_text()
        header = next(l for l in text.splitlines() if l.startswith(".subckt"))
        assert header.split()[2:] and set(RECT.PINS) <= set(header.split()[2:])
        assert "VSUBS" not in text, path                 # the labelled tap makes the substrate VSS
        assert any(l.startswith("C") for l in text.splitlines())
    assert any(l.startswith("R") for l in ex.rc.read_text().splitlines())
    # the storage plates' wiring (issue 15): every plate within the spec's resistance of its pin
    rows = terminal_resistances(ex.rc.read_text(), RECT.name)
    assert storage_problems(rows) == [], storage_problems(rows)
    assert sum(r.group == "VOUT-VSS" for r in rows) == 2 * RECT.storage.count


@pytest.mark.signoff
@pytest.mark.sim
def test_storage_plate_resistance_agrees_with_an_ngspice_op(signed, ngspice_ohms):
    """The reported plate-to-pin figures (sign-off report) against a plain ngspice .op of the extracted resistors:
    the furthest storage plate on each side, and the furthest hold plate."""
    text = signed.rc.rc.read_text()
    rows = terminal_resistances(text, RECT.name)
    for group, terminal in (("VOUT-VSS", "top"), ("VOUT-VSS", "bottom"), ("V1-VSS", "top")):
        r = max((x for x in rows if (x.group, x.terminal) == (group, terminal)), key=lambda x: x.ohms)
        assert ngspice_ohms(text, r.net, r.node) == pytest.approx(r.ohms, rel=1e-4, abs=1e-6), r
