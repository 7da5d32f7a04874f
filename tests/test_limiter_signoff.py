"""Limiter layout sign-off: primitives and the block clean; a planted ladder short fails LVS and moves the clamp
out of the trim range (fault drawn by code on a copy of the clean block)."""
import pytest

from afar import pdk, spec
from afar.cells.limiter import CODES, Limiter
from afar.cells.limiter_devices import Pnp, XhighRes
from afar.layout import limiter_prims as LP
from afar.layout.geom import Box, rect
from afar.signoff.check import signed_block, signoff

pytestmark = [pytest.mark.signoff]


def layers_present(cell, *names):
    return all(cell.get_polygons(layer=pdk.LAYERS[n][0], datatype=pdk.LAYERS[n][1]) for n in names)


def test_res_xhigh_primitive_clean(build_dir):
    cell = LP.res_xhigh(80.0, name="t_res80")
    assert layers_present(cell, "npc", "polyres", "urpm", "psdm")
    sch = ".subckt t_res80 P M SUB\n" + XhighRes(80.0).line("R0", "P", "M", "SUB") + "\n.ends t_res80\n"
    res = signoff(cell, sch, build_dir / "t_res80")
    assert res.clean, str(res)
    assert res.devices_layout == {(pdk.RES_XHIGH_PO, 0.0, 80.0): 1}


def test_pnp_primitive_clean(build_dir):
    cell = LP.pnp_w3p40("t_pnp")
    sch = ".subckt t_pnp C B E\n" + Pnp().line("Q1", "C", "B", "E") + "\n.ends t_pnp\n"
    res = signoff(cell, sch, build_dir / "t_pnp")
    assert res.clean, str(res)
    assert res.devices_layout == {(pdk.PNP, 0.0, 0.0): 1}


@pytest.fixture(scope="module")
def block():
    return Limiter().gds()


def test_block_clean(block):
    lim = Limiter()
    res = signed_block(lim).signoff          # the block's one sign-off of this run
    assert res.magic.count == 0 and res.klayout.count == 0, str(res)
    assert res.lvs.clean and res.devices_match, str(res)
    assert set(block.pins) == set(lim.PINS)


def bottom_li_strips(cell):
    """li strips of the ladder's lower contact heads, left to right (0.35 um wide, the lowest row)."""
    lay, dt = pdk.LAYERS["li"]
    strips = [Box.of(p) for p in cell.get_polygons(layer=lay, datatype=dt)]
    strips = [b for b in strips if abs(b.w - LP.LI_W) < 1e-6 and b.h > 2.0]
    y0 = min(b.y0 for b in strips)
    return sorted((b for b in strips if abs(b.y0 - y0) < 1e-6), key=lambda b: b.x0)


@pytest.mark.sim
def test_shorted_ladder_fails_lvs_and_clamp_out_of_range(block, build_dir):
    from afar.limiter import calibrate, dc
    from afar.limiter.system import merge_series_resistors
    lim = Limiter()
    cell = block.cell.copy("f_lim_short")
    strips = bottom_li_strips(cell)
    n_above_a = 2 ** 3 * lim.lsb_units - lim.lsb_units + lim.n_top       # units above the tap A
    a, b = strips[n_above_a], strips[n_above_a + lim.n_bot - 1]    # lower heads of the A..F run: all but one unit shorted
    rect(cell, "li", Box(a.x0, a.y0 + 0.6, b.x1, a.y0 + 0.9))
    res = signoff(cell, lim.spice().replace(lim.name, "f_lim_short"), build_dir / "f_lim_short",
                  schematic_cell="f_lim_short", drc=False)
    assert not res.lvs.clean
    net = merge_series_resistors(res.extraction.lvs.read_text()).replace("f_lim_short", lim.name)
    v = calibrate.clamp_table(dc.run(lim, corner=pdk.TT, netlist=net))
    # no code can be trimmed into the clamp_trimmed window (NaN: never reaches the clamp current)
    assert not any(spec.row("clamp_trimmed").passes(v[c]) for c in CODES), v
