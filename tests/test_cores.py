"""Core token tests"""

import threading
import time as clock

import pytest

from bench import cores


@pytest.fixture
def one_core(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "folder", lambda: tmp_path)
    monkeypatch.setattr(cores, "count", lambda: 1)
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
    return tmp_path


def test_a_second_run_waits_for_the_only_core(one_core):
    print("one core: the second holder enters only once the first has left, and its wait is counted as stalled")
    order, entered = [], threading.Event()

    def first():
        with cores.held():
            order.append("first in")
            entered.set()
            clock.sleep(0.3)
            order.append("first out")

    thread = threading.Thread(target=first)
    stalled = cores.stalled_seconds()
    thread.start()
    entered.wait(5)
    with cores.held():
        order.append("second in")
    thread.join()
    assert order == ["first in", "first out", "second in"]
    print("the first thread held the core while the second waited, so the process was not stalled")
    assert cores.stalled_seconds() - stalled < 0.05


def test_a_wait_with_no_core_held_is_stalled(one_core):
    import fcntl
    import os
    descriptor = os.open(one_core / "core0", os.O_RDWR | os.O_CREAT)
    fcntl.flock(descriptor, fcntl.LOCK_EX)
    print("another process's hold, here a second descriptor, keeps the core for 0.3 s")
    threading.Timer(0.3, os.close, [descriptor]).start()
    stalled = cores.stalled_seconds()
    with cores.held():
        pass
    assert 0.25 < cores.stalled_seconds() - stalled < 2


def test_a_failed_run_frees_its_core(one_core):
    with pytest.raises(RuntimeError):
        with cores.held():
            raise RuntimeError("ngspice failed")
    started = clock.monotonic()
    with cores.held():
        pass
    assert clock.monotonic() - started < 0.5


def test_the_machine_has_a_core():
    assert cores.count() >= 1


def test_a_run_of_several_threads_holds_as_many_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "folder", lambda: tmp_path)
    monkeypatch.setattr(cores, "count", lambda: 4)
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
    import fcntl
    import os

    def free():
        found = 0
        for index in range(4):
            descriptor = os.open(tmp_path / f"core{index}", os.O_RDWR | os.O_CREAT)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
                found += 1
            except BlockingIOError:
                pass
            os.close(descriptor)
        return found

    with cores.held(3):
        print("a run of three threads leaves one core of four")
        assert free() == 1
    assert free() == 4
    print("a run that asks for more cores than the machine has takes them all")
    with cores.held(9):
        assert free() == 0


def hold_foreign(folder, name):
    """Another holder of a lock file, as another process would hold it."""
    import fcntl
    import os
    descriptor = os.open(folder / name, os.O_RDWR | os.O_CREAT)
    fcntl.flock(descriptor, fcntl.LOCK_EX)
    return descriptor


def test_an_urgent_run_takes_the_core_first(one_core):
    import os
    descriptor = hold_foreign(one_core, "core0")
    order = []

    def take(name, urgent):
        with cores.held(urgent=urgent):
            order.append(name)
            clock.sleep(0.05)

    plain = threading.Thread(target=take, args=("plain", False))
    plain.start()
    clock.sleep(0.1)
    urgent = threading.Thread(target=take, args=("urgent", True))
    urgent.start()
    clock.sleep(0.1)
    print("the plain run waited first, but the urgent run takes the freed core before it")
    os.close(descriptor)
    plain.join(5)
    urgent.join(5)
    assert order == ["urgent", "plain"]


def test_several_cores_are_taken_together(tmp_path, monkeypatch):
    import os
    monkeypatch.setattr(cores, "folder", lambda: tmp_path)
    monkeypatch.setattr(cores, "count", lambda: 2)
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
    descriptor = hold_foreign(tmp_path, "core0")
    done, release = [], threading.Event()

    def flow():
        with cores.held(2):
            done.append("flow")
            release.wait(5)

    waiting = threading.Thread(target=flow)
    waiting.start()
    clock.sleep(0.1)
    print("a two-core run waits while one core is taken, and leaves the free one to a one-core run meanwhile")
    with cores.held(1):
        assert done == []
    os.close(descriptor)
    clock.sleep(0.2)
    assert done == ["flow"]
    release.set()
    waiting.join(5)
