"""Hand-over views (issue 7): xschem symbol, LEF versus GDS, Verilog-A behavioural model."""
import json
import re
from pathlib import Path

import pytest

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.limiter_pair import PairClampLimiter
from afar.signoff.lvs import subckt_ports
from afar.views import xschem_symbol

CASES = Path(__file__).parent / "cases"
VIEWS = Path(__file__).resolve().parents[1] / "views"
BLOCKS = {"cc_rect_n2": CrossCoupledRectifier, "shunt_limiter_pair": PairClampLimiter}
LIMITERS = ("shunt_limiter_pair",)


@pytest.fixture(scope="module")
def cell():
    return CrossCoupledRectifier()


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request):
    return BLOCKS[request.param]()


def test_xschem_instance_pins_match_subckt(block, build_dir):
    cell = block
    files = xschem_symbol.write(cell, build_dir / "xschem")
    spice = xschem_symbol.netlist(files["sch"], build_dir / "xschem").read_text()
    nets = xschem_symbol.instance_pins(spice, "xdut", cell.name)
    # the testbench labels each symbol pin with its own name: net k of the instance is pin k of the subckt
    assert [n.upper() for n in nets] == list(subckt_ports(cell.spice(), cell.name)) == list(cell.PINS)
    assert f".include {cell.name}.spice" in spice


def _lef_parse(text: str) -> dict:
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    origin = re.search(r"ORIGIN\s+(-?[\d.]+)\s+(-?[\d.]+)", text)
    pins = {}
    for m in re.finditer(r"PIN (\S+)\n\s+DIRECTION (\S+) ;.*?LAYER (\S+) ;\s+RECT ([\d.\s-]+?) ;.*?END \1", text, re.S):
        pins[m.group(1)] = (m.group(2), m.group(3), tuple(float(v) for v in m.group(4).split()))
    return {"size": (float(size.group(1)), float(size.group(2))),
            "origin": (float(origin.group(1)), float(origin.group(2))), "pins": pins}


def test_lef_agrees_with_gds(block):
    cell, block = block, block.gds()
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


def _va_case(cell):
    """The rectifier's table case: it must be characterised on the EXTRACTED view of the current cell
    (the case records the sha256 of cell.spice(); a resize without a new characterisation fails here)."""
    from afar.views.characterise_table import sha256
    path = CASES / f"{cell.name}_va_extracted.json"
    assert path.is_file(), "no extracted table: run python -m afar.views.characterise_table --view extracted"
    case = json.loads(path.read_text())
    assert case["view"] == "extracted" and case["cell"] == cell.name
    assert case["cell_spice_sha256"] == sha256(cell.spice()), \
        "the table belongs to another sizing of the cell: re-run afar.views.characterise_table --view extracted"
    return case


def test_va_case_holds_out_a_grid_near_every_corner_of_the_table(cell):
    case = _va_case(cell)
    pins, iloads = case["grid_pin_dbm"], case["grid_iload_a"]
    grid = [p for p in case["points"] if p["role"] == "grid"]
    held = [p for p in case["points"] if p["role"] == "held_out"]
    # the full rectangular table, every point settled on the netlist the case names
    assert sorted((p["pin_dbm_target"], p["load_amps"]) for p in grid) == sorted((a, b) for a in pins for b in iloads)
    for p in grid + held:
        assert abs(p["pin_dbm"] - p["pin_dbm_target"]) <= 0.05 + 1e-9
    # held-out points lie on no grid line, and each corner cell of the table holds at least one of them
    for p in held:
        assert p["pin_dbm_target"] not in pins and p["load_amps"] not in iloads
        assert pins[0] < p["pin_dbm_target"] < pins[-1] and iloads[0] < p["load_amps"] < iloads[-1]
    for pin_cell in ((pins[0], pins[1]), (pins[-2], pins[-1])):
        for i_cell in ((iloads[0], iloads[1]), (iloads[-2], iloads[-1])):
            assert any(pin_cell[0] < p["pin_dbm_target"] < pin_cell[1] and i_cell[0] < p["load_amps"] < i_cell[1]
                       for p in held), f"no held-out point in the corner cell Pin {pin_cell} x Iload {i_cell}"


