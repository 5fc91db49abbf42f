"""Machine-wide slots that keep the simulator processes of benches run side by side to one a core."""
import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

RESERVED = 3                 # the loop transients of the three corners
POLL_S = 0.5

_local = threading.local()


def folder():
    path = Path(os.environ.get("JONIQ_SLOTS") or Path(tempfile.gettempdir()) / "joniq-slots")
    path.mkdir(parents=True, exist_ok=True)
    return path


def names(pool):
    """Lock files that a pool may take, its own first."""
    cores = int(os.environ.get("JONIQ_CORES") or os.cpu_count() or 1)
    loop = [f"loop{index}" for index in range(min(RESERVED, cores))]
    shared = [f"shared{index}" for index in range(max(1, cores - len(loop)))]
    if pool == "loop":
        return loop
    if pool == "shared":
        return shared + loop
    raise ValueError(f"no slot pool {pool!r}")


def _try(path):
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextmanager
def slot(pool="shared"):
    """Hold one slot of the pool for the body. A thread that already holds one runs on it."""
    if getattr(_local, "held", None):
        yield _local.held
        return
    base = folder()
    handle = None
    while handle is None:
        for name in names(pool):
            handle = _try(base / f"{name}.lock")
            if handle is not None:
                break
        else:
            time.sleep(POLL_S)
    _local.held = name
    try:
        yield name
    finally:
        _local.held = None
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
