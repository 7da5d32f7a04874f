"""Planted faults, made by code on copies of clean cells: each must be caught by the named check."""
import gdstk
import pytest

from afar import pdk
from afar.cells.devices import MimCap, Mos
from afar.layout import primitives as P
from afar.layout.geom import Box, ports, rect
from afar.signoff.check import signoff

pytestmark = pytest.mark.signoff

NMOS = Mos(pdk.NFET_LVT, w=2.1, l=0.15, fingers=2)


def nfet_schematic(name):
    return f".subckt {name} D G S B\n{NMOS.line('M1', 'D', 'G', 'S', 'B')}\n.ends {name}\n"


def nfet_copy(name):
    return P.nfet_01v8_lvt(NMOS.w, NMOS.l, NMOS.fingers, name="clean").copy(name)


def shapes(cell, layer):
    lay, dt = pdk.LAYERS[layer]
    return [p for p in cell.polygons if p.layer == lay and p.datatype == dt]


def test_missized_device_is_a_property_error(build_dir):
    cell = nfet_copy("f_wide")
    (diff,) = shapes(cell, "diff")
    (x0, y0), (x1, y1) = diff.bounding_box()
    cell.remove(diff)
    rect(cell, "diff", Box(x0, y0, x1, y1 + 0.1))        # W 2.1 -> 2.2 per finger
    res = signoff(cell, nfet_schematic("f_wide"), build_dir / "f_wide", drc=False)
    assert res.lvs.match and res.lvs.property_errors, res.lvs.details


def test_reduced_via3_spacing_names_the_rule(build_dir):
    cell = P.mim_cap(5.0, 5.0, name="clean_mim").copy("f_via3")
    via = max(shapes(cell, "via3"), key=lambda p: tuple(p.bounding_box()[0]))
    via.translate(-(1.0 - pdk.RULES["via3.1"] - 0.1), 0)   # 0.1 um from its neighbour (via3.2 is 0.2)
    res = signoff(cell, None, build_dir / "f_via3")
    # Magic merges close cuts into one contact region when it reads GDS, so only KLayout sees this one.
    assert res.klayout.by_rule.get("via3.2", 0) > 0, str(res.klayout)


def test_reduced_mim_spacing_names_the_rule(build_dir):
    mim = P.mim_cap(5.0, 5.0, name="f_mim_unit")
    cell = gdstk.Cell("f_capm")
    cell.add(gdstk.Reference(mim), gdstk.Reference(mim, (0, 5.0 + pdk.RULES["capm.2a"] - 0.2)))
    res = signoff(cell, None, build_dir / "f_capm")
    assert any("capm.2a" in r for r in res.magic.by_rule), str(res.magic)
    assert res.klayout.by_rule.get("capm.2a", 0) > 0, str(res.klayout)


def test_shorted_net_is_a_mismatch(build_dir):
    cell = nfet_copy("f_short")
    pins = ports(cell)
    g, s_bus = pins["G"][1], pins["S"][1]
    rect(cell, "met1", Box(g.x0, s_bus.y0, g.x1, g.y1))          # gate pad down to the source bus
    rect(cell, "met1", Box(g.x0, s_bus.y0, s_bus.x1, s_bus.y1))
    res = signoff(cell, nfet_schematic("f_short"), build_dir / "f_short", drc=False)
    assert not res.lvs.match


def test_opened_net_is_a_mismatch(build_dir):
    cell = nfet_copy("f_open")
    s_box = ports(cell)["S"][1]
    strips = [p for p in shapes(cell, "met1") if Box.of(p).y0 == s_box.y0 and Box.of(p).w < 0.5]
    cell.remove(max(strips, key=lambda p: Box.of(p).x0))   # the right source region loses its met1 strip
    res = signoff(cell, nfet_schematic("f_open"), build_dir / "f_open", drc=False)
    assert not res.lvs.match


def test_missing_lvtn_changes_the_device_name(build_dir):
    cell = nfet_copy("f_nolvt")
    cell.filter([pdk.LAYERS["lvtn"]])
    res = signoff(cell, nfet_schematic("f_nolvt"), build_dir / "f_nolvt", drc=False)
    assert ("sky130_fd_pr__nfet_01v8", 2.1, 0.15) in res.devices_layout
    assert not res.devices_match and not res.lvs.match


def test_missing_npc_is_reported():
    from afar.signoff.drc import npc_missing
    cell = nfet_copy("f_nonpc")
    cell.filter([pdk.LAYERS["npc"]])
    assert npc_missing(cell) == 1
