"""Run ngspice decks in parallel, cached by deck content, each bounded by a timeout.

A deck is a complete text; its hash names its run folder under build/runs/. A finished run leaves
`done.json` (written atomically); a failed or non-converged run raises SimulationError naming the deck.

Progress and the main job's record: `run_parallel(..., what=...)` prints one line per finished item
(done / planned, failed ones with their reason) and, inside a step of the main job (AFAR_STEP set by
afar.mainjob), appends the tally to build/job/<step>.jsonl; each process appends its count of ngspice runs
(run and reused from the cache) there when it exits.
"""
from __future__ import annotations

import atexit
import fcntl
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from afar import pdk

BUILD = Path(os.environ.get("AFAR_BUILD", Path(__file__).resolve().parents[3] / "build"))
RUNS = BUILD / "runs"
JOB = BUILD / "job"            # the main job's step records (afar.mainjob)
FAIL_MARKERS = ("timestep too small", "simulation interrupted", "singular matrix", "no such vector", "error:")
_NOT_A_NUMBER = re.compile(r"(?<!\S)[-+]?(?:nan|inf(?:inity)?)(?!\S)", re.I)   # a whole token: nan, -inf, ...


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str        # human label, e.g. "cc_rect_n2 tt_27C -15dBm"
    text: str        # full deck; writes its outputs with relative names into the run folder
    outputs: tuple[str, ...] = ("out.txt",)
    timeout_s: float = 300.0

    @property
    def key(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()[:20]


def _write_atomic(path: Path, text: str) -> None:
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def omp_threads() -> str:
    return os.environ.get("AFAR_OMP_THREADS", "1")


def spiceinit() -> str:
    """The kit's spinit plus the run's thread count. One thread per run: the runs themselves are the parallelism.
    ngspice sets its own OpenMP team size from `num_threads` (2 when unset) and ignores OMP_NUM_THREADS; two such
    runs spinning on a 2-core machine ran a 15 s deck for over 20 min (seen here), so the count is set here."""
    return pdk.spinit().read_text() + f"\nset num_threads={omp_threads()}\n"


def non_finite(path: Path) -> str | None:
    """Where an output file holds a NaN or inf ("line N: token"), or None: ngspice writes them without a marker."""
    text = path.read_text(errors="replace")
    m = _NOT_A_NUMBER.search(text)
    return None if m is None else f"line {text.count(chr(10), 0, m.start()) + 1}: {m.group(0)}"


def run_deck(deck: Deck) -> Path:
    """Run one deck (or reuse its cached run); return its run folder. The run happens in a private folder that
    is renamed into place when it ends, so two processes (or threads) running the same deck never share one."""
    folder = RUNS / deck.key
    if (folder / "done.json").is_file():
        _count("reused")
        return folder
    _count("run")
    work = RUNS / f"{deck.key}.run{os.getpid()}_{threading.get_ident()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / "deck.sp").write_text(deck.text)
    env = {**os.environ, "OMP_NUM_THREADS": omp_threads()}
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True, env=env)
    try:
        log, _ = proc.communicate(timeout=deck.timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)  # only this run's own process group
        proc.communicate()
        _settle(work, folder)
        raise SimulationError(f"deck '{deck.name}' ({folder}): ngspice exceeded {deck.timeout_s:.0f} s")
    (work / "ngspice.log").write_text(log)
    low = log.lower()
    bad = [m for m in FAIL_MARKERS if m in low]
    missing = [o for o in deck.outputs if not (work / o).is_file() or (work / o).stat().st_size == 0]
    if proc.returncode != 0 or bad or missing:
        _settle(work, folder)
        raise SimulationError(f"deck '{deck.name}' ({folder}): ngspice failed "
                              f"(exit {proc.returncode}, markers {bad}, missing {missing}); see ngspice.log")
    nans = [f"{o} {w}" for o in deck.outputs if (w := non_finite(work / o))]
    if nans:
        _settle(work, folder)
        raise SimulationError(f"deck '{deck.name}' ({folder}): output not a number: {'; '.join(nans)}; "
                              "see ngspice.log")
    _write_atomic(work / "done.json", json.dumps({"name": deck.name, "key": deck.key}))
    _settle(work, folder)
    return folder


