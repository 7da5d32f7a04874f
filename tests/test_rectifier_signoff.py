"""Sign-off of the laid-out cross-coupled rectifier, short form: DRC both decks, LVS, R+C extraction, and the
extracted netlist held against the rows it owns at the spec's CI corners (the point rows) and at the ripple row's
worst case (spec [ci.worst]); the extracted view's reduction measured against the full R+C netlist there, and a
planted netlist that lost its ground straps caught by that measurement. Rows that do not pass must be on
spec/shortfalls.toml."""
import json
import re

import pytest

from afar import shortfalls, spec
from afar.benches import characterise, ci_points
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.signoff import reduction, rectifier_signoff, spec_check
from afar.signoff.check import signed_block

pytestmark = [pytest.mark.signoff, pytest.mark.sim]

ROWS = ("vout_m16dbm", "vout_m15dbm", "pce_m15dbm", "q_lmatch_m15dbm", "ripple", "area")


def test_extracted_block_signs_off_and_meets_its_rows(spec_report):
    # every extracted point starts from its committed settled state (afar.benches.ci_points)
    cell = CrossCoupledRectifier()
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
    # the reduction, measured at the ripple row's worst case: reduced and full R+C agree within the spec's limit
    replays = json.loads((characterise.RESULTS / "cc_rect_n2_reduction_short.json").read_text())
    assert [(r["corner"], r["pin_dbm_target"]) for r in replays] == [(worst.corner.name, worst.pin_dbm)]
    assert reduction.problems(replays) == []
    spec_report("cc_rect_n2: the extracted view's reduction against the full R+C netlist (CI form)",
                reduction.table(replays, spec.extraction(cell).max_reduction_error))


def test_reduction_check_catches_a_netlist_that_lost_its_ground_straps():
    """Planted: the reduced view with every VSS resistance x 1000 (the wide VSS sheet and straps as thin wire),
    replayed at the CI ripple point against the full netlist, must be beyond the limit, while the signed view
    (same point, same deck as the sign-off's, reused) is within it."""
    cell = CrossCoupledRectifier()
    signed = signed_block(cell)                # the block's one sign-off of this run, whichever test asked first
    netlist, full = signed.netlist, signed.full
    planted = re.sub(r"^(R\S+ VSS\S* VSS\S* )(\S+)$", lambda m: m.group(1) + f"{float(m.group(2)) * 1e3:.6g}",
                     netlist, flags=re.MULTILINE)
    assert planted != netlist
    worst = spec.ci_worst("ripple")
    # the signed view's settled point (the same decks as the sign-off test's: run once, reused from the cache)
    point = ci_points.simulate(ci_points.bench("cc_rect_n2_extracted"), worst.corner, worst.pin_dbm, netlist,
                               cell).as_dict()
    recs = reduction.check(cell, [point], {"extracted": planted, "extracted_full": full})
    assert reduction.problems(recs), recs
    assert reduction.problems(reduction.check(cell, [point], {"extracted": netlist, "extracted_full": full})) == []
