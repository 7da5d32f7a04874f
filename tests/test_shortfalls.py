"""The one list of figures not yet met (spec/shortfalls.toml): its rows are well formed and tied to the spec, the
release gate refuses while it holds a row or disagrees with the spec's inventory of the mission, and the list is held
against the rows the tests measure (a failing row must be listed, a listed row that passes must leave) and against
the inventory (an item no test holds must be listed, an item a test holds must not be, every holding test exists).
The planted-fault verdicts fail CI unless every fault ran and was caught."""
import itertools
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from afar import shortfalls, spec
from afar.reports import fault_table
from afar.signoff import spec_check

SERIAL = itertools.count()
HERE = "tests/test_shortfalls.py::test_release_refuses_while_the_list_holds_a_row"    # a test that exists
ROW = """
[[shortfall]]
block = "cc_rect_n2"
figure = "{figure}"
view = "extracted"
corners = [{corners}]
measured = "x"
limit = "{limit}"
why = "y"
issue = {issue}
"""


def write(tmp_path, text):
    p = tmp_path / "shortfalls.toml"
    p.write_text(textwrap.dedent(text))
    return p


def test_the_committed_list_is_well_formed_and_tied_to_the_spec():
    rows = shortfalls.load()
    assert rows, "the list is empty: if every figure is met, this test and the release gate say so"
    names = {r.name: r for r in spec.load()}
    corner_names = set(spec.corner_names("characterisation")) | {"all"}
    for s in rows:
        if s.figure in names:                                   # a spec row: its limit is the spec's limit
            assert s.limit == names[s.figure].limit_text, s
        assert s.issue > 0 and s.measured and s.why
        assert all(c in corner_names or "(" in c for c in s.corners), s.corners


@pytest.mark.parametrize("field,value,match", [("issue", "0", "issue"), ("limit", '"<= 21"', "not the spec row")])
def test_a_malformed_row_is_an_error_naming_the_field(tmp_path, field, value, match):
    row = ROW.format(figure="ripple", corners='"tt_27C"', limit="<= 20", issue=15)
    row = "\n".join(f"{field} = {value}" if ln.startswith(f"{field} =") else ln for ln in row.splitlines())
    with pytest.raises(shortfalls.ShortfallError, match=match):
        shortfalls.load(write(tmp_path, row))


def test_an_unknown_or_missing_field_is_an_error(tmp_path):
    row = ROW.format(figure="ripple", corners='"tt_27C"', limit="<= 20", issue=15)
    with pytest.raises(shortfalls.ShortfallError, match="unknown fields"):
        shortfalls.load(write(tmp_path, row + 'owner = "me"\n'))
    with pytest.raises(shortfalls.ShortfallError, match="missing"):
        shortfalls.load(write(tmp_path, row.replace('why = "y"\n', "")))


def test_release_refuses_while_the_list_holds_a_row(tmp_path, monkeypatch):
    full = write(tmp_path, ROW.format(figure="ripple", corners='"tt_27C"', limit="<= 20", issue=15))
    assert shortfalls.main(["--release", "--file", str(full)]) == 1
    assert shortfalls.main(["--file", str(full)]) == 0                  # printing alone never fails
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing short\n")
    # an empty list while the inventory holds items no test holds: refused (the list is empty only when all is built)
    assert any(not it.built for it in spec.mission())
    assert shortfalls.main(["--release", "--file", str(empty)]) == 1
    # every item held by a test (a copy of the spec; scoped to the faults that copy names): released
    built = tmp_path / "built_spec.toml"      # one write: afar.spec caches what it read by path
    built.write_text(spec.SPEC_FILE.read_text().replace("tests = []", f'tests = ["{HERE}"]'))
    named = {n.split("::")[-1] for it in spec.mission(built) if it.kind == "fault" for n in it.tests}
    monkeypatch.setattr(fault_table, "FAULTS", [f for f in fault_table.FAULTS if f[2] in named])
    assert shortfalls.main(["--release", "--file", str(empty), "--spec", str(built)]) == 0


def test_make_release_refuses_today():
    """The committed list holds rows, so the release command fails (and prints them)."""
    proc = subprocess.run([sys.executable, "-m", "afar.shortfalls", "--release"], capture_output=True, text=True)
    assert proc.returncode == 1 and "RELEASE REFUSED" in proc.stderr and "| block |" in proc.stdout


