"""CI on a clean clone, timed per test and per stage (not a test; issue 32).

    python benchmarks/ci_time.py --cpus 0,1 [--load] [--workdir DIR] [--note TEXT]   # clone HEAD, run .ci/run there
    python benchmarks/ci_time.py --report-only                                      # rewrite the report

Clones the committed HEAD into a fresh folder with a copy of ../shared beside it (as CI has it), runs `.ci/run` there
under `taskset -c CPUS` with an empty HOME, then reads the clone's build/junit.xml: every test's duration, the ten
slowest, the time per stage (test module) and the total against the budget (CI within 30 minutes on 2 cores). With
--load, every other core of this process runs ngspice for the whole run (the rectifier's schematic bench, again and
again: the machine's other cores busy with simulations, as when CI shares the machine). Each run is kept in benchmarks/ci_runs.json under its load (unloaded,
loaded); reports/ci_benchmark.md is generated from it.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / "benchmarks" / "ci_runs.json"
REPORT = ROOT / "reports" / "ci_benchmark.md"
BUDGET_S, BUDGET_CORES = 1800, 2          # issue 32: .ci/run within 30 minutes on 2 cores


def cpu_model() -> str:
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return "unknown"


def junit_tests(path: Path) -> list[dict]:
    """Every test case of a pytest junit file: id, seconds, outcome. A missing or unparsable file is an error."""
    if not path.is_file():
        raise SystemExit(f"no junit file {path}: the CI run wrote no test results")
    out = []
    for case in ET.parse(path).getroot().iter("testcase"):
        outcome = "passed"
        for kind in ("failure", "error", "skipped"):
            if case.find(kind) is not None:
                outcome = kind
        module = case.get("classname", "").replace(".", "/")
        out.append({"test": f"{module}.py::{case.get('name')}", "seconds": float(case.get("time", 0.0)),
                    "outcome": outcome})
    if not out:
        raise SystemExit(f"junit file {path} holds no test case")
    return out


def load_deck(folder: Path) -> Path:
    """The load the other cores run with --load: the rectifier's own schematic bench (tt, -15 dBm drive, 2000 carrier
    cycles), one ngspice thread each, run again and again: a simulation's memory traffic, not only a busy core."""
    sys.path.insert(0, str(ROOT / "src"))
    from afar import pdk
    from afar.benches import rectifier_tran as rt
    from afar.benches.runner import spiceinit
    from afar.cells.cross_coupled import CrossCoupledRectifier
    cell = CrossCoupledRectifier()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(rt.render(cell.spice(), cell.name, pdk.TT, 0.45, cell.precharge(1.6),
                                              rt.BenchSettings(cycles=2000), rt.OPTION_SETS[0], "CI benchmark load"))
    return folder


def holdings(log: str) -> list[dict]:
    """What a CI log shows it held: each spec table the tests printed (its title, the columns after the first and
    the first cell of each row: rows x corners) and each planted fault with its verdict."""
    out, title, table = [], None, []
    lines = log.splitlines()
    for line in lines + [""]:
        if line.startswith("|"):
            table.append([c.strip() for c in line.strip().strip("|").split("|")])
            continue
        if table and title is not None:
            header, rows = table[0], [r for r in table[1:] if not set("".join(r)) <= set("-: ")]
            out.append({"table": title, "columns": header[1:], "rows": [r[0] for r in rows]})
        table = [] if not line.startswith("|") else table
        stripped = line.strip()
        if stripped.startswith("-") and stripped.endswith("-") and stripped.strip("- "):
            title = stripped.strip("- ")
        elif stripped.startswith("==") and stripped.strip("= "):
            title = stripped.strip("= ")
    return out


def run(cpus: list[int], load: bool, workdir: Path) -> dict:
    if workdir.exists() and any(workdir.iterdir()):
        raise SystemExit(f"--workdir {workdir} is not empty: the benchmark runs on a clean clone")
    allowed = sorted(os.sched_getaffinity(0))
    if not set(cpus) <= set(allowed):
        raise SystemExit(f"--cpus {cpus}: this process may use {allowed}")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    clone = workdir / "repo"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    if (ROOT.parent / "shared").is_dir():
        shutil.copytree(ROOT.parent / "shared", workdir / "shared", symlinks=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith("AFAR_")}
    env["HOME"] = tempfile.mkdtemp(prefix="afar-ci-home-")
    burners = []
    if load:
        deck = load_deck(workdir / "load")
        for c in allowed:
            if c not in cpus:
                burners.append(subprocess.Popen(
                    ["taskset", "-c", str(c), "bash", "-c", "while true; do ngspice -b deck.sp > /dev/null 2>&1; done"],
                    cwd=deck, start_new_session=True, stdin=subprocess.DEVNULL))
    log = workdir / "ci.txt"
    t0 = time.monotonic()
    try:
        with log.open("w") as fh:
            rc = subprocess.run(["taskset", "-c", ",".join(map(str, cpus)), "bash", ".ci/run"], cwd=clone, env=env,
                                stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    finally:
        for b in burners:
            os.killpg(b.pid, signal.SIGKILL)
            b.wait()
    wall = time.monotonic() - t0
    tests = junit_tests(clone / "build" / "junit.xml")
    counts: dict[str, int] = {}
    for t in tests:
        counts[t["outcome"]] = counts.get(t["outcome"], 0) + 1
    tail = log.read_text().splitlines()[-400:]
    closing = next((l for l in reversed(tail) if " passed" in l or " failed" in l), "")
    text = log.read_text()
    return dict(holds=holdings(text[text.find("[100%]"):]), commit=head, date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), cpus=cpus,
                machine_cores=os.cpu_count(), cpu=cpu_model(), loaded=bool(burners), others_busy=len(burners),
                exit=rc, wall_s=round(wall, 1), closing=closing.strip(" ="), outcomes=counts,
                tests_s=round(sum(t["seconds"] for t in tests), 1), stages=stages(tests),
                slowest=sorted(tests, key=lambda t: -t["seconds"])[:30], log=str(log))


