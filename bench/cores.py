"""Cores for simulator runs

signoff runs up to one bench a core side by side, and a bench may start runs of its own side by side, so
more simulators ran than the machine has cores. On the 8-core machine one full-driver operating-point deck
took 9.9 CPU s a run with 8 copies at once, 13.8 with 16 and 19.7 with 24, and the 16 copies took 25.8 s
and the 24 took 56.3 s of wall time, against 10.0 s for 8 (design notes, Run cost of the sign-off). So every ngspice run first takes a
core: one of as many lock files as the machine has cores, in the system's temporary folder, held with
flock while the run lasts and freed by the kernel when its holder ends, however it ends. A lock file is
empty and carries nothing from one run to another; it only makes a run wait while every core is taken.
"""

import fcntl
import os
import random
import tempfile
import threading
import time as clock
from contextlib import contextmanager
from pathlib import Path

POLL_SECONDS = 0.2

_lock = threading.Lock()
_state = {"holding": 0, "waiting": 0, "since": None, "stalled": 0.0}


def count():
    """Cores of this machine that this process may run on."""
    try:
        return max(len(os.sched_getaffinity(0)), 1)
    except AttributeError:
        return max(os.cpu_count() or 1, 1)


def folder():
    """The folder of the lock files, one for each user."""
    path = Path(tempfile.gettempdir()) / f"notch-relay-cores-{os.getuid()}"
    path.mkdir(mode=0o700, exist_ok=True)
    return path


def _try_take(paths):
    """The open descriptor of a lock file that was free, or None when every one is held."""
    for path in random.sample(paths, len(paths)):
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o600)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(descriptor)
            continue
        return descriptor
    return None


def _update(holding=0, waiting=0):
    """Count this process's held cores and waiting runs, and time the spans in which a run waits while
    the process holds no core, when nothing of the bench moves."""
    with _lock:
        now = clock.monotonic()
        if _state["since"] is not None:
            _state["stalled"] += now - _state["since"]
            _state["since"] = None
        _state["holding"] += holding
        _state["waiting"] += waiting
        if _state["waiting"] and not _state["holding"]:
            _state["since"] = now


@contextmanager
def held(cores=1):
    """Hold cores (one, or as many as a run's threads, at most the machine's) while the body runs, taking
    each as soon as it is free."""
    paths = [folder() / f"core{index}" for index in range(count())]
    wanted = min(max(int(cores), 1), len(paths))
    descriptors = []
    try:
        _update(waiting=1)
        try:
            while len(descriptors) < wanted:
                descriptor = _try_take(paths)
                if descriptor is None:
                    clock.sleep(POLL_SECONDS)
                else:
                    descriptors.append(descriptor)
        finally:
            _update(waiting=-1)
        _update(holding=1)
        try:
            yield
        finally:
            _update(holding=-1)
    finally:
        for descriptor in descriptors:
            os.close(descriptor)


def stalled_seconds():
    """Seconds in which a run of this process waited for a core while the process held none."""
    with _lock:
        now = clock.monotonic()
        return _state["stalled"] + (0.0 if _state["since"] is None else now - _state["since"])
