"""The one list of figures not yet met (spec/shortfalls.toml): its rows are well formed and tied to the spec, the
release gate refuses while it holds a row, and the list is held against the rows the tests measure (a failing row
must be listed, a listed row that passes must leave). The planted-fault verdicts fail CI unless every fault ran and
was caught."""
import subprocess
import sys
import textwrap

import pytest

from afar import shortfalls, spec
from afar.reports import fault_table
from afar.signoff import spec_check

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


def test_release_refuses_while_the_list_holds_a_row(tmp_path):
    full = write(tmp_path, ROW.format(figure="ripple", corners='"tt_27C"', limit="<= 20", issue=15))
    assert shortfalls.main(["--release", "--file", str(full)]) == 1
    assert shortfalls.main(["--file", str(full)]) == 0                  # printing alone never fails
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing short\n")
    assert shortfalls.main(["--release", "--file", str(empty)]) == 0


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
