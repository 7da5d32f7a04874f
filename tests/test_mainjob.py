"""The main job (issue 26): every step runs to its end, progress lines as items finish, one summary that names what
failed, exit 1 when anything failed. The driver is run for real on stand-in steps (a stand-in `make` on PATH); the
Makefile's own wiring is read with `make -n`."""
import json
import os
import stat
import subprocess
from pathlib import Path

import pytest

from afar import mainjob
from afar.benches import runner

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture()
def job_dir(tmp_path, monkeypatch):
    d = tmp_path / "job"
    monkeypatch.setattr(runner, "JOB", d)
    monkeypatch.setattr(mainjob, "JOB", d)
    return d


def test_progress_lines_and_the_step_record(job_dir, monkeypatch, capsys):
    """Each finished item prints `[what] k/n label: ok | FAILED reason`; the tally with every failure's reason goes to
    the step's record; an item's exception is raised after the others have finished."""
    monkeypatch.setenv("AFAR_STEP", "characterise")

    def one(x):
        if x == 2:
            return {"error": "not settled after 10 runs"}
        if x == 3:
            raise runner.SimulationError("ngspice failed")
        return {"vout": x}
    with pytest.raises(runner.SimulationError, match="ngspice failed"):
        runner.run_parallel(one, [1, 2, 3, 4], jobs=2, what="demo points", label=lambda x: f"point {x}")
    out = capsys.readouterr().out
    assert "[demo points] 4 planned" in out
    assert sum(f"/4 point {k}: ok" in out for k in (1, 4)) == 2
    assert "point 2: FAILED not settled after 10 runs" in out and "point 3: FAILED SimulationError: ngspice failed" in out
    recs = mainjob.read_records("characterise")
    pts = [r for r in recs if r["kind"] == "points"]
    assert len(pts) == 1 and pts[0]["planned"] == 4 and pts[0]["settled"] == 2
    assert sorted(f["item"] for f in pts[0]["failed"]) == ["point 2", "point 3"]


def test_no_record_outside_the_job(job_dir, monkeypatch):
    monkeypatch.delenv("AFAR_STEP", raising=False)
    assert runner.run_parallel(lambda x: x + 1, [1, 2], what="demo") == [2, 3]
    assert not job_dir.exists()


def _summary(**kw):
    records = [{"kind": "step", "exit": kw.get("exit", 0), "wall_s": 12.0},
               {"kind": "ngspice", "runs": 7, "reused": 3},
               {"kind": "points", "what": "w", "planned": 5, "settled": 5 - len(kw.get("failed", [])),
                "failed": kw.get("failed", [])}]
    if "rows" in kw:
        records.append({"kind": "rows", "title": "t", "rows": kw["rows"]})
    if "clean" in kw:
        records.append({"kind": "signoff", "cell": "cc_rect_n2", "clean": kw["clean"], "text": "magic 1 error\nLVS ok"})
    return mainjob.summarise("signoff", records)


def _row(status):
    return {"row": "ripple", "status": status, "values": {"tt_27C": 8.4}, "missing": [], "block": "cc_rect_n2",
            "view": "extracted"}


def test_the_summary_names_each_kind_of_failure_and_passes_when_none():
    ok = _summary(rows=[_row("PASS")], clean=True)
    assert (ok.runs, ok.reused, ok.planned, ok.settled, ok.wall_s) == (7, 3, 5, 5, 12.0)
    assert mainjob.problems([ok]) == []
    cases = {"a step's exit": _summary(exit=2),
             "a point not measured": _summary(failed=[{"item": "ff_m20C -25 dBm", "reason": "bracket"}]),
             "a FAIL row": _summary(rows=[_row("FAIL")]),
             "an OPEN row": _summary(rows=[_row("OPEN")]),
             "a sign-off not clean": _summary(clean=False),
             "a step not run": mainjob.summarise("views", [])}
    for what, s in cases.items():
        found = mainjob.problems([ok, s])
        assert len(found) == 1, (what, found)
    assert "ff_m20C -25 dBm: bracket" in mainjob.problems([cases["a point not measured"]])[0]
    assert "did not run" in mainjob.problems([cases["a step not run"]])[0]
    assert "sign-off of cc_rect_n2 not clean: magic 1 error | LVS ok" in mainjob.problems([cases["a sign-off not clean"]])[0]
    text = mainjob.summary_text([ok, cases["a FAIL row"]])
    assert "| signoff | 0 | 12 | 7 + 3 | 5 | 5 | 0 |" in text
    assert "Figures not yet met (spec/shortfalls.toml)" in text and "Verdict: FAILED (1)" in text


