"""The one list of figures not yet met (spec/shortfalls.toml): loaded, checked, printed, and held against the tests.

python -m afar.shortfalls             prints the list as a table (CI does, after the tests), and where the list and
                                      the spec's inventory of the mission disagree
python -m afar.shortfalls --release   the same, and exits 1 while the list holds a row or disagrees with the
                                      inventory (make release)

A test that holds spec rows calls `unlisted(results, block, view)`: a row that does not pass must be listed here,
and a listed row that now passes must leave the list; either way the test fails and names it.

`mission_problems()` holds the list against the spec's inventory of the mission ([[mission.item]], afar.spec.mission):
an item no test holds (not built, or not measured) must be a row here with its block, figure and view and its
owning issue, saying "not built" or "not measured"; an item that names its holding tests must not be (a 'row' item
excepted: its failing corners stay listed by the row's name, held by `unlisted`); every holding test must exist
(its file parsed for the function); every spec row has a 'row' item on its signing view, and every planted fault of
the fault table a 'fault' item. So the list is empty only when every item is built and every figure met.
"""
from __future__ import annotations

import argparse
import ast
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from afar import spec

ROOT = Path(__file__).resolve().parents[2]
SHORTFALLS_FILE = ROOT / "spec" / "shortfalls.toml"
FIELDS = ("block", "figure", "view", "corners", "measured", "limit", "why", "issue")


class ShortfallError(ValueError):
    pass


@dataclass(frozen=True)
class Shortfall:
    block: str
    figure: str
    view: str
    corners: tuple[str, ...]
    measured: str
    limit: str
    why: str
    issue: int

    def __post_init__(self):
        for name in FIELDS:
            value = getattr(self, name)
            if value in ("", (), None):
                raise ShortfallError(f"shortfall {self.block}/{self.figure}: field '{name}' is empty")
        if not isinstance(self.issue, int) or self.issue <= 0:
            raise ShortfallError(f"shortfall {self.block}/{self.figure}: issue={self.issue!r} must be an issue number")
        rows = {r.name: r for r in spec.load()}
        if self.figure in rows and self.limit != rows[self.figure].limit_text:
            raise ShortfallError(f"shortfall {self.block}/{self.figure}: limit '{self.limit}' is not the spec row's "
                                 f"'{rows[self.figure].limit_text}'")

    def covers(self, block: str, figure: str, view: str, corner: str) -> bool:
        return ((self.block, self.figure, self.view) == (block, figure, view)
                and ("all" in self.corners or corner in self.corners))


def load(path: Path = SHORTFALLS_FILE) -> list[Shortfall]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ShortfallError(f"{path}: {exc}") from None
    out = []
    for k, row in enumerate(data.get("shortfall", [])):
        extra = set(row) - set(FIELDS)
        missing = set(FIELDS) - set(row)
        if extra or missing:
            raise ShortfallError(f"{path}: shortfall {k + 1}: unknown fields {sorted(extra)}, missing {sorted(missing)}")
        out.append(Shortfall(**{**row, "corners": tuple(row["corners"])}))
    return out


def listed(block: str, figure: str, view: str, corner: str, rows: list[Shortfall] | None = None) -> Shortfall | None:
    for s in (load() if rows is None else rows):
        if s.covers(block, figure, view, corner):
            return s
    return None


def unlisted(results, block: str, view: str, rows: list[Shortfall] | None = None) -> list[str]:
    """Problems between held spec rows (spec_check.RowResult) and the list: a corner that does not pass and is not
    listed, or that passes and is still listed. Empty when the list tells the truth about these results."""
    rows = load() if rows is None else rows
    problems = []
    for r in results:
        for c in list(r.values) + list(r.missing):
            v = r.values.get(c)
            ok = v is not None and r.row.passes(v)
            entry = listed(block, r.row.name, view, c, rows)
            state = "not measured" if v is None else f"{v:.4g} against {r.row.limit_text}"
            if not ok and entry is None:
                problems.append(f"{block} {r.row.name} ({view}, {c}): {state} and not on spec/shortfalls.toml")
            elif ok and entry is not None and "all" not in entry.corners:
                problems.append(f"{block} {r.row.name} ({view}, {c}): passes ({state}) but is still listed on "
                                f"spec/shortfalls.toml (issue {entry.issue}): remove the row")
    return problems


NOT_BUILT = ("not built", "not measured")     # how the `measured` of an unbuilt item's row begins


def missing_test(node: str, root: Path = ROOT) -> str | None:
    """Why the pytest node 'tests/test_x.py::test_name' (or '::TestClass::test_name') is not a test under `root`:
    its file is missing or does not parse, or defines no such function (at module level, or in that class); None
    when it is there."""
    path_text, *names = node.split("::")
    path = Path(root) / path_text
    if not names:
        return f"holding test {node}: names no test function"
    if not path.is_file():
        return f"holding test {node}: no file {path_text}"
    try:
        body = ast.parse(path.read_text(), filename=str(path)).body
    except SyntaxError as exc:
        return f"holding test {node}: {path_text} does not parse ({exc.msg}, line {exc.lineno})"
    for depth, name in enumerate(names, 1):
        last = depth == len(names)
        kinds = (ast.FunctionDef, ast.AsyncFunctionDef) if last else (ast.ClassDef,)
        found = [n for n in body if isinstance(n, kinds) and n.name == name]
        if not found:
            return f"holding test {node}: {path_text} defines no {'function' if last else 'class'} '{name}'"
        body = found[-1].body
    return None