def test_veriloga_compiles_and_tracks_held_out_extracted_points(cell, build_dir):
    from afar.views import veriloga
    case = _va_case(cell)
    grid = [p for p in case["points"] if p["role"] == "grid"]
    held = [p for p in case["points"] if p["role"] == "held_out"]
    assert len(held) >= 4, "the characterisation saved too few held-out points"
    table = veriloga.case_table(case)
    va = veriloga.write(cell, table, build_dir / "veriloga")
    osdi = veriloga.compile_va(va)
    # grid points: the compiled model reproduces its own table (checks the generated interpolation code);
    # held-out points: evaluated at the Pin the bench actually reached
    checks = [(p, p["pin_dbm_target"]) for p in grid] + [(p, p["pin_dbm"]) for p in held]
    got = veriloga.ngspice_vout(osdi, f"{cell.name}_va", [(pin, p["load_amps"]) for p, pin in checks],
                                build_dir / "veriloga")
    errors = []
    for (p, pin), v in zip(checks, got):
        assert v == pytest.approx(veriloga.interpolate(table, pin, p["load_amps"]), rel=1e-5)   # ngspice echoes 6 digits
        if p["role"] == "grid":
            assert v == pytest.approx(p["vout"], rel=1e-5)
        else:
            errors.append((abs(veriloga.vout_error(v, p["vout"])), p["pin_dbm_target"], p["load_amps"]))
    worst = max(errors)
    assert veriloga.within_vout_error(worst[0]), \
        f"Verilog-A off the extracted bench by {100 * worst[0]:.1f} % at Pin={worst[1]} dBm, Iload={worst[2]} A"


def test_committed_views_are_current(cell):
    """views/ holds what the generators write from today's cells and cases (one command regenerates them)."""
    from afar.views import clamp_va, veriloga
    case = _va_case(cell)
    va = (VIEWS / f"{cell.name}_va.va").read_text()
    assert va == veriloga.verilog_a(veriloga.case_table(case), f"{cell.name}_va", veriloga.case_note(case))
    for name, ctor in BLOCKS.items():
        c = ctor()
        assert (VIEWS / f"{name}.lef").read_text() == c.lef(), f"views/{name}.lef is stale"
        assert (VIEWS / f"{name}.sym").read_text() == xschem_symbol.symbol(c), f"views/{name}.sym is stale"
        assert (VIEWS / f"{name}.spice").read_text() == c.spice(), f"views/{name}.spice is stale"
        assert (VIEWS / f"{name}_datasheet.md").is_file()
    for name in LIMITERS:
        lim = clamp_va.load_case(name)
        assert lim is not None, f"no clamp case for {name}: run python -m afar.views.clamp_va"
        assert (VIEWS / f"{name}_va.va").read_text() == clamp_va.verilog_a(
            clamp_va.split(lim)[0], f"{name}_va", clamp_va.note(lim)), f"views/{name}_va.va is stale"


@pytest.mark.parametrize("name", LIMITERS)
def test_clamp_veriloga_tracks_held_out_sweep_points(name, build_dir):
    import numpy as np

    from afar.limiter import dc
    from afar.views import clamp_va, veriloga
    case = clamp_va.load_case(name)
    assert case is not None and case["view"] == "extracted", "run python -m afar.views.clamp_va"
    table, held = clamp_va.split(case)
    assert len(table["v"]) < len(case["v"]) and held
    va = clamp_va.write(case, build_dir / "clamp_va")
    osdi = veriloga.compile_va(va)
    module = f"{name}_va"
    # forced currents (clamp voltage where the limiter sinks them) against the full bench sweep
    pts = [(c, a) for c in table["codes"] for a in (1e-6, 1e-5, dc.I_CLAMP, 1e-3)]
    got = clamp_va.ngspice_v_at(osdi, module, pts, build_dir / "clamp_va" / name)
    for (c, a), v in zip(pts, got):
        bench = dc.Curve(c, np.array(case["v"]), np.array(case["i"][str(c)])).v_at(a)
        assert clamp_va.within_voltage_error(v - bench), f"code {c}, {a} A: model {v:.4f} V, bench {bench:.4f} V"
        assert clamp_va.current(table, c, v) == pytest.approx(a, rel=2e-3)   # compiled model = its Python twin
    # held-out voltages (not in the table): current within the spec's error wherever it is above 1 nA; the Python
    # twin is the compiled model's arithmetic (checked at the forced points above through ngspice)
    errs = [abs(clamp_va.current(table, c, v) / i - 1) for c, v, i in held if i > 1e-9]
    assert len(errs) > 100 and clamp_va.within_current_error(max(errs)), f"worst current error {100 * max(errs):.1f} %"
