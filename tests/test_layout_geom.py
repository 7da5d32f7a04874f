"""Drawing helpers and primitives without the tools: grid, pins, minimum sizes from pdk.RULES."""
import pytest

from afar import pdk
from afar.layout import primitives as P
from afar.layout.geom import Box, ports


def all_on_grid(cell):
    return all(pdk.on_grid(float(v)) for p in cell.polygons for v in p.points.ravel())


@pytest.mark.parametrize("make", [lambda: P.nfet_01v8_lvt(2.1, 0.15, 2), lambda: P.pfet_01v8_lvt(3.5, 0.35, 7),
                                  lambda: P.nfet_01v8_lvt_dnw(0.42, 0.15, 1), lambda: P.mim_cap(2.0, 3.0)])
def test_primitives_on_grid_with_pins(make):
    cell = make()
    assert all_on_grid(cell)
    assert ports(cell)


def test_nfet_gate_length_and_width():
    cell = P.mos_core("t", 1.0, 0.15, 3, "nsdm")
    lay = pdk.LAYERS["diff"]
    (diff,) = [p for p in cell.polygons if (p.layer, p.datatype) == lay]
    assert Box.of(diff).h == 1.0
    assert set(ports(cell)) == {"D", "G", "S"}


def test_rules_have_manual_names():
    assert pdk.RULES["poly.1a"] == 0.15 and pdk.RULES["capm.2a"] == 0.84
    with pytest.raises(KeyError, match="no rule"):
        pdk.rule("poly.99")


def test_bad_sizes_are_refused():
    with pytest.raises(ValueError, match="below the minimum"):
        P.nfet_01v8_lvt(0.3, 0.15)
    with pytest.raises(ValueError, match="off the"):
        P.mim_cap(10.001, 10.0)
