"""Bracketed bisection for setup, hold, recovery, removal and pulse width.

A search asks for one trial at a time and is told whether the cell worked there, so that
a driver can run the trials of all points of a table in one ngspice process per step. The
cell must work at every value above its threshold. A search first brackets the threshold
around a start value (the neighbouring point's result), moving the bracket outwards if
needed, then halves it. It has a fixed number of trials and fails if by then the bracket
is not closed to the resolution.
"""

from dataclasses import dataclass

MAX_STEPS = 7
START_HALF_WIDTH_NS = 0.016
RESOLUTION_NS = 0.002


class SearchError(Exception):
    pass


@dataclass
class Bisection:
    centre: float
    half_width: float = START_HALF_WIDTH_NS
    steps: int = MAX_STEPS

    def __post_init__(self):
        if self.half_width <= 0:
            raise SearchError("the start bracket needs a positive width")
        if not 3 <= self.steps <= MAX_STEPS:
            raise SearchError(f"a search has 3 to {MAX_STEPS} trials, not {self.steps}")
        self.low = self.centre - self.half_width
        self.high = self.centre + self.half_width
        self.low_checked = False
        self.high_checked = False
        self.trials = 0
        self.pending = None

    @property
    def bracketed(self):
        return self.low_checked and self.high_checked

    @property
    def done(self):
        return self.trials >= self.steps

    def next_trial(self):
        if self.pending is not None:
            raise SearchError("the last trial has no verdict yet")
        if self.done:
            raise SearchError("the search has used its trials")
        if not self.high_checked:
            self.pending = self.high
        elif not self.low_checked:
            self.pending = self.low
        else:
            self.pending = 0.5 * (self.low + self.high)
        return self.pending

    def report(self, works):
        if self.pending is None:
            raise SearchError("a verdict came with no trial")
        at, self.pending = self.pending, None
        self.trials += 1
        width = self.high - self.low
        if not self.high_checked:
            if works:
                self.high_checked = True
            else:
                self.low, self.high = self.high, self.high + 2 * width
                self.low_checked = True
        elif not self.low_checked:
            if works:
                self.low, self.high = self.low - 2 * width, self.low
            else:
                self.low_checked = True
        elif works:
            self.high = at
        else:
            self.low = at

    def result(self):
        """The least value known to work; refused unless the bracket is closed to the resolution."""
        if not self.bracketed:
            raise SearchError(f"no bracket after {self.trials} trials around {self.centre:g}")
        if self.resolution > RESOLUTION_NS + 1e-12:
            raise SearchError(f"the bracket {self.low:g} to {self.high:g} is still wider than "
                              f"{RESOLUTION_NS:g} after {self.trials} trials")
        return self.high

    @property
    def resolution(self):
        return self.high - self.low


def run(search, works):
    """Drives one search to its end with a plain function, for tests and single points."""
    while not search.done:
        search.report(works(search.next_trial()))
    return search.result()
