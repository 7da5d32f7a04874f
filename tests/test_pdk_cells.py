"""Kit module and cell validation: bad input names the field and the limit."""
import os
import subprocess
import sys

import pytest

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier, CrossCoupledStage
from afar.cells.devices import MimCap, Mos


def test_corner_parse_and_unknown_corner():
    assert pdk.Corner.parse("ss_m20C") == pdk.Corner("ss", -20.0)
    assert pdk.Corner.parse("ff_85C").name == "ff_85C"
    with pytest.raises(ValueError, match="corner.process: unknown corner 'xx'"):
        pdk.Corner("xx", 27)
    with pytest.raises(ValueError, match="corner"):
        pdk.Corner.parse("tt27")


@pytest.mark.parametrize("kwargs, message", [
    (dict(w=2.101, l=0.15), r"w=2.101 um is off the 0.005 um grid"),
    (dict(w=2.1, l=0.10), r"l=0.1 um is below the minimum 0.15 um"),
    (dict(w=0.3, l=0.15), r"w=0.3 um is below the minimum 0.42 um"),
    (dict(w=2.1, l=0.15, fingers=0), r"fingers=0 must be an integer >= 1"),
])
def test_mos_rejects_bad_sizes(kwargs, message):
    with pytest.raises(ValueError, match=message):
        Mos(pdk.NFET_LVT, **kwargs)


def test_pfet_lvt_minimum_length_is_035():
    with pytest.raises(ValueError, match="pfet_01v8_lvt.l=0.15 um is below the minimum 0.35 um"):
        Mos(pdk.PFET_LVT, w=3.5, l=0.15)


def test_mim_limits_and_value():
    with pytest.raises(ValueError, match="cap_mim_m3_1.w=1.0 um is below the minimum 2.0 um"):
        MimCap(w=1.0, l=10.0)
    assert MimCap(w=10, l=10).farads == pytest.approx(2e-15 * 10.15 ** 2)


def test_rectifier_validation():
    with pytest.raises(ValueError, match="rectifier.stages=0 must be an integer >= 1"):
        CrossCoupledRectifier(stages=0)
    with pytest.raises(ValueError, match="stage.nmos must be"):
        CrossCoupledStage(nmos=Mos(pdk.PFET_LVT, w=2.1, l=0.35))


def test_spice_multiplicity_goes_through_m():
    text = CrossCoupledRectifier().spice()
    mos = [ln for ln in text.splitlines() if "_01v8_lvt" in ln]
    assert len(mos) == 8
    for line in mos:
        assert " m=" in line and " mult=" in line     # never mult= alone (netgen deletes mult)
        fingers = line.split(" m=")[1].split()[0]
        assert f"mult={fingers}" in line


def test_spice_topology_cross_coupled():
    lines = {ln.split()[0]: ln.split() for ln in CrossCoupledRectifier(stages=3).spice().splitlines()
             if ln.startswith("X")}
    assert lines["XMN1_1"][1:5] == ["X1", "Y1", "VSS", "VSS"]      # drain X, gate Y, body = source
    assert lines["XMP2_2"][1:5] == ["Y2", "X2", "VOUT", "VOUT"] or lines["XMP2_2"][1:5] == ["Y2", "X2", "V2", "V2"]
    assert lines["XMN1_3"][3] == "V2" and lines["XMP1_3"][3] == "VOUT"
    assert "XCH2" in lines and "XCST" in lines


def test_missing_pdk_root_is_named():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = subprocess.run([sys.executable, "-c", "from afar import pdk; pdk.model_lib()"], env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "PDK_ROOT is not set" in proc.stderr


def test_check_tools_names_missing_tool():
    with pytest.raises(pdk.KitError, match="tool 'no_such_tool_xyz' not on PATH"):
        pdk.check_tools(("no_such_tool_xyz",))
