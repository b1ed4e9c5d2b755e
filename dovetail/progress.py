"""Runs done of runs planned, for the long characterisations, fits and studies: a bar on a terminal,
and a plain line at every tenth of the runs in a log."""

import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, wait

WIDTH = 30


class Progress:
    def __init__(self, planned, what, stream=None):
        if planned < 0:
            raise ValueError(f"{what}: {planned} runs planned")
        self.planned = planned
        self.what = what
        self.done = 0
        self.stream = sys.stderr if stream is None else stream
        self.terminal = bool(getattr(self.stream, "isatty", lambda: False)())
        self.lock = threading.Lock()
        self.marks = sorted({-(-planned * tenth // 10) for tenth in range(1, 11)})

    def step(self, count=1):
        with self.lock:
            before, self.done = self.done, self.done + count
            if self.done > self.planned:
                raise ValueError(f"{self.what}: {self.done} runs done of {self.planned} planned")
            if self.terminal:
                self._bar()
            else:
                for mark in self.marks:
                    if before < mark <= self.done:
                        self._line()
                        break

    def end(self):
        """Ends a bar that stopped short, so that what is written next starts on its own line."""
        with self.lock:
            if self.terminal and 0 < self.done < self.planned:
                self.stream.write("\n")
                self.stream.flush()

    def _bar(self):
        filled = WIDTH * self.done // self.planned if self.planned else WIDTH
        end = "\n" if self.done == self.planned else ""
        self.stream.write(f"\r{self.what} [{'#' * filled}{'.' * (WIDTH - filled)}] "
                          f"{self.done}/{self.planned}{end}")
        self.stream.flush()

    def _line(self):
        self.stream.write(f"{self.what}: {self.done} of {self.planned} runs done\n")
        self.stream.flush()


def follow(futures, what, stream=None):
    """Counts each of the futures as it ends, in whatever order; a cancelled one is not counted."""
    futures = list(futures)
    progress = Progress(len(futures), what, stream)
    for future in futures:
        future.add_done_callback(lambda finished: finished.cancelled() or progress.step())
    return progress


def run_all(pool, function, items, what, stream=None):
    """function over items on the pool, results in the items' order, counting each run as it ends.
    The first run that raises cancels those not yet started and is raised here."""
    items = list(items)
    futures = [pool.submit(function, item) for item in items]
    progress = follow(futures, what, stream)
    _, pending = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in futures
              if future.done() and not future.cancelled() and future.exception() is not None]
    if failed:
        for future in pending:
            future.cancel()

        # Let the runs already started finish before raising, so that no bar is drawn after the error.
        wait(futures)
        progress.end()
        raise failed[0].exception()
    return [future.result() for future in futures]
