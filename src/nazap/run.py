"""The only subprocess wrapper of the kit: an argument list, a working folder, a timeout, a kept log."""
from __future__ import annotations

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
        proc = subprocess.Popen(argv, cwd=cwd, stdout=fh, stderr=err or subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            rc, timed_out = -9, True
            fh.write(f"\n*** nazap: killed after timeout of {timeout_s} s\n")
    if err:
        err.close()
    return Completed(argv, rc, time.perf_counter() - t0, log, timed_out)
