"""Sign-off of the laid-out cross-coupled rectifier, short form: DRC both decks, LVS, R+C extraction,
and the extracted netlist held against the rows it owns at tt 27 C, ss -20 C and ff 85 C."""
import json
import shutil

import pytest

from afar import pdk, spec
from afar.benches import characterise
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.signoff import rectifier_signoff, spec_check

pytestmark = [pytest.mark.signoff, pytest.mark.sim,
              pytest.mark.skipif(not all(shutil.which(t) for t in ("ngspice", "magic", "netgen", "klayout")),
                                 reason="tools missing")]

ROWS = ("vout_m16dbm", "vout_m15dbm", "pce_m15dbm", "q_lmatch_m15dbm", "ripple", "area")


def test_extracted_block_signs_off_and_meets_its_rows(spec_report):
    # the schematic short form warm-starts the extracted points (its decks are cached for the sim tests)
    cell = CrossCoupledRectifier()
    characterise.save(characterise.sweep(cell, pdk.CI_CORNERS, characterise.SHORT_PINS), f"{cell.name}_schematic_short")
    assert rectifier_signoff.main(["--short"]) == 0          # DRC 0/0, LVS clean, device list equal
    points = characterise.valid(characterise.load("cc_rect_n2_extracted_short"))
    area = json.loads((characterise.RESULTS / "cc_rect_n2_area.json").read_text())["area_mm2"]
    corners = [c.name for c in pdk.CI_CORNERS]
    rows = [r for r in spec.load() if r.name in ROWS]
    results = spec_check.evaluate(rows, {"rectifier": points}, area, corners)
    spec_report("cc_rect_n2 extracted R+C, short form", spec_check.table(results, corners))
    assert {p["view"] for p in points} == {"extracted"}
    assert len(points) == len(corners) * len(characterise.SHORT_PINS), "an extracted point failed to settle"
    # every owned row at every CI corner, measured and met (the ff 85 C defect of the first layout is closed)
    not_passing = {r.row.name: (r.status, r.values, r.note) for r in results if r.status != "PASS"}
    assert not not_passing, f"extracted rows not passing: {not_passing}"