def results_for(value_mv: float, corner="ff_m20C"):
    r = spec.row("ripple")
    pts = [dict(corner=corner, pin_dbm_target=r.worst_pin_dbm, ripple=value_mv / 1e3)]
    return spec_check.evaluate([r], {"rectifier": pts}, None, [corner])


def test_a_failing_row_must_be_listed_and_a_listed_row_must_fail(tmp_path):
    limit = spec.row("ripple").max
    listed = shortfalls.load(write(tmp_path, ROW.format(figure="ripple", corners='"ff_m20C"', limit="<= 20", issue=15)))
    # failing and not listed: a problem; failing and listed: fine
    assert shortfalls.unlisted(results_for(limit + 0.01), "cc_rect_n2", "extracted", rows=[])
    assert not shortfalls.unlisted(results_for(limit + 0.01), "cc_rect_n2", "extracted", rows=listed)
    # passing and listed: a problem (the row must leave the list); passing and not listed: fine
    assert shortfalls.unlisted(results_for(limit), "cc_rect_n2", "extracted", rows=listed)
    assert not shortfalls.unlisted(results_for(limit), "cc_rect_n2", "extracted", rows=[])
    # the listing is per block, view and corner
    assert shortfalls.unlisted(results_for(limit + 0.01), "cc_rect_n2", "schematic", rows=listed)
    assert shortfalls.unlisted(results_for(limit + 0.01, "tt_27C"), "cc_rect_n2", "extracted", rows=listed)


def test_an_unmeasured_row_must_be_listed():
    r = spec.row("ripple")
    res = spec_check.evaluate([r], {"rectifier": []}, None, ["tt_27C"])
    assert res[0].status == "OPEN"
    assert shortfalls.unlisted(res, "cc_rect_n2", "extracted", rows=[])


# ---------------------------------------------------------------- the mission's inventory against the list
def test_the_inventory_and_the_list_agree():
    """The committed inventory ([[mission.item]]) and the committed list tell the same story: every item no test holds
    is listed with its issue, no item a test holds is listed, every holding test exists, every spec row has its item
    on its signing view and every planted fault of the fault table its item. This is the test that fails when a row
    is missing."""
    items = spec.mission()
    assert {it.kind for it in items} == set(spec.MISSION_KINDS)
    problems = shortfalls.mission_problems()
    assert not problems, "\n".join(problems)


# what issue 33 names as not built (block, figure, owning issue): in the inventory, built or not
NAMED = [
    ("ask_demodulator", "envelope detector and hysteresis comparator, schematic", 18),
    ("ask_demodulator", "layout signed off and extracted", 20),
    ("backscatter_modulator", "modulator switch laid out and signed off", 22),
    ("backscatter_modulator", "depth versus PCE trade", 22),
    ("cc_rect_n3", "three-stage option", 24),
    ("dickson_d3", "rows over mismatch", 21),
    ("svc_rect_n2", "rows over mismatch", 21),
    ("cc_rect_n2", "all rows over mismatch", 21),
    ("shunt_limiter_pair", "trim calibration over Monte Carlo on the signing view", 19),
    ("every block", "fet and R/C corner pairs in the spec", 19),
    ("cc_rect_n2", "rows at the R/C corner pairs", 19),
    ("shunt_limiter_pair", "rows at the R/C corner pairs", 19),
    ("dickson_d3", "rows at the R/C corner pairs", 19),
    ("svc_rect_n2", "rows at the R/C corner pairs", 19),
    ("cc_rect_n2", "key device mis-sized", 33),
    ("cc_rect_n2", "key net shorted", 33),
    ("cc_rect_n2", "key net opened", 33),
    ("shunt_limiter_pair", "key device mis-sized", 33),
    ("shunt_limiter_pair", "key net shorted", 33),
    ("shunt_limiter_pair", "key net opened", 33),
    ("shunt_limiter_pair", "resistor head without its contact", 34),
    ("every laid-out block", "licons on no diffusion, tap or poly", 34),
    ("every laid-out block", "tap without its implant", 34),
    ("shunt_limiter_pair", "resistor end's metal cut", 34),
]


def test_the_inventory_names_what_issue_33_lists():
    """Removing an item from the inventory cannot shorten the list: each item issue 33 names is there, with its
    owning issue."""
    have = {(it.block, it.figure): it.issue for it in spec.mission()}
    missing = [(b, f) for b, f, _i in NAMED if (b, f) not in have]
    assert not missing, missing
    assert {(b, f): have[(b, f)] for b, f, _i in NAMED} == {(b, f): i for b, f, i in NAMED}