def test_an_unknown_step_is_a_clear_error(capsys):
    assert mainjob.main(["--steps", "characterise,nokit", "--summary"]) == 2
    assert "unknown step(s) ['nokit']" in capsys.readouterr().err


def test_the_job_runs_every_step_after_a_failure_and_fails_at_the_end(job_dir, tmp_path, monkeypatch, capsys):
    """A stand-in `make`: step signoff exits 2, the others succeed; every step still runs, in order, and the summary
    names the failed step; without a failure the job exits 0."""
    fake = tmp_path / "bin" / "make"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    'echo "$AFAR_STEP" >> "$STEPS_LOG"\n'
                    'case "$*" in *"-o made.spice"*) ;; *) exit 9;; esac\n'
                    '[ "$AFAR_STEP" = "$FAIL_STEP" ] && exit 2\nexit 0\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STEPS_LOG", str(tmp_path / "steps.txt"))
    monkeypatch.setenv("FAIL_STEP", "signoff")
    assert mainjob.main(["--assume-made", "made.spice"]) == 1
    assert (tmp_path / "steps.txt").read_text().split() == list(mainjob.STEP_NAMES)
    out = capsys.readouterr().out
    assert "- step signoff: exit 2" in out and "resumable state:" in out
    assert [mainjob.summarise(n, mainjob.read_records(n)).exit for n in mainjob.STEP_NAMES] == \
        [2 if n == "signoff" else 0 for n in mainjob.STEP_NAMES]
    monkeypatch.setenv("FAIL_STEP", "none")
    (tmp_path / "steps.txt").unlink()
    assert mainjob.main(["--assume-made", "made.spice", "--steps", "check,views"]) == 0
    assert (tmp_path / "steps.txt").read_text().split() == ["check", "views"]


