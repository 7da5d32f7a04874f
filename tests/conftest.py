import time
from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests"

# What CI shows at the end of the run: each spec table a test held figures against (pytest -q hides the output
# of a passing test), and the time per stage (test module, setup + call + teardown) so growth is visible.
_TABLES: list[tuple[str, str]] = []
_STAGE_S: dict[str, float] = {}
_T0 = time.time()


@pytest.fixture(scope="session")
def build_dir():
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


@pytest.fixture(scope="session")
def spec_report():
    """spec_report(title, table): print this table (ours beside the brief) in CI's summary."""
    def add(title: str, table: str) -> None:
        _TABLES.append((title, table))
    return add


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0].removeprefix("tests/")
    _STAGE_S[stage] = _STAGE_S.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    for title, table in _TABLES:
        tr.write_sep("-", title)
        tr.write_line(table)
    tr.write_sep("-", "time per stage (test module)")
    for stage, s in sorted(_STAGE_S.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{s:8.1f} s  {stage}")
    tr.write_line(f"{sum(_STAGE_S.values()):8.1f} s  all tests ({time.time() - _T0:.0f} s wall)")
