"""Cores for simulator runs"""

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
_state = {"holding": 0, "waiting": 0, "since": None, "stalled": 0.0, "urgent": False}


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


def _try_take_all(paths, wanted):
    """Descriptors of wanted free lock files, or None, holding none, when fewer are free. A run of
    several threads takes its cores together, so that it holds none idle while it waits for the rest."""
    descriptors = []
    while len(descriptors) < wanted:
        # a file that this process already holds refuses a second descriptor's lock, so it is passed over
        descriptor = _try_take(paths)
        if descriptor is None:
            for taken in descriptors:
                os.close(taken)
            return None
        descriptors.append(descriptor)
    return descriptors


def _urgent_waiting(path):
    """Whether a run of an urgent bench waits for a core: it holds the urgent file shared while it waits."""
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o600)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(descriptor)
    return False


def set_urgent(value=True):
    """Give every later run of this process a core before the waiting runs of benches that are not urgent.
    The bench whose chain is the longest takes this, so that it does not queue behind shorter work."""
    _state["urgent"] = bool(value)


# Take a core before each run, because past one simulator a core each run cost more CPU and the
# machine did less (design notes, More simulators than cores). A lock file carries no data.
@contextmanager
def held(cores=1, urgent=None):
    """Hold cores (one, or as many as a run's threads, at most the machine's) while the body runs, taking
    them together once they are free and, unless the run is urgent (by default as set_urgent left this
    process), after every waiting run of an urgent bench."""
    paths = [folder() / f"core{index}" for index in range(count())]
    wanted = min(max(int(cores), 1), len(paths))
    urgent_path = folder() / "urgent"
    urgent = _state["urgent"] if urgent is None else urgent
    marker = None
    _update(waiting=1)
    try:
        if urgent:
            marker = os.open(urgent_path, os.O_RDWR | os.O_CREAT, 0o600)
            fcntl.flock(marker, fcntl.LOCK_SH)
        while True:
            descriptors = None if not urgent and _urgent_waiting(urgent_path) else _try_take_all(paths, wanted)
            if descriptors is not None:
                break
            clock.sleep(POLL_SECONDS)
    finally:
        if marker is not None:
            os.close(marker)
        _update(waiting=-1)
    _update(holding=1)
    try:
        yield
    finally:
        _update(holding=-1)
        for descriptor in descriptors:
            os.close(descriptor)


def stalled_seconds():
    """Seconds in which a run of this process waited for a core while the process held none."""
    with _lock:
        now = clock.monotonic()
        return _state["stalled"] + (0.0 if _state["since"] is None else now - _state["since"])