def mission_problems(items=None, rows: list[Shortfall] | None = None, root: Path = ROOT, spec_rows=None,
                     fault_tests=None) -> list[str]:
    """Where the list and the spec's inventory of the mission disagree (empty when they agree):
    - an item with no holding test (not built or not measured) that is not listed with its block, figure and view,
      is listed under another issue than the inventory's, or whose row does not say "not built" / "not measured";
    - an item that names holding tests and is still listed (a 'row' item excepted: its failing corners stay listed
      by the spec row's name);
    - a holding test that does not exist (a missing file or function is a problem, never a pass);
    - a spec row with no 'row' item on its signing view, a planted fault of the fault table with no 'fault' item.
    Defaults: the spec's inventory and rows, this list, the fault table's tests, tests looked up under the repo."""
    items = spec.mission() if items is None else items
    rows = load() if rows is None else rows
    spec_rows = spec.load() if spec_rows is None else spec_rows
    if fault_tests is None:
        from afar.reports import fault_table
        fault_tests = [t for _f, _c, t in fault_table.FAULTS]
    problems, looked_up = [], {}
    for it in items:
        name = f"{it.kind} '{it.figure}' of {it.block} ({it.view})"
        entries = [s for s in rows if (s.block, s.figure, s.view) == it.key]
        if not it.built:
            if not entries:
                problems.append(f"{name}: not built (no holding test) and not on spec/shortfalls.toml: list it "
                                f"(block, figure, view as in the inventory; issue {it.issue})")
            for s in entries:
                if s.issue != it.issue:
                    problems.append(f"{name}: listed under issue {s.issue}, the inventory names issue {it.issue}")
                if not s.measured.startswith(NOT_BUILT):
                    problems.append(f"{name}: its row's measured must begin with 'not built' or 'not measured' "
                                    f"and the reason, not {s.measured[:40]!r}")
            continue
        if it.kind != "row":
            for s in entries:
                problems.append(f"{name}: held by {', '.join(it.tests)} but still on spec/shortfalls.toml "
                                f"(issue {s.issue}): remove the row")
        for node in it.tests:
            if node not in looked_up:
                looked_up[node] = missing_test(node, root)
            if looked_up[node]:
                problems.append(f"{name}: {looked_up[node]}")
    signed = {(it.figure, it.view) for it in items if it.kind == "row"}
    problems += [f"spec row {r.name}: no 'row' item on its signing view ({r.signed_on}) in the inventory"
                 for r in spec_rows if (r.name, r.signed_on) not in signed]
    caught_by = {node.split("::")[-1] for it in items if it.kind == "fault" for node in it.tests}
    problems += [f"planted fault test {t} (fault table): no 'fault' item of the inventory names it"
                 for t in fault_tests if t not in caught_by]
    return problems


def table(rows: list[Shortfall]) -> str:
    lines = ["| block | figure | view | corners | measured | limit | issue | why |", "|---|---|---|---|---|---|---|---|"]
    for s in rows:
        lines.append(f"| {s.block} | {s.figure} | {s.view} | {', '.join(s.corners)} | {s.measured} | {s.limit} | "
                     f"#{s.issue} | {s.why} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="print spec/shortfalls.toml and where it disagrees with the spec's "
                                 "inventory of the mission; --release: fail while it holds a row or disagrees")
    ap.add_argument("--release", action="store_true")
    ap.add_argument("--file", type=Path, default=SHORTFALLS_FILE)
    ap.add_argument("--spec", type=Path, default=spec.SPEC_FILE, help="the spec whose [[mission.item]] inventory "
                    "the list is held against")
    args = ap.parse_args(argv)
    rows = load(args.file)
    items = spec.mission(args.spec)
    problems = mission_problems(items, rows, spec_rows=spec.load(args.spec))
    print(f"== figures not yet met ({args.file.name}): {len(rows)} ==")
    print(table(rows) if rows else "(none)")
    built = sum(it.built for it in items)
    print(f"== the mission's inventory ({args.spec.name}): {len(items)} items, {built} held by tests, "
          f"{len(items) - built} not built or not measured ==")
    if problems:
        print(f"INVENTORY AND LIST DISAGREE ({len(problems)}):", *[f"- {p}" for p in problems], sep="\n")
    if args.release and (rows or problems):
        print(f"RELEASE REFUSED: {len(rows)} figure(s) not yet met (spec/shortfalls.toml), {len(problems)} "
              "disagreement(s) with the spec's inventory", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