def fresh(tmp_path, stem: str) -> Path:
    """A new file name under tmp_path (afar.spec caches what it read by path: an edited spec gets a new name)."""
    return tmp_path / f"{stem}_{next(SERIAL)}.toml"


def copies(tmp_path):
    """Copies of the committed spec and list to plant a fault in (the real files are never edited)."""
    sp, sf = fresh(tmp_path, "specification"), fresh(tmp_path, "shortfalls")
    sp.write_text(spec.SPEC_FILE.read_text())
    sf.write_text(shortfalls.SHORTFALLS_FILE.read_text())
    return sp, sf


def problems_of(sp, sf, **kw):
    return shortfalls.mission_problems(spec.mission(sp), shortfalls.load(sf), spec_rows=spec.load(sp), **kw)


def new_problems(tmp_path, edit_spec=None, edit_list=None, **kw) -> list[str]:
    """The problems one edit of the copies adds to those of the committed files (which agree: see above)."""
    sp, sf = copies(tmp_path)
    before = problems_of(sp, sf, **kw)
    if edit_spec:
        text = sp.read_text()
        sp = fresh(tmp_path, "specification")
        sp.write_text(edit_spec(text))
        assert sp.read_text() != text, "the planted edit changed nothing"
    if edit_list:
        text = sf.read_text()
        sf.write_text(edit_list(text))
        assert sf.read_text() != text, "the planted edit changed nothing"
    return [p for p in problems_of(sp, sf, **kw) if p not in before]


def edit_entry(text: str, header: str, figure: str, edit) -> str:
    """`text` with the one entry under `header` ('[[shortfall]]' or '[[mission.item]]') whose figure is `figure`
    replaced by edit(entry); edit returns '' to drop it."""
    head, *entries = text.split(header)
    hits = [k for k, e in enumerate(entries) if f'figure = "{figure}"\n' in e]
    assert len(hits) == 1, (figure, hits)
    k = hits[0]
    new = edit(entries[k])
    body = entries[:k] + ([new] if new else []) + entries[k + 1:]
    return head + "".join(header + e for e in body)


DEMOD = "envelope detector and hysteresis comparator, schematic"


def test_an_unbuilt_item_must_be_listed(tmp_path):
    new = new_problems(tmp_path, edit_list=lambda t: edit_entry(t, "[[shortfall]]", DEMOD, lambda e: ""))
    assert len(new) == 1 and "not built (no holding test) and not on spec/shortfalls.toml" in new[0], new
    assert f"'{DEMOD}' of ask_demodulator (schematic)" in new[0] and "issue 18" in new[0]


@pytest.mark.parametrize("old,new,match", [
    ('view = "schematic"', 'view = "extracted"', "not on spec/shortfalls.toml"),   # listed, but on another view
    ("issue = 18", "issue = 20", "listed under issue 20, the inventory names issue 18"),
    ('measured = "not built: ', 'measured = "', "must begin with 'not built' or 'not measured'"),
])
def test_an_unbuilt_items_row_names_its_view_issue_and_state(tmp_path, old, new, match):
    new_ = new_problems(tmp_path, edit_list=lambda t: edit_entry(t, "[[shortfall]]", DEMOD,
                                                                  lambda e: e.replace(old, new, 1)))
    assert len(new_) == 1 and match in new_[0], new_


def test_a_built_item_must_leave_the_list(tmp_path):
    held = lambda t: edit_entry(t, "[[mission.item]]", DEMOD, lambda e: e.replace("tests = []", f'tests = ["{HERE}"]'))
    new = new_problems(tmp_path, edit_spec=held)
    assert len(new) == 1 and "but still on spec/shortfalls.toml (issue 18): remove the row" in new[0], new
    # built and its row removed: agrees again
    assert new_problems(tmp_path, edit_spec=held,
                        edit_list=lambda t: edit_entry(t, "[[shortfall]]", DEMOD, lambda e: "")) == []


