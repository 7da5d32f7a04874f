"""Running the sign-off tools: absolute paths, bounded time, outputs checked (exit codes are not trusted)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from afar import pdk

TCL_DIR = Path(__file__).parent / "tcl"


class SignoffError(RuntimeError):
    """A tool did not produce the output it should have."""


def run(cmd: list[str], cwd: Path, env: dict | None = None, timeout: float = 600.0) -> subprocess.CompletedProcess:
    full_env = dict(os.environ, **(env or {}))
    return subprocess.run(cmd, cwd=cwd, env=full_env, capture_output=True, text=True, timeout=timeout)


def magic(script: str, cwd: Path, env: dict, timeout: float = 600.0) -> subprocess.CompletedProcess:
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(TCL_DIR / script)]
    return run(cmd, cwd, env, timeout)


def need(path: Path, cell: str, tool: str, proc: subprocess.CompletedProcess | None = None) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        tail = ""
        if proc is not None:
            tail = "\n" + "\n".join((proc.stdout + proc.stderr).strip().splitlines()[-15:])
        raise SignoffError(f"{tool} wrote no {path.name} for cell '{cell}'{tail}")
    return path
