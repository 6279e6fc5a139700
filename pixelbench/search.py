"""Threshold, global threshold and trim code searches"""

import math

from .spice import BenchError, Figures, report

# charge search, in electrons
RESOLUTION = 10.0
TARGET = 1000.0
TOLERANCE = 20.0

# Global threshold search, in volts. Start below zero, where HIT rests
# firmly high, because Newton can miss the comparator's balance at zero.
DVTH_LOW = -5e-3
DVTH_HIGH = 0.05
DVTH_STEP = 0.25e-3


class SearchError(BenchError):
    """A search that cannot bracket or reach its target."""


class LateDecision(SearchError):
    """HIT switched so late that a quiet run of the same length cannot be trusted.

    fires tells what the late run itself showed.
    """

    def __init__(self, message, fires=None):
        super().__init__(message)
        self.fires = fires


class BelowFloor(SearchError):
    """The test is already true at the lowest value allowed."""


class AboveCeiling(SearchError):
    """The test is still false at the highest value allowed."""


def bisect(above, low, high, resolution, floor, ceiling, known=(False, False), limit=60):
    """Bracket the point where the monotonic test above(x) turns true and narrow it.

    above(x) must be false below the point and true above it. An end of the
    starting bracket that is not known is a guess, tested as soon as the
    first halving leans on it. A wrong guess moves the bracket out by a
    doubling span, never past floor or ceiling. Returns (low, high) with
    above(low) false, above(high) true and high - low <= resolution.
    """
    if not floor <= low < high <= ceiling:
        raise ValueError(f"bracket {low}..{high} outside {floor}..{ceiling}")
    low_known, high_known = known
    span = high - low
    tests = 0

    def test(value):
        nonlocal tests
        tests += 1
        if tests > limit:
            raise SearchError(f"no result after {limit} tests, last bracket {low:g}..{high:g}")
        return above(value)

    while True:
        # confirm a guessed end once the other end is known
        if high_known and not low_known:
            low_known = True
            while test(low):
                if low <= floor:
                    raise BelowFloor(f"the test is already true at the floor {floor:g}")
                high = low
                low = max(floor, low - span)
                span *= 2
        if low_known and not high_known:
            high_known = True
            while not test(high):
                if high >= ceiling:
                    raise AboveCeiling(f"the test is still false at the ceiling {ceiling:g}")
                low = high
                high = min(ceiling, high + span)
                span *= 2
        if high - low <= resolution and low_known and high_known:
            return low, high

        # halve the bracket
        middle = 0.5 * (low + high)
        if test(middle):
            high, high_known = middle, True
        else:
            low, low_known = middle, True


def find_threshold(fires, low, high, resolution=10.0, floor=-5000.0, ceiling=40000.0, known=(False, False)):
    """Charge at which fires(charge) first turns true, as the middle of a bracket of the given width.

    The guessed bracket is pulled inside floor and ceiling first. known
    marks ends that are already tested.
    """
    if not low < high:
        raise ValueError(f"bracket {low}..{high} is empty")
    low = min(max(low, floor), ceiling - resolution)
    high = max(min(high, ceiling), low + resolution)
    try:
        low, high = bisect(fires, low, high, resolution, floor, ceiling, known)
    except BelowFloor:
        raise BelowFloor(f"HIT fires even at {floor:g} e-, so the threshold lies below that") from None
    except AboveCeiling:
        raise AboveCeiling(f"HIT stays quiet up to {ceiling:g} e-") from None
    return 0.5 * (low + high)


def find_setting(fires_at_target, threshold_at, target, low, high, step, tolerance, limit=6):
    """Global threshold setting whose threshold lies within tolerance of target.

    fires_at_target(setting) tells whether the pixel fires at the target
    charge, which is true below the wanted setting since a higher setting
    raises the threshold. threshold_at(setting, low, high) measures the
    threshold with a bracket guess. The setting is bisected down to step,
    the threshold is measured in the middle, and the step is halved while
    that threshold misses. Returns (setting, threshold). Without
    threshold_at the middle of the first narrow bracket is returned, with
    no threshold.
    """
    floor, ceiling = low - 10 * (high - low), high + 10 * (high - low)
    known = (False, False)
    for _ in range(limit):
        try:
            low, high = bisect(lambda setting: not fires_at_target(setting), low, high, step, floor, ceiling, known)
        except BelowFloor:
            raise BelowFloor(f"HIT stays quiet at {target:g} e- even with the setting at {floor:g}") from None
        except AboveCeiling:
            raise AboveCeiling(f"HIT fires at {target:g} e- even with the setting at {ceiling:g}") from None
        known = (True, True)
        setting = 0.5 * (low + high)
        if threshold_at is None:
            return setting, None
        threshold = threshold_at(setting, target - 2 * tolerance, target + 2 * tolerance)
        if abs(threshold - target) <= tolerance:
            return setting, threshold
        if threshold > target:
            high = setting
        else:
            low = setting
        step *= 0.5
    raise SearchError(f"no setting within {tolerance:g} of {target:g} after {limit} refinements")


