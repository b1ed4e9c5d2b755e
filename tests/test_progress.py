import io
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from dovetail.progress import Progress, follow, run_all


class Terminal(io.StringIO):
    def isatty(self):
        return True


def lines(planned):
    log = io.StringIO()
    progress = Progress(planned, "lib", log)
    for _ in range(planned):
        progress.step()
    return log.getvalue().splitlines()


def test_a_log_gets_a_line_at_every_tenth():
    found = lines(336)
    assert len(found) == 10
    assert found[0] == "lib: 34 of 336 runs done"
    assert found[-1] == "lib: 336 of 336 runs done"


def test_fewer_runs_than_ten_print_each():
    assert lines(3) == [f"lib: {done} of 3 runs done" for done in (1, 2, 3)]


def test_a_terminal_gets_a_bar_that_ends_its_line():
    screen = Terminal()
    progress = Progress(4, "fit", screen)
    for _ in range(4):
        progress.step()
    text = screen.getvalue()
    assert text.count("\r") == 4 and text.endswith("4/4\n")
    assert "[" + "#" * 30 + "]" in text


def test_more_runs_than_planned_fail():
    progress = Progress(2, "lib", io.StringIO())
    progress.step(2)
    with pytest.raises(ValueError, match="3 runs done of 2"):
        progress.step()


def test_results_keep_the_items_order():
    log = io.StringIO()
    with ThreadPoolExecutor(max_workers=4) as pool:
        assert run_all(pool, lambda value: value * value, range(20), "squares", log) == \
            [value * value for value in range(20)]
    assert log.getvalue().splitlines()[-1] == "squares: 20 of 20 runs done"


def test_a_failed_run_is_raised():
    def run(value):
        if value == 5:
            raise RuntimeError("run 5 failed")
        return value

    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(RuntimeError, match="run 5 failed"):
            run_all(pool, run, range(50), "runs", io.StringIO())


def test_a_bar_that_stops_short_ends_its_line():
    screen = Terminal()
    progress = Progress(4, "fit", screen)
    progress.end()
    assert screen.getvalue() == ""
    progress.step(2)
    progress.end()
    assert screen.getvalue().endswith("2/4\n")


def test_a_finished_bar_or_a_log_gets_nothing_at_the_end():
    screen = Terminal()
    progress = Progress(2, "fit", screen)
    progress.step(2)
    progress.end()
    assert screen.getvalue().count("\n") == 1

    log = io.StringIO()
    progress = Progress(4, "fit", log)
    progress.step()
    progress.end()
    assert log.getvalue() == "fit: 1 of 4 runs done\n"


def test_follow_counts_futures_but_not_cancelled_ones():
    log = io.StringIO()
    release = threading.Event()
    with ThreadPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(release.wait) for _ in range(3)]
        progress = follow(futures, "runs", log)
        assert futures[2].cancel()
        release.set()
    assert progress.done == 2
    assert log.getvalue().splitlines() == ["runs: 1 of 3 runs done", "runs: 2 of 3 runs done"]


def test_a_failed_run_waits_for_the_runs_started_and_ends_the_bar():
    screen = Terminal()
    started = threading.Event()
    ran, finished = [], []

    def run(value):
        ran.append(value)
        if value == 0:
            started.wait()
            raise RuntimeError("run 0 failed")
        if value == 1:
            started.set()
            time.sleep(0.2)
            finished.append(value)
        return value

    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(RuntimeError, match="run 0 failed"):
            run_all(pool, run, range(10), "runs", screen)
        assert finished == [1]
        assert screen.getvalue().endswith(f" {len(ran)}/10\n")
