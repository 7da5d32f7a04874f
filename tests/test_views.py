"""Hand-over views (issue 7): xschem symbol, LEF versus GDS, Verilog-A behavioural model."""
import json
import re
import shutil
from pathlib import Path

import pytest

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.views import xschem_symbol

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cell():
    return CrossCoupledRectifier()


@pytest.mark.skipif(not shutil.which("xschem"), reason="xschem not on PATH")
def test_xschem_instance_pins_match_subckt(cell, build_dir):
    files = xschem_symbol.write(cell, build_dir / "xschem")
    spice = xschem_symbol.netlist(files["sch"], build_dir / "xschem").read_text()
    nets = xschem_symbol.instance_pins(spice, "xdut", cell.name)
    # the testbench labels each symbol pin with its own name: net k of the instance is pin k of the subckt
    assert [n.upper() for n in nets] == xschem_symbol.subckt_pins(cell.spice(), cell.name) == list(cell.PINS)
    assert f".include {cell.name}.spice" in spice


def _lef_parse(text: str) -> dict:
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    origin = re.search(r"ORIGIN\s+(-?[\d.]+)\s+(-?[\d.]+)", text)
    pins = {}
    for m in re.finditer(r"PIN (\S+)\n\s+DIRECTION (\S+) ;.*?LAYER (\S+) ;\s+RECT ([\d.\s-]+?) ;.*?END \1", text, re.S):
        pins[m.group(1)] = (m.group(2), m.group(3), tuple(float(v) for v in m.group(4).split()))
    return {"size": (float(size.group(1)), float(size.group(2))),
            "origin": (float(origin.group(1)), float(origin.group(2))), "pins": pins}


def test_lef_agrees_with_gds(cell):
    block = cell.gds()
    lef = _lef_parse(cell.lef())
    bb = block.bbox
    assert lef["size"] == pytest.approx((bb.w, bb.h), abs=1e-3)
    assert lef["origin"] == pytest.approx((-bb.x0, -bb.y0), abs=1e-3)
    assert set(lef["pins"]) == set(block.pins) == set(cell.PINS)
    labels = {(l.text, l.layer) for l in block.cell.get_labels()}
    lef_dir = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
    for net, (metal, box) in block.pins.items():
        direction, layer, rect = lef["pins"][net]
        assert layer == {"li": "li1"}.get(metal, metal)
        assert rect == pytest.approx((box.x0 - bb.x0, box.y0 - bb.y0, box.x1 - bb.x0, box.y1 - bb.y0), abs=1e-3)
        assert 0 <= rect[0] < rect[2] <= bb.w + 1e-3 and 0 <= rect[1] < rect[3] <= bb.h + 1e-3
        # the GDS carries a label of the same net on the pin's metal, inside the pin box
        assert (net, pdk.LAYERS[metal][0]) in labels
        lab = next(l for l in block.cell.get_labels() if l.text == net and l.layer == pdk.LAYERS[metal][0])
        assert box.x0 <= lab.origin[0] <= box.x1 and box.y0 <= lab.origin[1] <= box.y1
        # LEF and symbol agree on direction
        assert lef_dir[direction] == xschem_symbol.pin_directions(cell)[net]


def _va_case():
    for view in ("extracted", "schematic"):
        path = CASES / f"cc_rect_n2_va_{view}.json"
        if path.is_file():
            return json.loads(path.read_text())
    pytest.skip("no characterised table: run python -m afar.views.characterise_table")


@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="openvaf/ngspice not on PATH")
def test_veriloga_compiles_and_tracks_held_out_points(cell, build_dir):
    from afar.views import veriloga
    case = _va_case()
    grid = [p for p in case["points"] if p["role"] == "grid"]
    held = [p for p in case["points"] if p["role"] == "held_out"]
    assert held, "the characterisation saved no held-out point"
    table = veriloga.table_from_records(grid, case["grid_pin_dbm"], case["grid_iload_a"])
    va = veriloga.write(cell, table, build_dir / "veriloga")
    osdi = veriloga.compile_va(va)
    pins, iloads = case["grid_pin_dbm"], case["grid_iload_a"]
    corners = [p for p in grid if p["pin_dbm_target"] in (pins[0], pins[-1]) and p["load_amps"] in (iloads[0], iloads[-1])]
    checks = held + corners
    got = veriloga.ngspice_vout(osdi, f"{cell.name}_va", [(p["pin_dbm_target"], p["load_amps"]) for p in checks],
                                build_dir / "veriloga")
    for p, v in zip(checks, got):
        assert v == pytest.approx(veriloga.interpolate(table, p["pin_dbm_target"], p["load_amps"]), rel=1e-5)   # ngspice echoes 6 digits
        assert v == pytest.approx(p["vout"], rel=0.10), f"{p['role']} Pin={p['pin_dbm_target']} Iload={p['load_amps']}"