def _make_n(*args):
    return subprocess.run(["make", "-n", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


def test_the_makefile_runs_the_job_and_every_step_is_a_target():
    r = _make_n("all")
    assert r.returncode == 0 and "-m afar.mainjob --assume-made" in r.stdout, r.stdout + r.stderr
    made = r.stdout.split("--assume-made", 1)[1].split("\n")[0].split()
    assert made, "the job passes the files one step makes for another"
    for step in mainjob.STEP_NAMES:
        r = _make_n(*[a for f in made for a in ("-o", f)], step)
        assert r.returncode == 0, (step, r.stderr)
        # inside the job a step never re-runs another one
        others = [s for s in mainjob.STEP_NAMES if s != step]
        assert not any(f"make --no-print-directory {o}" in r.stdout for o in others), (step, r.stdout)


def test_a_step_run_alone_makes_what_it_lacks():
    """Outside the job, `make views` with its inputs out of date (-B) first makes the sign-off and the limiter."""
    r = _make_n("-B", "views")
    assert r.returncode == 0, r.stderr
    assert "make --no-print-directory signoff" in r.stdout and "make --no-print-directory limiter" in r.stdout


def test_results_keep_the_order_of_the_items_when_they_finish_out_of_order():
    import threading
    gate = threading.Event()

    def one(x):
        if x == 0:
            gate.wait(5)          # the first item finishes last
        elif x == 3:
            gate.set()
        return x * 10
    assert runner.run_parallel(one, [0, 1, 2, 3], jobs=4, what="order") == [0, 10, 20, 30]


def test_a_label_that_raises_loses_no_result(job_dir, monkeypatch):
    monkeypatch.setenv("AFAR_STEP", "model")
    assert runner.run_parallel(lambda x: {"error": "e"} if x else x, [0, 1], what="w", label=lambda x: 1 / 0) == \
        [0, {"error": "e"}]
    pts = [r for r in mainjob.read_records("model") if r["kind"] == "points"]
    assert pts[0]["settled"] == 1 and "ZeroDivisionError in its label" in pts[0]["failed"][0]["item"]


def test_a_torn_record_line_is_fatal_and_named(job_dir):
    """A line a process left half-written (killed mid-line) hid what it would have said (a failed point, a row):
    the step's tally is unknown, so the verdict fails even though the step exited 0, naming the file and line."""
    job_dir.mkdir()
    (job_dir / "views.jsonl").write_text('{"kind": "step", "exit": 0, "wall_s": 1}\n{"kind": "poi\n')
    s = mainjob.summarise("views", mainjob.read_records("views"))
    assert s.exit == 0 and s.errors == []
    found = mainjob.problems([s])
    assert found == [f"step views: job record torn: {job_dir / 'views.jsonl'} line 2 unreadable: not JSON "
                     "(Unterminated string starting at)"], found
    assert "Verdict: FAILED (1)" in mainjob.summary_text([s])


def test_a_step_of_several_commands_runs_each_and_fails_at_its_end(tmp_path):
    """The Makefile's RUN_ALL under make's own shell: a failing command is named, the next still runs, the step
    fails; with every command passing it passes."""
    mk = tmp_path / "steps.mk"
    mk.write_text("bad:\n\t@$(RUN_ALL); run false; run sh -c 'echo second ran'; exit $$s\n"
                  "good:\n\t@$(RUN_ALL); run true; run true; exit $$s\n")
    r = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-f", str(mk), "bad"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "FAILED (exit 1): false" in r.stdout and "second ran" in r.stdout, r.stdout
    r = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-f", str(mk), "good"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_each_row_holder_records_its_rows_inside_the_job(job_dir, tmp_path, monkeypatch):
    """spec_check's main (rectifier, layout and system rows), and the limiter's Monte Carlo and load-step rows, go
    to the step's record with their block and view; a row whose owner is not given is a named error."""
    from afar import spec
    from afar.limiter import calibrate, stability
    from afar.signoff import spec_check
    monkeypatch.setenv("AFAR_STEP", "check")
    monkeypatch.setattr(spec_check, "RESULTS", tmp_path)
    point = {"cell": "cc_rect_n2", "corner": "tt_27C", "view": "schematic", "pin_dbm_target": -15.0, "pin_dbm": -15.0,
             "vout": 1.4, "pce": 0.4, "q_lmatch": 14.0, "ripple": 0.005}
    (tmp_path / "rect.json").write_text(json.dumps([point, dict(point, pin_dbm_target=-16.0)]))
    (tmp_path / "sys.json").write_text(json.dumps([dict(point, pin_dbm_target=0.0, vout=1.8)]))
    area = tmp_path / "area.json"
    area.write_text(json.dumps({"area_mm2": 0.015}))
    assert spec_check.main(["--rectifier", "rect", "--system", "sys", "--area", str(area), "--corners", "tt_27C",
                            "--title", "demo", "--view", "extracted"]) == 0
    mc = {"rows": [{"v_trimmed": 1.80, "code": 3, "i_1v1": {"3": 40e-9}}]}
    spec_check.record_rows("mc", calibrate.mc_rows(mc), {"limiter": ("shunt_limiter_pair", "schematic")})
    step = stability.StepResult("tt_27C", 3, 20e-6, 1.7, 1e-3, 2e-3, 0.1, 3, 1e-6)
    spec_check.record_rows("steps", [stability.damping_row([step])], {"limiter": ("shunt_limiter_pair", "schematic")})
    rows = mainjob.summarise("check", mainjob.read_records("check")).rows
    got = {(r["title"], r["row"]): (r["block"], r["view"], r["status"]) for r in rows}
    assert {n for t, n in got if t == "demo"} == {r.name for r in spec.rectifier_rows()}
    assert got[("demo", "area")][:2] == ("cc_rect_n2", "layout")
    assert got[("demo", "vout_max_0dbm")][:2] == ("shunt_limiter_pair", "extracted")
    assert got[("demo", "vout_m15dbm")] == ("cc_rect_n2", "extracted", "PASS")
    assert got[("mc", "clamp_trimmed")] == ("shunt_limiter_pair", "schematic", "PASS")
    assert got[("mc", "i_1v1")][2] == "PASS"
    assert got[("steps", "clamp_damping")][2] in ("PASS", "FAIL")
    with pytest.raises(KeyError, match="no \\(block, view\\) for rows that apply to 'limiter'"):
        spec_check.record_rows("x", calibrate.mc_rows(mc), {"rectifier": ("cc_rect_n2", "schematic")})
