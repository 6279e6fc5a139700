"""Edge and pulse measurements on sampled waveforms"""

from dataclasses import dataclass

import numpy as np

from .spice import BenchError


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation.

    edge is 'rise' or 'fall'. A sample sitting exactly on the level counts
    as above it, so a waveform that touches the level and turns back is not
    a crossing.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise BenchError("time and value must be equal one-dimensional arrays")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # interpolate between the samples on both sides
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def step_midpoint(time, value, after):
    """Time of the 50% point of the one step that starts after the given time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = value[np.searchsorted(time, after, side="right") - 1] if after > time[0] else value[0]
    final = value[-1]
    if abs(final - start) < 1e-9:
        raise BenchError("the injection step is missing from the waveform")
    edge = "rise" if final > start else "fall"
    found = crossings(time, value, 0.5 * (start + final), edge)
    found = found[found > after]
    if len(found) != 1:
        raise BenchError(f"expected one injection edge, found {len(found)}")
    return float(found[0])


@dataclass
class HitResponse:
    """What HIT did around one injection."""

    high_before: bool
    rise: float | None
    fall: float | None
    step: float
    end: float

    @property
    def delay(self):
        """From the injection's 50% point to HIT's rising 50% crossing."""
        if self.rise is None:
            raise BenchError("HIT did not rise, so it has no delay")
        return self.rise - self.step

    @property
    def time_over_threshold(self):
        if self.rise is None:
            raise BenchError("HIT did not rise, so it has no time over threshold")
        if self.fall is None:
            raise BenchError(f"HIT rose at {self.rise:.4g} s and was still high at {self.end:.4g} s")
        return self.fall - self.rise


def hit_response(time, hit, inj, vdd, injection_time):
    """Measure HIT against the injection that starts at injection_time.

    A run that a stop condition ended before the injection yields only the
    resting level, with the step placed at injection_time.
    """
    time = np.asarray(time, dtype=float)
    hit = np.asarray(hit, dtype=float)
    if len(time) < 1:
        raise BenchError("empty waveform")
    level = 0.5 * vdd

    # read the resting level just before the injection
    resting = hit[: np.searchsorted(time, injection_time, side="right")]
    high_before = bool(resting[-1] >= level) if len(resting) else bool(hit[0] >= level)
    if len(resting) and np.any((resting >= level) != high_before):
        raise BenchError("HIT changed state before the injection")
    if time[-1] <= injection_time:
        return HitResponse(high_before, None, None, injection_time, float(time[-1]))

    # find the first edges after the injection, timed from its midpoint unless no charge was injected
    still = np.ptp(np.asarray(inj, dtype=float)[time >= injection_time]) < 1e-9
    step = injection_time if still else step_midpoint(time, inj, injection_time)
    rises = crossings(time, hit, level, "rise")
    rises = rises[rises > injection_time]
    rise = float(rises[0]) if len(rises) else None
    falls = crossings(time, hit, level, "fall")
    falls = falls[falls > (rise if rise is not None else injection_time)]
    fall = float(falls[0]) if len(falls) else None
    return HitResponse(high_before, rise, fall, step, float(time[-1]))
