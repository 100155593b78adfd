"""Table indices, their limits, and the choice of the slowest side state at each point."""

from dataclasses import dataclass

# Index limits
# The run windows hold a ramp of up to 2 ns of slew and a settled output after it; past
# that the vector lengths no longer cover the edge. Loads stop where gd8_inv_1 at ss would
# need longer than a window to settle.
SLEW_RANGE_NS = (0.005, 2.0)
LOAD_RANGE_PF = (0.0001, 0.2)

DELAY_SLEWS_NS = (0.01, 0.05, 0.2, 0.6, 1.5)
DELAY_LOADS_PF = (0.0005, 0.003, 0.01, 0.03, 0.08)
CONSTRAINT_SLEWS_NS = (0.05, 0.6)


class TableError(Exception):
    pass


def check_index(values, name, bounds):
    values = tuple(float(value) for value in values)
    if not values:
        raise TableError(f"{name} index is empty")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{name} index {values} is not increasing")
    low, high = bounds
    outside = [value for value in values if not low <= value <= high]
    if outside:
        raise TableError(f"{name} index value {outside[0]:g} is outside {low:g} to {high:g}")
    return values


@dataclass(frozen=True)
class Grid:
    slews: tuple = DELAY_SLEWS_NS
    loads: tuple = DELAY_LOADS_PF

    def __post_init__(self):
        object.__setattr__(self, "slews", check_index(self.slews, "slew", SLEW_RANGE_NS))
        object.__setattr__(self, "loads", check_index(self.loads, "load", LOAD_RANGE_PF))

    def points(self):
        return [(i, j, slew, load) for i, slew in enumerate(self.slews) for j, load in enumerate(self.loads)]


@dataclass(frozen=True)
class ConstraintGrid:
    constrained: tuple = CONSTRAINT_SLEWS_NS
    related: tuple = CONSTRAINT_SLEWS_NS

    def __post_init__(self):
        object.__setattr__(self, "constrained", check_index(self.constrained, "constrained slew", SLEW_RANGE_NS))
        object.__setattr__(self, "related", check_index(self.related, "related slew", SLEW_RANGE_NS))


def slowest(candidates):
    """The measurement with the greatest delay; ties keep the first."""
    if not candidates:
        raise TableError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best