def test_a_built_row_item_keeps_its_failing_corners_listed(tmp_path):
    """A 'row' item held by tests may stay listed under the row's name (its failing corners, held by `unlisted`);
    any other held item may not."""
    it = {i.key: i for i in spec.mission()}[("cc_rect_n2", "ripple", "extracted")]
    assert it.kind == "row" and it.built
    listed = ROW.format(figure="ripple", corners='"ff_m20C"', limit="<= 20", issue=15)
    assert new_problems(tmp_path, edit_list=lambda t: t + listed) == []
    other = listed.replace('figure = "ripple"', 'figure = "R+C extraction and its reduction"').replace(
        'limit = "<= 20"', 'limit = "x"')
    new = new_problems(tmp_path, edit_list=lambda t: t + other)
    assert len(new) == 1 and "but still on spec/shortfalls.toml (issue 15): remove the row" in new[0], new


@pytest.mark.parametrize("node,match", [
    ("tests/test_shortfalls.py::test_no_such_test", "defines no function 'test_no_such_test'"),
    ("tests/test_no_such_file.py::test_a", "no file tests/test_no_such_file.py"),
])
def test_a_holding_test_that_does_not_exist_is_a_problem(tmp_path, node, match):
    new = new_problems(tmp_path, edit_spec=lambda t: edit_entry(
        t, "[[mission.item]]", DEMOD, lambda e: e.replace("tests = []", f'tests = ["{node}"]')),
        edit_list=lambda t: edit_entry(t, "[[shortfall]]", DEMOD, lambda e: ""))
    assert len(new) == 1 and match in new[0] and node in new[0], new


def test_a_test_is_found_only_where_pytest_would_collect_it(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_m.py").write_text(
        "import pytest\n\ndef test_a():\n    def test_inner():\n        pass\n    assert True\n\n"
        "async def test_b():\n    assert True\n\ntest_c = test_a\n\n"
        "class TestK:\n    def test_d(self):\n        assert True\n")
    (tmp_path / "tests" / "test_broken.py").write_text("def test_a(:\n")
    found = {n: shortfalls.missing_test(n, tmp_path) for n in (
        "tests/test_m.py::test_a", "tests/test_m.py::test_b", "tests/test_m.py::TestK::test_d")}
    assert found == dict.fromkeys(found)                                   # each one is there (None: no problem)
    for node, match in [("tests/test_m.py::test_inner", "no function 'test_inner'"),   # nested: not collected
                        ("tests/test_m.py::test_c", "no function 'test_c'"),           # a name, not a definition
                        ("tests/test_m.py::test_d", "no function 'test_d'"),           # a method, not at module level
                        ("tests/test_m.py::TestJ::test_d", "no class 'TestJ'"),
                        ("tests/test_broken.py::test_a", "does not parse"),
                        ("tests/test_gone.py::test_a", "no file")]:
        problem = shortfalls.missing_test(node, tmp_path)
        assert problem is not None and match in problem, (node, problem)


def test_a_spec_row_without_its_item_is_a_problem(tmp_path):
    new = new_problems(tmp_path, edit_spec=lambda t: edit_entry(t, "[[mission.item]]", "clamp_damping", lambda e: ""))
    assert new == ["spec row clamp_damping: no 'row' item on its signing view (extracted) in the inventory"], new


def test_a_planted_fault_without_its_item_is_a_problem(tmp_path):
    held = [n.split("::")[-1] for it in spec.mission() if it.kind == "fault" for n in it.tests]
    sp, sf = copies(tmp_path)
    before = problems_of(sp, sf, fault_tests=held)
    assert not [p for p in before if "planted fault test" in p]         # every fault the inventory names is held
    new = [p for p in problems_of(sp, sf, fault_tests=held + ["test_a_new_planted_fault"]) if p not in before]
    assert new == ["planted fault test test_a_new_planted_fault (fault table): no 'fault' item of the inventory "
                   "names it"], new


ITEM = """
[[mission.item]]
kind = "fault"
block = "planted_block"
figure = "planted fault"
view = "layout"
what = "a well-formed item"
tests = ["tests/test_shortfalls.py::test_a_malformed_inventory_entry_is_an_error_naming_the_field"]
issue = 33
"""


def with_item(tmp_path, item: str):
    sp = fresh(tmp_path, "specification")
    sp.write_text(spec.SPEC_FILE.read_text() + item)
    return sp


