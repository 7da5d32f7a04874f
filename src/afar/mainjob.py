"""The main job (`make all`): every step in order, each run to its end even when an earlier one failed, then one
summary: per step the exit status, wall time, ngspice runs, points planned / settled / failed (with the reason),
the spec rows' verdicts, the list of figures not yet met (spec/shortfalls.toml), and why the job failed.

python -m afar.mainjob [--steps characterise,signoff,...] [--assume-made FILE ...]
python -m afar.mainjob --summary        # the summary of the records in build/job/ alone

Each step is `make <step>` with AFAR_STEP=<step>: the runner appends its tallies to build/job/<step>.jsonl
(afar.benches.runner.record). `--assume-made` names files one step makes for a later one (`make -o`): inside
the job a later step never re-runs an earlier one; if the file is missing the later step fails and says so.
Exit status 1 when a step failed, a point could not be measured, or a spec row is not PASS.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from afar.benches.runner import JOB

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Step:
    name: str        # the Makefile target
    what: str
    state: str       # where a stopped run's finished work lives (a re-run reuses it)


STEPS = (
    Step("characterise", "cc_rect_n2 schematic over Pin and the characterisation corners",
         "build/runs/ (every finished ngspice run, reused by deck content)"),
    Step("signoff", "cc_rect_n2 layout: DRC, LVS, R+C extraction, extracted points at the spec corners",
         "build/runs/; layout and extraction in build/signoff/cc_rect_n2/"),
    Step("limiter", "the pair limiter: layout sign-off, Monte Carlo trim, rectifier + limiter system points, load "
         "steps", "build/runs/; system points merged as they settle into build/results/limiter_pair_system.json"),
    Step("check", "cc_rect_n2 held against spec/specification.toml (schematic and extracted, strict)",
         "reads build/results/"),
    Step("model", "region model grid against ngspice",
         "reports/model_grid_points.jsonl (settled points, committed; skipped on a re-run) and build/model_grid/"),
    Step("comparison", "rivals: layout sign-off, corner screen, extracted sweeps at tt and the worst corner",
         "reports/comparison_points.jsonl (every finished point, committed; settled ones are not re-run)"),
    Step("views", "hand-over views: Verilog-A tables, clamp models, symbols, LEF, datasheets",
         "build/results/*_vatable_*.jsonl (table points appended as they settle)"),
)
STEP_NAMES = tuple(s.name for s in STEPS)


@dataclass
class StepSummary:
    name: str
    exit: int | None = None          # None: not run
    wall_s: float = 0.0
    runs: int = 0                    # ngspice runs started
    reused: int = 0                  # ngspice runs taken from the cache
    planned: int = 0
    settled: int = 0
    failed: list[dict] = field(default_factory=list)     # {item, reason, what}
    rows: list[dict] = field(default_factory=list)       # spec rows held in this step: {title, row, status, ...}
    errors: list[str] = field(default_factory=list)      # what a command of the step said when it gave up
    torn: list[str] = field(default_factory=list)        # record lines not read (file and line): the tally is unknown
    signoffs: list[dict] = field(default_factory=list)   # physical sign-offs run in this step: {cell, clean, text}


# the fields summarise reads from each kind of record (afar.benches.runner.record and its callers write them)
RECORD_FIELDS = {"step": ("exit", "wall_s"), "ngspice": ("runs", "reused"),
                 "points": ("what", "planned", "settled", "failed"), "rows": ("title", "rows"), "error": ("reason",),
                 "signoff": ("cell", "clean", "text")}


def read_records(name: str, folder: Path | None = None) -> list[dict]:
    """The step's records in file order. A line that is not a JSON record, or a record of no known kind or lacking
    a field its kind carries, comes back as a 'torn' record naming the file and line (fatal: problems)."""
    path = (folder or JOB) / f"{name}.jsonl"
    if not path.is_file():
        return []
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip():
            try:
                rec = json.loads(line)
                if not isinstance(rec, dict):
                    why = "not a record"
                elif rec.get("kind") not in RECORD_FIELDS:
                    why = f"kind {rec.get('kind')!r} unknown"
                else:
                    lacking = [f for f in RECORD_FIELDS[rec["kind"]] if f not in rec]
                    why = f"{rec['kind']} record lacks {', '.join(lacking)}" if lacking else None
            except json.JSONDecodeError as exc:
                why = f"not JSON ({exc.msg})"
            # a process killed mid-line: what it would have said (a failed point, a row) is not known, so fatal
            out.append(rec if why is None else {"kind": "torn", "reason": f"{path} line {n} unreadable: {why}"})
    return out


def summarise(name: str, records: list[dict]) -> StepSummary:
    """One step's figures from its records (pure: records in, summary out)."""
    s = StepSummary(name)
    for r in records:
        kind = r.get("kind")
        if kind == "step":
            s.exit, s.wall_s = r["exit"], r["wall_s"]
        elif kind == "ngspice":
            s.runs += r["runs"]
            s.reused += r["reused"]
        elif kind == "points":
            s.planned += r["planned"]
            s.settled += r["settled"]
            s.failed += [dict(f, what=r["what"]) for f in r["failed"]]
        elif kind == "rows":
            s.rows += [dict(x, title=r["title"]) for x in r["rows"]]
        elif kind == "error":
            s.errors.append(r["reason"])
        elif kind == "torn":
            s.torn.append(r["reason"])
        elif kind == "signoff":
            s.signoffs.append({k: r[k] for k in ("cell", "clean", "text")})
    return s