def _settle(work: Path, folder: Path) -> None:
    """Move a finished run into its cache folder; a finished run already there (another process) is kept."""
    if (folder / "done.json").is_file():
        shutil.rmtree(work, ignore_errors=True)
        return
    if folder.exists():
        shutil.rmtree(folder, ignore_errors=True)      # an earlier failed or interrupted run
    try:
        os.rename(work, folder)
    except OSError:                                    # another run landed in between
        shutil.rmtree(work, ignore_errors=True)


# ---------------------------------------------------------------- progress and the main job's record
_COUNTS = {"run": 0, "reused": 0}
_COUNT_LOCK = threading.Lock()


def _count(kind: str) -> None:
    with _COUNT_LOCK:
        _COUNTS[kind] += 1


def ngspice_counts() -> dict[str, int]:
    """ngspice runs of this process so far: started, and reused from the cache."""
    with _COUNT_LOCK:
        return dict(_COUNTS)


def job_step() -> str | None:
    """The main job's step this process runs in (afar.mainjob sets AFAR_STEP), or None outside the job."""
    return os.environ.get("AFAR_STEP") or None


def record(kind: str, **fields) -> None:
    """Append one record to the running step's file build/job/<step>.jsonl (nothing outside the main job).
    The file lock keeps the lines of parallel processes whole."""
    step = job_step()
    if step is None:
        return
    JOB.mkdir(parents=True, exist_ok=True)
    line = json.dumps({"kind": kind, "command": " ".join(sys.argv), **fields}) + "\n"
    with open(JOB / f"{step}.jsonl", "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        fh.write(line)


@atexit.register
def _record_counts() -> None:
    counts = ngspice_counts()
    if counts["run"] or counts["reused"]:
        record("ngspice", runs=counts["run"], reused=counts["reused"])


def item_label(item) -> str:
    """A short name for a work item: corners by name, numbers as they are, tuples joined; long texts dropped."""
    if isinstance(item, (tuple, list)):
        return " ".join(t for t in (item_label(x) for x in item) if t)
    if isinstance(item, float):
        return f"{item:g}"
    if isinstance(item, (int, str)) and len(str(item)) <= 40:
        return str(item)
    for attr in ("label", "name"):
        v = getattr(item, attr, None)
        if isinstance(v, str) and len(v) <= 40:
            return v
    return ""


def failure_of(result) -> str | None:
    """Why an item failed, or None: an exception, a record with 'error', or one with ok false."""
    if isinstance(result, BaseException):
        return f"{type(result).__name__}: {result}"
    if isinstance(result, dict):
        if "error" in result:
            return str(result["error"])
        if result.get("ok") is False:
            return str(result.get("error", "not ok"))
    return None


def workers() -> int:
    # the cores this process may run on (taskset, cgroup cpusets), not the machine's count
    return max(1, int(os.environ.get("AFAR_JOBS", len(os.sched_getaffinity(0)))))


def run_parallel(func, items, jobs: int | None = None, what: str | None = None, label=item_label):
    """Map func over items on a thread pool (each call spawns ngspice processes); keeps order. An exception of
    one item is raised after every item has finished.

    `what` names the work ("cc_rect_n2 schematic points"): then each finished item prints a line
    `[what] k/n label: ok | FAILED reason` as it finishes, and the tally (planned, settled, failed with reasons)
    goes to the main job's record."""
    items = list(items)
    results: list = [None] * len(items)
    errors: dict[int, BaseException] = {}
    failed: list[dict] = []
    if what:
        print(f"[{what}] {len(items)} planned", flush=True)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {pool.submit(func, item): k for k, item in enumerate(items)}
        for done, fut in enumerate(as_completed(futures), 1):
            k = futures[fut]
            try:
                results[k] = fut.result()
            except Exception as exc:        # raised below, after the rest have finished
                errors[k] = exc
            why = failure_of(errors.get(k, results[k]))
            try:
                name = label(items[k])
            except Exception as exc:         # a label is for people: it never loses a result
                name = f"item {k} ({type(exc).__name__} in its label)"
            if why is not None:
                failed.append({"item": name, "reason": why[:400]})
            if what:
                print(f"[{what}] {done}/{len(items)} {name}: " + ("ok" if why is None else "FAILED " + why[:200]),
                      flush=True)
    if what:
        record("points", what=what, planned=len(items), settled=len(items) - len(failed), failed=failed)
    if errors:
        raise errors[min(errors)]
    return results