@pytest.mark.parametrize("old,new,match", [
    ('kind = "fault"', 'kind = "widget"', "field 'kind' = 'widget'"),
    ('view = "layout"', 'view = "nowhere"', "field 'view' = 'nowhere'"),
    ('block = "planted_block"', 'block = " "', "field 'block'"),
    ('figure = "planted fault"', 'figure = ""', "field 'figure'"),
    ('what = "a well-formed item"', "what = 3", "field 'what'"),
    ('tests = ["tests/test_shortfalls.py::test_a_malformed_inventory_entry_is_an_error_naming_the_field"]',
     'tests = "tests/test_shortfalls.py::test_a_malformed_inventory_entry_is_an_error_naming_the_field"',
     "must be a list of pytest nodes"),
    ('tests = ["tests/test_shortfalls.py::', 'tests = ["test_shortfalls.py::', "field 'tests'"),
    ('::test_a_malformed_inventory_entry_is_an_error_naming_the_field"]', '"]', "field 'tests'"),
    ('::test_a_malformed_inventory_entry_is_an_error_naming_the_field"]',
     '::test_a_malformed_inventory_entry_is_an_error_naming_the_field", "tests/test_shortfalls.py::'
     'test_a_malformed_inventory_entry_is_an_error_naming_the_field"]', "names a node twice"),
    ("issue = 33", "issue = 0", "field 'issue' = 0"),
    ("issue = 33", 'issue = "33"', "field 'issue' = '33'"),
    ("issue = 33", "issue = true", "field 'issue' = True"),
    ("issue = 33", "issue = 33\nowner = \"me\"", "unknown fields ['owner']"),
    ('what = "a well-formed item"\n', "", "missing ['what']"),
    ('kind = "fault"', 'kind = "row"', "a 'row' item names a spec row"),
    ('figure = "planted fault"', 'figure = "ripple"', "is a spec row's name"),
    ('kind = "fault"\nblock = "planted_block"\nfigure = "planted fault"',
     'kind = "row"\nblock = "planted_block"\nfigure = "ripple"', "the row's signing view 'extracted'"),
    ('block = "planted_block"\nfigure = "planted fault"', 'block = "cc_rect_n2"\nfigure = "key net shorted"',
     "are those of item"),
])
def test_a_malformed_inventory_entry_is_an_error_naming_the_field(tmp_path, old, new, match):
    assert spec.mission(with_item(tmp_path, ITEM))[-1].figure == "planted fault"      # the well-formed one loads
    assert old in ITEM
    with pytest.raises(spec.InventoryError, match=re.escape(match)):
        spec.mission(with_item(tmp_path, ITEM.replace(old, new, 1)))


@pytest.mark.parametrize("section", ["", "\n[mission]\n", "\n[mission]\nitem = []\n", "\n[mission]\nitem = [1]\n",
                                     '\n[mission]\nnote = "x"\n' + ITEM])
def test_a_missing_or_empty_inventory_is_an_error_not_a_pass(tmp_path, section):
    text = spec.SPEC_FILE.read_text()
    start = text.index("# ---------------------------------------------------------------- the mission's inventory")
    sp = fresh(tmp_path, "specification")
    sp.write_text(text[:start] + section)
    with pytest.raises(spec.InventoryError, match=r"\[mission|mission\.item"):
        spec.mission(sp)
    with pytest.raises(spec.InventoryError):                    # nor does the printout or the release gate pass
        shortfalls.main(["--release", "--spec", str(sp)])


# ---------------------------------------------------------------- planted-fault verdicts
def junit(tmp_path, cases: dict[str, str]):
    body = []
    for name, kind in cases.items():
        inner = {"pass": "", "fail": "<failure message='x'/>", "skip": "<skipped message='x'/>",
                 "error": "<error message='x'/>"}[kind]
        body.append(f"<testcase classname='t' name='{name}'>{inner}</testcase>")
    p = tmp_path / "junit.xml"
    p.write_text(f"<testsuites><testsuite name='s'>{''.join(body)}</testsuite></testsuites>")
    return p


def test_fault_table_fails_unless_every_fault_ran_and_was_caught(tmp_path):
    names = [t for _f, _c, t in fault_table.FAULTS]
    assert fault_table.main(["--junit", str(junit(tmp_path, {n: "pass" for n in names}))]) == 0
    for kind in ("fail", "skip", "error"):
        cases = {n: "pass" for n in names}
        cases[names[0]] = kind
        assert fault_table.main(["--junit", str(junit(tmp_path, cases))]) == 1, kind
    assert fault_table.main(["--junit", str(junit(tmp_path, {n: "pass" for n in names[1:]}))]) == 1   # not run
    assert fault_table.main(["--junit", str(tmp_path / "missing.xml")]) == 1
