"""Progress of a set of runs: one line per finished run with elapsed time and time left (tqdm's estimate)."""
from __future__ import annotations

import sys
import time

from tqdm import tqdm

LINE_FORMAT = "{n_fmt}/{total_fmt}, {elapsed} elapsed, {remaining} left"


class Progress:
    """Print `[k/n elapsed, left] <what> <label>: <state>` to stderr as each run finishes.

    The estimate of time left is tqdm's (rate over the finished runs); on a terminal a tqdm bar stays at
    the bottom, in a log (CI, make) each finished run is one plain line.
    """

    def __init__(self, total: int, what: str, enabled: bool = True, stream=None):
        self.total, self.what, self.enabled = total, what, enabled
        self.stream = stream or sys.stderr
        self.t0 = time.perf_counter()
        self.k = 0
        tty = enabled and hasattr(self.stream, "isatty") and self.stream.isatty()
        self.bar = tqdm(total=total, desc=what, unit="run", file=self.stream, leave=False) if tty else None

    def line(self) -> str:
        """The counter, elapsed time and estimated time left, e.g. '3/10, 00:04 elapsed, 00:09 left'."""
        return tqdm.format_meter(self.k, self.total, time.perf_counter() - self.t0, unit="run",
                                 bar_format=LINE_FORMAT)

    def done(self, label: str, detail: str = "") -> None:
        """One run finished: count it and print its line (and detail, e.g. a failure's log tail)."""
        self.k += 1
        if not self.enabled:
            return
        text = f"[{self.line()}] {self.what} {label}" + (f"\n  {detail}" if detail else "")
        if self.bar is not None:
            self.bar.update(1)
            self.bar.write(text, file=self.stream)
        else:
            print(text, file=self.stream, flush=True)

    def close(self) -> None:
        if self.bar is not None:
            self.bar.close()
