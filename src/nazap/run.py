"""The only subprocess wrapper of the kit: an argument list, a working folder, a timeout, a kept log."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .errors import NazapError


@dataclass
class Completed:
    argv: list[str]
    returncode: int
    elapsed_s: float
    log: Path
    timed_out: bool
    cpu_s: float = 0.0  # user + system CPU seconds of the process (and its children)

    def tail(self, lines: int = 15) -> str:
        text = []
        for f in (self.log, self.log.with_suffix(self.log.suffix + ".err")):
            try:
                text += f.read_text(errors="replace").splitlines()[-lines:]
            except OSError:
                pass
        return "\n".join(text[-2 * lines:])


def require_tool(name: str) -> str:
    """Return the path of an executable on PATH, or raise a clear error."""
    path = shutil.which(name)
    if path is None:
        raise NazapError(f"{name} not found on PATH: install it (the README lists the tools)")
    return path


def _wait(proc: subprocess.Popen, timeout_s: float | None) -> tuple[int | None, float]:
    """Wait for proc (at most timeout_s); return (exit code or None on timeout, CPU seconds it used).
    os.wait4 gives the child's own resource usage, so parallel runs do not mix their CPU times."""
    deadline = None if timeout_s is None else time.monotonic() + timeout_s
    delay = 0.001
    while True:
        pid, status, usage = os.wait4(proc.pid, os.WNOHANG if deadline is not None else 0)
        if pid:
            proc.returncode = os.waitstatus_to_exitcode(status)
            return proc.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            return None, 0.0
        time.sleep(delay)
        delay = min(delay * 2, 0.005)  # at most 5 ms late on a 0.2 s run


def _die_with_parent(argv: list[str]) -> list[str]:
    """argv prefixed so that Linux kills the process when the thread that started it dies (setpriv
    --pdeathsig, which then execs argv in place): a run never outlives a killed runner or dask worker, where
    it would go on writing into a folder that another worker is re-running. Unchanged without setpriv."""
    setpriv = shutil.which("setpriv")
    return [setpriv, "--pdeathsig", "KILL", "--", *argv] if setpriv else argv


def run(argv: list[str], cwd: Path, log: Path, timeout_s: float = 600.0, separate_stderr: bool = False) -> Completed:
    """Run argv in cwd, writing stdout and stderr to log; never raises on a non-zero exit.

    separate_stderr: stderr goes to <log>.err instead (ngspice prints model warnings there, which
    would otherwise land in the middle of result lines on stdout).
    """
    require_tool(argv[0])
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    timed_out = False
    err = open(log.with_suffix(log.suffix + ".err"), "w") if separate_stderr else None
    with open(log, "w") as fh:
        proc = subprocess.Popen(_die_with_parent(argv), cwd=cwd, stdout=fh, stderr=err or subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
        rc, cpu_s = _wait(proc, timeout_s)
        if rc is None:
            proc.kill()
            _, cpu_s = _wait(proc, None)
            rc, timed_out = -9, True
            fh.write(f"\n*** nazap: killed after timeout of {timeout_s} s\n")
    if err:
        err.close()
    return Completed(argv, rc, time.perf_counter() - t0, log, timed_out, cpu_s)
