"""Run ngspice decks in parallel, cached by deck content, each bounded by a timeout.

A deck is a complete text; its hash names its run folder under build/runs/. A finished run leaves
`done.json` (written atomically); a failed or non-converged run raises SimulationError naming the deck.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from afar import pdk

BUILD = Path(os.environ.get("AFAR_BUILD", Path(__file__).resolve().parents[3] / "build"))
RUNS = BUILD / "runs"
FAIL_MARKERS = ("timestep too small", "simulation interrupted", "singular matrix", "no such vector", "error:")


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


def run_deck(deck: Deck) -> Path:
    """Run one deck (or reuse its cached run); return its run folder. The run happens in a private folder that
    is renamed into place when it ends, so two processes (or threads) running the same deck never share one."""
    folder = RUNS / deck.key
    if (folder / "done.json").is_file():
        return folder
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


def workers() -> int:
    # the cores this process may run on (taskset, cgroup cpusets), not the machine's count
    return max(1, int(os.environ.get("AFAR_JOBS", len(os.sched_getaffinity(0)))))


def run_parallel(func, items, jobs: int | None = None):
    """Map func over items on a thread pool (each call spawns ngspice processes); keeps order."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        return list(pool.map(func, items))
