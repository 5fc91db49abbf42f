import threading

import pytest

from joniq import slots


@pytest.fixture
def machine(tmp_path, monkeypatch):
    monkeypatch.setenv("JONIQ_SLOTS", str(tmp_path))
    monkeypatch.setenv("JONIQ_CORES", "8")
    return tmp_path


def test_pools_share_the_cores(machine):
    assert slots.names("loop") == ["loop0", "loop1", "loop2"]
    assert slots.names("shared") == [f"shared{index}" for index in range(5)] + ["loop0", "loop1", "loop2"]
    with pytest.raises(ValueError):
        slots.names("other")


def test_a_held_slot_is_not_taken_twice(machine, monkeypatch):
    monkeypatch.setenv("JONIQ_CORES", "4")
    taken, release, ready = [], threading.Event(), threading.Barrier(3)

    def hold():
        with slots.slot() as name:
            taken.append(name)
            ready.wait()
            release.wait()

    workers = [threading.Thread(target=hold) for _ in range(2)]
    for worker in workers:
        worker.start()
    ready.wait()
    assert len(set(taken)) == 2
    with slots.slot("loop") as name:
        assert name not in taken
    release.set()
    for worker in workers:
        worker.join()


def test_a_thread_runs_nested_runs_on_its_own_slot(machine):
    with slots.slot("loop") as outer:
        with slots.slot() as inner:
            assert inner == outer
    with slots.slot() as again:
        assert again == "shared0"