def trim_half_range(threshold_lowest, threshold_highest):
    """Half the threshold span of the trim DAC, positive when a higher code raises the threshold."""
    return 0.5 * (threshold_highest - threshold_lowest)


def search_code(fires, bits=5):
    """Successive approximation of the trim code from the MSB.

    fires(code) tells whether the pixel fires at the target charge with
    that code. A firing pixel sits below the target, so the bit under test
    is kept, since a higher code raises the threshold. The result is the
    highest code whose threshold does not exceed the target.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if fires(trial):
            code = trial
    return code


def leakage_shift(threshold_leaky, threshold_dry):
    """Threshold shift caused by leakage, as a magnitude."""
    return abs(threshold_leaky - threshold_dry)


class PixelSearch:
    """Threshold searches on any pixel that answers decide(charge, params).

    params holds the settings of the pixel (dvth, trim, ileak), and
    overrides change them for one call. Since firing is monotonic in the
    charge, every answer also settles the charges above a firing one and
    below a quiet one, and those are never simulated again.
    """

    name = "pixel"
    rail_drop = 0.0

    def __init__(self, **params):
        self.params = {"dvth": 25e-3, "trim": 16, "ileak": 0.0}
        self.params.update(params)
        self.bounds = {}

    def decide(self, charge, params):
        raise NotImplementedError

    def lengthen(self):
        """Double the decision window and forget what a longer run could overturn.

        A rise after electrons stays a rise, and a fall after holes stays a
        fall, so only those answers are kept.
        """
        self.window *= 2
        self.bounds = {
            key: (quiet if quiet < 0 else -math.inf, firing if firing >= 0 else math.inf)
            for key, (quiet, firing) in self.bounds.items()
        }

    def fires(self, charge, **overrides):
        """Whether HIT fires at the charge, from what is known or from a new run."""
        params = dict(self.params, **overrides)
        key = tuple(sorted(params.items()))
        quiet, firing = self.bounds.get(key, (-math.inf, math.inf))
        if charge >= firing:
            return True
        if charge <= quiet:
            return False
        try:
            result = self.decide(charge, params)
        except LateDecision as late:
            # keep what the late run showed, which a longer run would show too
            if late.fires and charge >= 0:
                self.bounds[key] = (quiet, charge)
            elif late.fires is False and charge < 0:
                self.bounds[key] = (charge, firing)
            raise
        if result:
            firing = charge
        else:
            quiet = charge
        self.bounds[key] = (quiet, firing)
        return result

    def threshold(self, low, high, **overrides):
        """Threshold in electrons, found to RESOLUTION from a guessed bracket."""
        try:
            found = find_threshold(lambda charge: self.fires(charge, **overrides), low, high, RESOLUTION)
        except SearchError as error:
            raise type(error)(f"{self.name} {describe(dict(self.params, **overrides))}: {error}") from None
        report(f"{self.name}: threshold {found:.1f} e- {describe(overrides)}")
        return found

    def tune(self, target=TARGET, tolerance=TOLERANCE, verify=True):
        """Set the global threshold for the target charge, and return it with the threshold reached.

        Without verify the threshold is not measured and None stands for it.
        """
        setting, threshold = find_setting(
            lambda dvth: self.fires(target, dvth=dvth),
            (lambda dvth, low, high: self.threshold(low, high, dvth=dvth)) if verify else None,
            target, DVTH_LOW, DVTH_HIGH, DVTH_STEP, tolerance,
        )
        self.params["dvth"] = setting
        reached = "unmeasured" if threshold is None else f"{threshold:.1f} e-"
        report(f"{self.name}: dvth {setting * 1e3:.3f} mV, threshold {reached}")
        return setting, threshold


def describe(overrides):
    return " ".join(f"{key} {value:.6g}" for key, value in sorted(overrides.items()))


def patiently(pixel, measure, longest, figures):
    """Run measure(attempt_figures) on the pixel, again with a doubled window while HIT switches late.

    The figures of the attempt that ends, well or not, join figures.
    """
    initial = dict(pixel.params)
    while True:
        attempt = Figures()
        try:
            result = measure(attempt)
        except LateDecision as error:
            if 2 * pixel.window > longest:
                figures.extend(attempt)
                raise
            pixel.lengthen()
            pixel.params = dict(initial)
            report(f"{pixel.name}: {error}; searching again with {pixel.window * 1e9:.0f} ns")
            continue
        except BenchError:
            figures.extend(attempt)
            raise
        figures.extend(attempt)
        return result
