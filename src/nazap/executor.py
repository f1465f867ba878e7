"""Where runs execute: local worker threads (one ngspice each) or the workers of a dask.distributed cluster.

Both take the same work (`runner.run_one` calls) and share the cache, the run folders and their logs:
a dask worker must see the same checkout (the same `build/` path, e.g. on a shared file system) and have
nazap, ngspice and the PDK installed as this machine has them. A worker that dies loses only the run it
held: the scheduler gives that run to another worker, and the other runs stand.

Choose with `--executor dask --scheduler ADDRESS` (or NAZAP_EXECUTOR / NAZAP_SCHEDULER in the environment,
so `make` targets can pass it on).
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor, as_completed

from .errors import NazapError

EXECUTORS = ("local", "dask")

_chosen: dict[str, str | None] = {"name": None, "scheduler": None}


def configure(name: str | None = None, scheduler: str | None = None) -> None:
    """Set the executor used by every run queue of this process (the command line calls this)."""
    if name is not None and name not in EXECUTORS:
        raise NazapError(f"--executor: unknown executor '{name}' (one of {', '.join(EXECUTORS)})")
    _chosen["name"], _chosen["scheduler"] = name, scheduler


def chosen() -> tuple[str, str | None]:
    """The executor's name and scheduler address: the configured ones, else the environment's, else local."""
    name = _chosen["name"] or os.environ.get("NAZAP_EXECUTOR") or "local"
    scheduler = _chosen["scheduler"] or os.environ.get("NAZAP_SCHEDULER") or None
    if name not in EXECUTORS:
        raise NazapError(f"NAZAP_EXECUTOR: unknown executor '{name}' (one of {', '.join(EXECUTORS)})")
    if name == "dask" and not scheduler:
        raise NazapError("--executor dask needs --scheduler ADDRESS (e.g. tcp://127.0.0.1:8786)")
    return name, scheduler


class LocalExecutor:
    """n worker threads on this machine, each running one ngspice process at a time."""

    def __init__(self, n_jobs: int):
        self.pool = ThreadPoolExecutor(max_workers=n_jobs)

    def submit(self, fn, *args):
        return self.pool.submit(fn, *args)

    def as_completed(self, futures):
        return as_completed(futures)

    def close(self) -> None:
        self.pool.shutdown(wait=True)


class DaskExecutor:
    """The workers of a running dask.distributed scheduler (nazap starts no server of its own)."""

    def __init__(self, scheduler: str, timeout_s: float = 30.0):
        try:
            from distributed import Client
        except ImportError:
            raise NazapError("--executor dask needs the 'distributed' package: "
                             "build/venv/bin/pip install -e '.[dask]'") from None
        try:
            self.client = Client(scheduler, timeout=timeout_s, set_as_default=False)
        except OSError as e:
            raise NazapError(f"--scheduler {scheduler}: no dask scheduler answers there ({e})") from None

    def submit(self, fn, *args):
        # pure=False: two submissions of one run are two runs (the cache, not dask, decides what is re-made)
        return self.client.submit(fn, *args, pure=False)

    def as_completed(self, futures):
        from distributed import as_completed as dask_as_completed
        return dask_as_completed(list(futures), loop=self.client.loop)

    def close(self) -> None:
        self.client.close()


def make_executor(n_jobs: int):
    """The executor chosen for this process, sized n_jobs when it is local."""
    name, scheduler = chosen()
    if name == "dask":
        return DaskExecutor(scheduler)
    return LocalExecutor(n_jobs)
