"""The cap on simulations that run at once"""

import threading
import time

import pytest

from benchlib import slots


def test_without_the_folder_there_is_no_cap(monkeypatch):
    monkeypatch.delenv(slots.ENVIRONMENT, raising=False)
    with slots.slot() as first, slots.slot() as second:
        assert (first, second) == (None, None)


def test_a_full_folder_makes_the_next_run_wait(tmp_path, monkeypatch):
    monkeypatch.setenv(slots.ENVIRONMENT, str(tmp_path))
    monkeypatch.setenv(slots.COUNT, "2")
    order = []
    started = threading.Event()

    def hold(name, seconds):
        with slots.slot() as index:
            order.append((name, "in", index))
            started.set()
            time.sleep(seconds)
            order.append((name, "out", index))

    first = threading.Thread(target=hold, args=("a", 0.6))
    second = threading.Thread(target=hold, args=("b", 0.6))
    first.start()
    second.start()
    time.sleep(0.2)
    with slots.slot() as index:
        order.append(("c", "in", index))
    first.join()
    second.join()

    # c took a slot only after a or b gave theirs back, and took the one given back
    c = order.index(("c", "in", index))
    freed = [entry for entry in order[:c] if entry[1] == "out"]
    assert freed and freed[0][2] == index
    assert {entry[2] for entry in order if entry[1] == "in"} == {0, 1}


def test_a_slot_is_given_back_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv(slots.ENVIRONMENT, str(tmp_path))
    monkeypatch.setenv(slots.COUNT, "1")
    with pytest.raises(RuntimeError):
        with slots.slot():
            raise RuntimeError("run failed")
    with slots.slot() as index:
        assert index == 0


def test_a_count_below_one_fails(monkeypatch):
    monkeypatch.setenv(slots.COUNT, "0")
    with pytest.raises(ValueError):
        slots.count()
