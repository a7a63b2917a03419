"""A bench's parts run a few at a time, each once the parts it needs are done (model and noise benches)."""

import threading
import time

from .sim import note

RUNS_AT_ONCE = 2              # ngspice runs side by side, one thread each


class Jobs:
    """Parts of a bench run RUNS_AT_ONCE at a time, each once the parts named in its AFTER are done.

    A part runs at most one ngspice at a time, so no more than RUNS_AT_ONCE run at once. Ready parts
    start in the order they were added. A part whose AFTER failed fails with the same error.
    """

    def __init__(self, workers=RUNS_AT_ONCE):
        self.began = time.monotonic()
        self.waiting, self.results, self.errors, self.minutes = [], {}, {}, {}
        self.changed = threading.Condition()
        self.closed = False
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def add(self, name, function, after=()):
        with self.changed:
            if name in self.results or name in self.errors or any(item[0] == name for item in self.waiting):
                raise ValueError(f"part {name} added twice")
            self.waiting.append((name, function, tuple(after)))
            self.changed.notify_all()
        return name

    def next(self):
        """Index of the first waiting part whose AFTER parts have all ended, or None."""
        for index, (_, _, after) in enumerate(self.waiting):
            if all(other in self.results or other in self.errors for other in after):
                return index
        return None

    def work(self):
        while True:
            with self.changed:
                while not self.closed and self.next() is None:
                    self.changed.wait()
                if self.closed:
                    return
                name, function, after = self.waiting.pop(self.next())
                failed = [self.errors[other] for other in after if other in self.errors]
            began = time.monotonic()
            result, error = None, failed[0] if failed else None
            if error is None:
                try:
                    result = function()
                except BaseException as raised:     # handed to whoever waits for this part
                    error = raised
            with self.changed:
                self.minutes[name] = (time.monotonic() - began) / 60
                if error is None:
                    self.results[name] = result
                else:
                    self.errors[name] = error
                self.changed.notify_all()
            if error is None:
                note(f"{name} done in {self.minutes[name]:.1f} min ({time.monotonic() - self.began:.0f} s)")

    def get(self, name):
        """The result of part NAME, once it is done; its error if it failed."""
        with self.changed:
            while name not in self.results and name not in self.errors:
                if self.closed:
                    raise RuntimeError(f"part {name} never ran")
                self.changed.wait()
            if name in self.errors:
                raise self.errors[name]
            return self.results[name]

    def close(self):
        """No part starts after this; the running ones end."""
        with self.changed:
            self.closed = True
            self.changed.notify_all()
        for thread in self.threads:
            thread.join()
