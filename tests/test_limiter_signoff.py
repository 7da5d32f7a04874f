"""Limiter layout primitives (afar.layout.limiter_prims): the res_xhigh_po_0p69 segment and the pnp, each DRC-clean in
both decks and LVS-clean on its own. The limiter block itself (shunt_limiter_pair), its planted ladder short and its
extracted figures: tests/test_limiter_pair_signoff.py."""
import pytest

from afar import pdk
from afar.cells.limiter_devices import Pnp, XhighRes
from afar.layout import limiter_prims as LP
from afar.signoff.check import signoff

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