def stages(tests: list[dict]) -> dict[str, float]:
    out: dict[str, float] = {}
    for t in tests:
        stage = t["test"].split("::")[0].removeprefix("tests/")
        out[stage] = out.get(stage, 0.0) + t["seconds"]
    return {k: round(v, 1) for k, v in sorted(out.items(), key=lambda kv: -kv[1])}


def report(runs: dict) -> str:
    lines = ["# CI, timed on a clean clone", "",
             "Generated by `python benchmarks/ci_time.py` from `benchmarks/ci_runs.json`; every figure below is read "
             "from the run it names.", "",
             f"Budget (issue 32): `.ci/run` within {BUDGET_S} s on {BUDGET_CORES} cores.", ""]
    for key in ("unloaded", "loaded"):
        r = runs.get(key)
        if r is None:
            lines += [f"## {key.capitalize()}", "", "Not run.", ""]
            continue
        verdict = "within" if r["wall_s"] <= BUDGET_S and len(r["cpus"]) <= BUDGET_CORES else "NOT within"
        slow, counts = r["slowest"][:10], r["outcomes"]
        lines += [f"## {key.capitalize()}: {r['wall_s']:.0f} s, {verdict} the budget", "",
                  f"Commit {r['commit'][:10]}, {r['date']}: `.ci/run` on CPUs {','.join(map(str, r['cpus']))} of the "
                  f"machine's {r['machine_cores']} ({r['cpu']}), empty HOME, "
                  + (f"the other {r['others_busy']} cores each running ngspice (the rectifier's schematic bench, "
                     "again and again)" if r["loaded"] else "the other cores idle")
                  + f". Exit status {r['exit']}; pytest: {r['closing'] or 'no closing line'}; "
                  + ", ".join(f"{n} {k}" for k, n in sorted(counts.items())) + ".", "",
                  *([f"Note: {r['note']}", ""] if r.get("note") else []),
                  "| slowest tests | s |", "|---|---|"]
        lines += [f"| `{t['test']}` | {t['seconds']:.0f} |" for t in slow]
        lines += ["", "| stage (test module) | s |", "|---|---|"]
        lines += [f"| {s} | {v:.0f} |" for s, v in r["stages"].items()]
        lines += [f"| all tests | {r['tests_s']:.0f} |", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cpus", default="0,1", help="CPUs for taskset (default 0,1)")
    ap.add_argument("--load", action="store_true", help="ngspice runs on every other core of this process for the whole run")
    ap.add_argument("--workdir", type=Path, default=None, help="an empty folder for the clone (default: a new temp one)")
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--note", default=None, help="a remark kept with this run")
    ap.add_argument("--holds", type=Path, default=None, help="print what the CI log LOG shows it held, and stop")
    args = ap.parse_args(argv)
    if args.holds:
        text = args.holds.read_text()
        for h in holdings(text[text.find("[100%]"):]):
            print(f"{h['table']}: columns {', '.join(h['columns'])}")
            for r in h["rows"]:
                print(f"    {r}")
        return 0
    runs = json.loads(RESULT.read_text()) if RESULT.is_file() else {}
    if not args.report_only:
        try:
            cpus = [int(c) for c in args.cpus.split(",")]
        except ValueError:
            raise SystemExit(f"--cpus {args.cpus!r}: a comma-separated list of CPU numbers")
        r = run(cpus, args.load, args.workdir or Path(tempfile.mkdtemp(prefix="afar-ci-time-")))
        if args.note:
            r["note"] = args.note
        runs["loaded" if r["loaded"] else "unloaded"] = r
        RESULT.write_text(json.dumps(runs, indent=1) + "\n")
    if not runs:
        raise SystemExit(f"no CI run recorded in {RESULT}: run without --report-only first")
    REPORT.write_text(report(runs))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
