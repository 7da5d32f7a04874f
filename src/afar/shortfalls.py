"""The one list of figures not yet met (spec/shortfalls.toml): loaded, checked, printed, and held against the tests.

python -m afar.shortfalls             prints the list as a table (CI does, after the tests)
python -m afar.shortfalls --release   the same, and exits 1 while the list holds a row (make release)

A test that holds spec rows calls `unlisted(results, block, view)`: a row that does not pass must be listed here,
and a listed row that now passes must leave the list; either way the test fails and names it.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from afar import spec

SHORTFALLS_FILE = Path(__file__).resolve().parents[2] / "spec" / "shortfalls.toml"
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


def table(rows: list[Shortfall]) -> str:
    lines = ["| block | figure | view | corners | measured | limit | issue | why |", "|---|---|---|---|---|---|---|---|"]
    for s in rows:
        lines.append(f"| {s.block} | {s.figure} | {s.view} | {', '.join(s.corners)} | {s.measured} | {s.limit} | "
                     f"#{s.issue} | {s.why} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="print spec/shortfalls.toml; --release: fail while it holds a row")
    ap.add_argument("--release", action="store_true")
    ap.add_argument("--file", type=Path, default=SHORTFALLS_FILE)
    args = ap.parse_args(argv)
    rows = load(args.file)
    print(f"== figures not yet met ({args.file.name}): {len(rows)} ==")
    print(table(rows) if rows else "(none)")
    if args.release and rows:
        print(f"RELEASE REFUSED: {len(rows)} figure(s) not yet met (spec/shortfalls.toml)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
