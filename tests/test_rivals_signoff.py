"""The two rivals laid out whole: DRC clean in Magic and KLayout, LVS unique match without property errors,
the extraction's device list equal to the schematic's, and R+C netlists with the substrate as VSS."""
import pytest

from afar.cells.dickson import DicksonRectifier
from afar.cells.static_vth import StaticVthRectifier
from afar.signoff.check import signed_block
from afar.signoff.plate_resistance import storage_problems, terminal_resistances

pytestmark = [pytest.mark.signoff]

CELLS = [DicksonRectifier(), StaticVthRectifier()]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_signoff(cell):
    res = signed_block(cell).signoff            # the block's one sign-off of this run
    assert res.magic.count == 0, str(res.magic)
    assert res.klayout.count == 0, str(res.klayout)
    assert res.lvs.match and not res.lvs.property_errors, f"{res.lvs}: {res.lvs.details} ({res.lvs.report})"
    assert res.devices_match, str(res)
    assert res.npc_missing == 0
    assert res.wells.clean, str(res.wells)          # deep n-wells on ISO, wells tied, substrate on VSS (issue 17)
    assert res.clean, str(res)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_rc_extraction(cell):
    text = signed_block(cell).rc.rc.read_text()
    header = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert header.split()[1] == cell.name and set(cell.PINS) <= set(header.split()[2:])
    assert "VSUBS" not in text
    rows = terminal_resistances(text, cell.name)          # the storage bank's plates within reach of its pins
    assert storage_problems(rows) == [], storage_problems(rows)
    assert sum(r.group == "VOUT-VSS" for r in rows) == 2 * cell.storage.count
    assert any(l.startswith("R") for l in text.splitlines()) and any(l.startswith("C") for l in text.splitlines())
    # internal nets keep their schematic names, so the bench's .ic pre-charge applies to the extracted view
    low = text.lower()
    for key in cell.precharge(1.0):
        if key != "vout":
            assert f" {key.split('.')[1]} " in low or f" {key.split('.')[1]}\n" in low, key
