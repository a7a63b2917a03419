"""The model bench's parts run two at a time, each after the parts it needs, errors handed on."""

import threading
import time

import pytest

from kettle.jobs import Jobs


def test_order_and_limit():
    running, most, lock, ended = [0], [0], threading.Lock(), []

    def part(name, seconds=0.05):
        def body():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(seconds)
            with lock:
                running[0] -= 1
                ended.append(name)
            return name
        return body

    jobs = Jobs(2)
    try:
        jobs.add("a", part("a", 0.2))
        jobs.add("b", part("b"))
        jobs.add("c", part("c"), after=("a",))
        jobs.add("d", part("d"))
        jobs.add("e", part("e"))
        assert jobs.get("c") == "c"
        assert jobs.get("e") == "e"
    finally:
        jobs.close()
    assert most[0] == 2
    assert ended.index("c") > ended.index("a")
    assert ended.index("b") < ended.index("d")      # ready parts start in the order they were added


def test_error_handed_on():
    def fails():
        raise ValueError("garbled input")

    jobs = Jobs(2)
    try:
        jobs.add("first", fails)
        jobs.add("second", lambda: 1, after=("first",))
        jobs.add("other", lambda: 2)
        with pytest.raises(ValueError, match="garbled"):
            jobs.get("second")
        assert jobs.get("other") == 2
        with pytest.raises(ValueError):
            jobs.add("other", lambda: 3)
    finally:
        jobs.close()


def test_closed_part_never_runs():
    jobs = Jobs(1)
    jobs.add("slow", lambda: time.sleep(0.1))
    jobs.add("later", lambda: 1)
    jobs.close()
    with pytest.raises(RuntimeError, match="never ran"):
        jobs.get("later")
