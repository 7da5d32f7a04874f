"""Sign-off of the laid-out cross-coupled rectifier, short form: DRC both decks, LVS, R+C extraction, and the
extracted netlist held against the rows it owns at the spec's CI corners (the point rows) and at the ripple row's
worst case (spec [ci.worst]). Rows that do not pass must be on spec/shortfalls.toml."""
import json

import pytest

from afar import shortfalls, spec
from afar.benches import characterise
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.signoff import rectifier_signoff, spec_check

pytestmark = [pytest.mark.signoff, pytest.mark.sim]

ROWS = ("vout_m16dbm", "vout_m15dbm", "pce_m15dbm", "q_lmatch_m15dbm", "ripple", "area")


def test_extracted_block_signs_off_and_meets_its_rows(spec_report):
    # the schematic short form warm-starts the extracted points (its decks are cached for the sim tests)
    cell = CrossCoupledRectifier()
    characterise.save(characterise.sweep(cell, (), (), jobs=characterise.ci_jobs()), f"{cell.name}_schematic_short")
    assert rectifier_signoff.main(["--short"]) == 0          # DRC 0/0, LVS clean, device list equal, all settled
    points = characterise.valid(characterise.load("cc_rect_n2_extracted_short"))
    area = json.loads((characterise.RESULTS / "cc_rect_n2_area.json").read_text())["area_mm2"]
    corners = spec.corner_names("ci")
    worst = spec.ci_worst("ripple")
    rows = [r for r in spec.load() if r.name in ROWS]
    results = spec_check.evaluate(rows, {"rectifier": points}, area, corners, {"ripple": [worst.corner.name]})
    spec_report(f"cc_rect_n2 extracted R+C, short form (ripple at {worst.corner.name}, {worst.pin_dbm:g} dBm)",
                spec_check.table(results, corners))
    assert {p["view"] for p in points} == {"extracted"}
    assert len(points) == len(characterise.ci_jobs()), "an extracted point failed to settle"
    assert {r.row.name for r in results} == set(ROWS)
    # every owned row at every CI corner measured and met, or listed as not yet met
    problems = shortfalls.unlisted(results, "cc_rect_n2", "extracted")
    assert not problems, problems
