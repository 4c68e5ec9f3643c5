"""One pool of tool processes per tedac command.

Every external program tedac starts (ngspice, magic, netgen, klayout, yosys, iverilog, vvp, ...) is
started by `run` below and nowhere else, and holds one of the pool's slots only while it runs.  The
number of slots is set once per command (`configure`, from `--jobs`; default: the number of CPUs),
so `tedac leaf --jobs N` has at most N tool processes at once however many cells, benches and
sign-off steps run side by side.  Thread pools in the flows only schedule work: a thread waiting
for other work never holds a slot, only the process call does, so nesting cannot deadlock.

No wall clock limits a process: work is bounded by counts (ngspice iteration limits in the
.spiceinit that tedac.bench.ngspice writes; a transient whose step collapses stops by itself), every
process reads its input from /dev/null so it never waits for a keyboard, and a tool that fails is
reported by its caller as one line naming the step and its log."""
from __future__ import annotations

import os
import subprocess
import threading
from pathlib import Path

from tedac.errors import TedacError

_lock = threading.Lock()
_size = os.cpu_count() or 1
_slots = threading.BoundedSemaphore(_size)


def default_jobs() -> int:
    return os.cpu_count() or 1


def configure(jobs: int | None = None) -> int:
    """Set the pool to `jobs` slots (None: one per CPU); call once per command, before any work."""
    global _size, _slots
    n = default_jobs() if jobs is None else int(jobs)
    if n < 1:
        raise TedacError(f"--jobs {jobs}: give 1 or more tool processes")
    with _lock:
        _size, _slots = n, threading.BoundedSemaphore(n)
    return n


def size() -> int:
    """The number of slots: at most this many tool processes run at once."""
    return _size


def run(cmd, cwd: Path | str | None = None, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run `cmd` (a list; items made str) in `cwd` once a slot is free; stdout and stderr captured as
    text, stdin /dev/null.  Returns the CompletedProcess whatever its exit code: the caller judges it."""
    cmd = [str(c) for c in cmd]
    slots = _slots              # the semaphore this call took a slot from is the one it gives it back to
    with slots:
        try:
            return subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  errors="replace")
        except OSError as e:     # not installed, not executable, or no such folder
            raise TedacError(f"cannot start {cmd[0]}{f' in {cwd}' if cwd else ''}: {e.strerror}")
