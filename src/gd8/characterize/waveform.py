"""Crossings, delays, slews and charges on sampled waveforms."""

from dataclasses import dataclass


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    delay: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8

    def __post_init__(self):
        if not 0 < self.slew_lower < self.delay < self.slew_upper < 1:
            raise MeasureError(f"thresholds out of order: {self}")

    @property
    def slew_share(self):
        return self.slew_upper - self.slew_lower


def ramp_time(slew, thresholds):
    """Full rail-to-rail time of a straight ramp whose threshold-to-threshold time is slew."""
    if slew <= 0:
        raise MeasureError(f"slew {slew} is not positive")
    return slew / thresholds.slew_share


def crossing(times, values, level, rising, start=0.0, stop=None):
    """First time at or after start where values cross level in the given direction."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs at least two samples and equal lengths")
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start:
            continue
        if stop is not None and t0 > stop:
            break
        v0, v1 = values[index - 1], values[index]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at >= start and (stop is None or at <= stop):
                return at
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} V between {start:.4g} s and {stop} s")


def delay_and_slew(times, source, output, vdd, input_rising, output_rising, start, stop, thresholds):
    """Delay from the input's delay threshold to the output's, and the output's slew."""
    t_in = crossing(times, source, thresholds.delay * vdd, input_rising, start, stop)
    t_out = crossing(times, output, thresholds.delay * vdd, output_rising, t_in, stop)
    first, second = (thresholds.slew_lower, thresholds.slew_upper) if output_rising else \
        (thresholds.slew_upper, thresholds.slew_lower)
    t_first = crossing(times, output, first * vdd, output_rising, start, stop)
    t_second = crossing(times, output, second * vdd, output_rising, t_first, stop)
    return t_out - t_in, t_second - t_first


def integral(times, values, start, stop):
    """Trapezoidal integral of values between start and stop, which must lie inside the samples."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("an integral needs at least two samples and equal lengths")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the samples "
                           f"{times[0]:.4g} to {times[-1]:.4g} s")
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        v0, v1 = values[index - 1], values[index]
        a, b = max(t0, start), min(t1, stop)
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        total += 0.5 * (va + vb) * (b - a)
    return total


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the samples")
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]