def problems(summaries: list[StepSummary]) -> list[str]:
    """Why the job fails, each named: a step that exited non-zero or did not run, a record line not read, a point
    not measured, a spec row not PASS. Empty when everything ran, settled and passed."""
    out = []
    for s in summaries:
        if s.exit is None:
            out.append(f"step {s.name}: did not run")
        elif s.exit != 0:
            out.append(f"step {s.name}: exit {s.exit}" + "".join(f"; {e[:200]}" for e in s.errors))
        out += [f"step {s.name}: job record torn: {t}" for t in s.torn]
        out += [f"step {s.name}: sign-off of {x['cell']} not clean: {' | '.join(x['text'].splitlines())[:300]}"
                for x in s.signoffs if not x["clean"]]
        out += [f"step {s.name}: point not measured: {f['what']} {f['item']}: {f['reason'][:160]}" for f in s.failed]
        out += [f"step {s.name}: spec row {r['row']} {r['status']} ({r['title']})" for r in s.rows
                if r["status"] != "PASS"]
    return out


def steps_table(summaries: list[StepSummary]) -> str:
    lines = ["| step | exit | wall (s) | ngspice runs (run + reused) | points planned | settled | failed |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for s in summaries:
        total += s.wall_s
        ex = "not run" if s.exit is None else str(s.exit)
        lines.append(f"| {s.name} | {ex} | {s.wall_s:.0f} | {s.runs} + {s.reused} | {s.planned} | {s.settled} | "
                     f"{len(s.failed)} |")
    lines.append(f"| total | | {total:.0f} | {sum(s.runs for s in summaries)} + {sum(s.reused for s in summaries)} | "
                 f"{sum(s.planned for s in summaries)} | {sum(s.settled for s in summaries)} | "
                 f"{sum(len(s.failed) for s in summaries)} |")
    return "\n".join(lines)


def rows_table(summaries: list[StepSummary]) -> str:
    from afar import shortfalls
    listed = shortfalls.load()
    lines = ["| held in | spec row | corners (value) | verdict | on the shortfalls list |", "|---|---|---|---|---|"]
    for s in summaries:
        for r in s.rows:
            vals = ", ".join(f"{c} {v:.4g}" for c, v in r["values"].items()) or "—"
            if r.get("missing"):
                vals += "; not measured: " + ", ".join(r["missing"])
            corners = list(r["values"]) + list(r.get("missing", []))
            entries = [x for x in listed if any(x.covers(r["block"], r["row"], r["view"], c) for c in corners)]
            lines.append(f"| {r['title']} | {r['row']} | {vals} | {r['status']} | "
                         f"{', '.join(f'issue #{x.issue}' for x in entries) or 'no'} |")
    return "\n".join(lines)


def summary_text(summaries: list[StepSummary]) -> str:
    from afar import shortfalls
    failed = [f"- {s.name}: {f['what']} {f['item']}: {f['reason'][:300]}" for s in summaries for f in s.failed]
    rows = shortfalls.load()
    signed = [f"- {s.name}: {x['cell']}: {'clean' if x['clean'] else 'NOT CLEAN'}" for s in summaries for x in s.signoffs]
    out = ["== main job: summary ==", "", steps_table(summaries), "",
           "Physical sign-off (Magic and KLayout DRC, netgen LVS, device list):", *(signed or ["- none run"]), "",
           "Points not measured (each with its reason):", *(failed or ["- none"]), "",
           "Spec rows held by the job:", rows_table(summaries) if any(s.rows for s in summaries) else "- none held", "",
           f"Figures not yet met (spec/shortfalls.toml): {len(rows)}", shortfalls.table(rows) if rows else "(none)", ""]
    why = problems(summaries)
    out += ["Verdict: " + ("every step ran, every point settled, every row held passes" if not why
                           else f"FAILED ({len(why)}):"), *[f"- {w}" for w in why]]
    return "\n".join(out)


def run_step(step: Step, assume_made: list[str], make: str = "make") -> int:
    """`make <step>` with AFAR_STEP set; its exit status and wall time go to the step's record."""
    print(f"\n== main job: step {step.name}: {step.what}\n   resumable state: {step.state}", flush=True)
    env = {**os.environ, "AFAR_STEP": step.name}
    cmd = [make, "--no-print-directory"] + [a for f in assume_made for a in ("-o", f)] + [step.name]
    t0 = time.monotonic()
    rc = subprocess.run(cmd, cwd=ROOT, env=env).returncode
    wall = time.monotonic() - t0
    JOB.mkdir(parents=True, exist_ok=True)
    with open(JOB / f"{step.name}.jsonl", "a") as fh:
        fh.write(json.dumps({"kind": "step", "command": " ".join(cmd), "exit": rc, "wall_s": round(wall, 1)}) + "\n")
    print(f"== main job: step {step.name} ended: exit {rc} after {wall:.0f} s", flush=True)
    return rc


def parse_steps(text: str | None) -> list[Step]:
    if not text:
        return list(STEPS)
    names = [n.strip() for n in text.split(",") if n.strip()]
    unknown = [n for n in names if n not in STEP_NAMES]
    if unknown:
        raise ValueError(f"--steps: unknown step(s) {unknown}; the steps are {', '.join(STEP_NAMES)}")
    return [s for s in STEPS if s.name in names]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--steps", default=None, help=f"comma-separated subset of {','.join(STEP_NAMES)} (default: all)")
    ap.add_argument("--assume-made", nargs="*", default=[], help="files an earlier step makes (passed as make -o)")
    ap.add_argument("--summary", action="store_true", help="print the summary of build/job/ and exit")
    args = ap.parse_args(argv)
    try:
        steps = parse_steps(args.steps)
    except ValueError as exc:
        print(f"main job: {exc}", file=sys.stderr)
        return 2
    if not args.summary:
        for s in steps:                  # a fresh record for each step this run runs
            (JOB / f"{s.name}.jsonl").unlink(missing_ok=True)
        for s in steps:
            run_step(s, args.assume_made, shutil.which("make") or "make")
    summaries = [summarise(s.name, read_records(s.name)) for s in steps]
    print("\n" + summary_text(summaries), flush=True)
    return 1 if problems(summaries) else 0


if __name__ == "__main__":
    sys.exit(main())
