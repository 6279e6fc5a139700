"""Trim bench"""

import sys

from .pixel import Pixel
from .search import TARGET, patiently, search_code, trim_half_range
from .spice import BenchError, Setup, cpu_seconds, run_bench

CODES = 32
UNTRIMMED_CODE = 16

# The trim bench runs at the typical corner alone, so quiet runs start out
# cut at 200 ns. A late firing doubles the window for the rest of the
# sample and repeats its searches.
WINDOW = 200e-9
LONGEST_WINDOW = 1.6e-6

# bracket guesses, in electrons
UNTRIMMED_SPREAD = 300.0
HALF_RANGE_LOW = 1000.0
HALF_RANGE_HIGH = 2000.0


class ReversedTrim(BenchError):
    """A higher trim code lowers the threshold."""


def measure_trim(pixel, typical, figures):
    """Thresholds of one pixel untrimmed, at both ends of the DAC and at the code found for TARGET.

    typical is the expected untrimmed threshold, which only centres the
    first bracket.
    """
    untrimmed = pixel.threshold(typical - UNTRIMMED_SPREAD, typical + UNTRIMMED_SPREAD, trim=UNTRIMMED_CODE)
    figures.add("threshold_untrimmed_e", untrimmed, 1)

    # measure both ends of the DAC, the second bracket mirrored about code 16
    lowest = pixel.threshold(untrimmed - HALF_RANGE_HIGH, untrimmed - HALF_RANGE_LOW, trim=0)
    figures.add("threshold_code0_e", lowest, 1)
    mirrored = 2 * untrimmed - lowest
    margin = 0.2 * abs(untrimmed - lowest) + 50
    highest = pixel.threshold(mirrored - margin, mirrored + margin, trim=CODES - 1)
    figures.add("threshold_code31_e", highest, 1)
    half_range = trim_half_range(lowest, highest)
    figures.add("trim_half_range_e", half_range, 1)

    # refuse a DAC that lowers the threshold, which would mislead the code search
    if half_range <= 0:
        raise ReversedTrim(
            f"a higher trim code must raise the threshold, but code 31 gives {highest:.1f} e- "
            f"and code 0 gives {lowest:.1f} e-"
        )

    # search the code from the MSB
    code = search_code(lambda trial: pixel.fires(TARGET, trim=trial))
    figures.add("trim_code", code, 0)

    # measure the threshold at that code, at most about a step under the target
    if code == 0:
        trimmed = lowest
    elif code == CODES - 1:
        trimmed = highest
    else:
        step = 2 * half_range / (CODES - 1)
        trimmed = pixel.threshold(TARGET - 1.25 * step, TARGET, trim=code)
    figures.add("threshold_trimmed_e", trimmed, 1)
    return trimmed


def bench(figures):
    setup = Setup.from_environment()

    # Bisect the global threshold on the pixel without mismatch, the same for
    # every sample, until the 1 ke- crossing lies within DVTH_STEP. Its
    # threshold is not measured, to save transients.
    nominal = Pixel(setup, "nominal", nominal=True, window=WINDOW, trim=UNTRIMMED_CODE)
    dvth, _ = patiently(nominal, lambda attempt: nominal.tune(verify=False), LONGEST_WINDOW, figures)
    figures.add("dvth_mv", dvth * 1e3, 4)

    # measure this sample
    pixel = Pixel(setup, "sample", window=nominal.window, dvth=dvth, trim=UNTRIMMED_CODE)
    patiently(pixel, lambda attempt: measure_trim(pixel, TARGET, attempt), LONGEST_WINDOW, figures)

    figures.add("pixel_extracted", pixel.simulator.extracted, 0)
    runs = nominal.runs + pixel.runs
    figures.add("transients", runs, 0)
    figures.add("cpu_per_transient_s", (nominal.cpu + pixel.cpu) / runs, 2)
    figures.add("cpu_s", cpu_seconds(), 1)


if __name__ == "__main__":
    sys.exit(run_bench("trim", bench))
