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


@pytest.fixture(scope="session")
def ngspice_ohms():
    """ngspice_ohms(netlist_text, net, node): the resistance from `node` to the node named like `net`, read by a
    plain ngspice .op on the net's resistor lines (1 A into the node, the pin at 0 V): the independent check of
    afar.signoff.plate_resistance, which solves the same network with scipy."""
    from afar.benches.runner import Deck, run_deck

    def ohms(text: str, net: str, node: str) -> float:
        name = lambda n: n.replace(".", "_").replace("#", "_")
        lines = [f"* resistance {node} -> {net}"]
        for line in text.splitlines():
            tok = line.split()
            if tok and tok[0][0] in "Rr" and len(tok) >= 4 and tok[1].split(".")[0] == net == tok[2].split(".")[0]:
                lines.append(f"{tok[0]}_{len(lines)} {name(tok[1])} {name(tok[2])} {tok[3]}")
        lines += [f"Vpin {name(net)} 0 0", f"Iin 0 {name(node)} 1", ".control", "op",
                  f"wrdata out.txt v({name(node)})", ".endc", ".end"]
        folder = run_deck(Deck(f"resistance {node}", "\n".join(lines) + "\n"))
        return float((folder / "out.txt").read_text().split()[-1])
    return ohms
