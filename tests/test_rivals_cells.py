"""The two rivals (issue 5): validation, netlists, layout plan, LEF. Fast: no external tools."""
import pytest

from afar import pdk, spec
from afar.cells.devices import MimCap, Mos
from afar.cells.dickson import DicksonRectifier
from afar.cells.static_vth import StaticVthRectifier
from afar.signoff.extract import device_list

CELLS = [DicksonRectifier(), StaticVthRectifier()]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_pins_and_netlist(cell):
    assert cell.PINS == ("RFP", "RFN", "VOUT", "VSS", "ISO")
    text = cell.spice()
    header = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert header.split()[1:] == [cell.name, *cell.PINS]
    for line in text.splitlines():
        if line.startswith("X") and "nfet" in line or "pfet" in line:
            assert "ad=" in line and "mult=" in line and "m=" in line   # junction caps and netgen-consistent m


def test_dickson_body_tied_to_anode():
    c = DicksonRectifier(diodes=3)
    nodes = c.nodes()
    for k, line in enumerate(l for l in c.spice().splitlines() if l.startswith("XMD")):
        d, g, s, b = line.split()[1:5]
        assert d == g == b == nodes[k] and s == nodes[k + 1]


def test_dickson_phases_alternate():
    c = DicksonRectifier(diodes=4)
    assert [c.phase(k) for k in (1, 2, 3)] == ["RFP", "RFN", "RFP"]
    caps = [l.split() for l in c.spice().splitlines() if l.startswith("XCP")]
    assert [x[2] for x in caps] == ["RFP", "RFN", "RFP"]


def test_static_gate_bias_from_neighbour_nodes():
    c = StaticVthRectifier(stages=2)
    lines = {l.split()[0]: l.split() for l in c.spice().splitlines() if l.startswith("XM")}
    assert lines["XMN1A"][1:5] == ["X1", "V1", "VSS", "VSS"]      # NMOS gate = stage output
    assert lines["XMP1A"][1:5] == ["X1", "VSS", "V1", "V1"]       # PMOS gate = stage input
    assert lines["XMN2B"][1:5] == ["Y2", "VOUT", "V1", "V1"]


@pytest.mark.parametrize("kwargs, field", [
    (dict(diodes=1), "dickson.diodes"),
    (dict(diodes=2.5), "dickson.diodes"),
    (dict(diode=Mos(pdk.PFET_LVT, 1.0, 0.35)), "dickson.diode"),
    (dict(pump=MimCap(20.0, 20.0, count=2)), "dickson.pump.count"),
])
def test_dickson_rejects(kwargs, field):
    with pytest.raises(ValueError, match=field.replace(".", r"\.")):
        DicksonRectifier(**kwargs)


@pytest.mark.parametrize("kwargs, field", [
    (dict(stages=0), "static_vth.stages"),
    (dict(nmos=Mos(pdk.PFET_LVT, 1.0, 0.35)), "static_vth.nmos"),
    (dict(pmos=Mos(pdk.NFET_LVT, 1.0, 0.15)), "static_vth.pmos"),
])
def test_static_rejects(kwargs, field):
    with pytest.raises(ValueError, match=field.replace(".", r"\.")):
        StaticVthRectifier(**kwargs)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_precharge_names_nodes_of_the_netlist(cell):
    ic = cell.precharge(1.2)
    assert ic["vout"] == 1.2
    nodes = {t.lower() for l in cell.spice().splitlines() if l.startswith("X") for t in l.split()[1:5]}
    for key in ic:
        if key != "vout":
            inst, node = key.split(".")
            assert inst == "xdut" and node in nodes and 0 < ic[key] < 1.2


@pytest.fixture(scope="module", params=CELLS, ids=lambda c: c.name)
def drawn(request):
    return request.param, request.param.gds()


def test_layout_area_pins_and_devices(drawn):
    cell, block = drawn
    assert spec.row("area").passes(block.area_um2 / 1e6), f"{block.bbox.w} x {block.bbox.h} um"
    assert set(block.pins) == set(cell.PINS)
    assert block.cell.name == cell.name                 # extracted subckt name = cell.name (bench's XDUT)


def test_lef(drawn):
    cell, block = drawn
    text = cell.lef()
    assert f"SIZE {block.bbox.w:.3f} BY {block.bbox.h:.3f} ;" in text
    for net in cell.PINS:
        assert f"  PIN {net}\n" in text
    assert "LAYER met4 ;" in text


@pytest.mark.parametrize("cell", [DicksonRectifier(), StaticVthRectifier()], ids=lambda c: c.name)
def test_reduced_nets_are_dc_nets_only(cell):
    """The extracted view reduces resistor meshes only inside DC nets: every reduced net is a node of the cell,
    and no net that swings at the carrier (RF pins, X/Y, the Dickson's pumped nodes) is among them."""
    from afar.reports.comparison import reduced_nets
    reduced = set(reduced_nets(cell))
    nodes = {tok for line in cell.spice().splitlines()[1:] for tok in line.split()[1:]}
    assert reduced <= nodes | {"ISO"}
    rf = {"RFP", "RFN"} | {n for n in nodes if n[:1] in "XY" and n[1:].isdigit()}
    if isinstance(cell, DicksonRectifier):
        rf |= {f"N{k}" for k in range(1, cell.diodes)}
    assert not reduced & rf
    assert {"VOUT", "VSS"} <= reduced
