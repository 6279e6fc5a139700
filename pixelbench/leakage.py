"""Leakage bench"""

import sys

from .pixel import single_pixel_bench
from .search import leakage_shift
from .spice import run_bench

LEAKAGE = 10e-9
TOT_CHARGE = 10000.0
SHIFT_GUESS = 200.0


def measure_leakage(pixel, figures):
    """Tune the pixel to 1 ke- without leakage and return the threshold shift that leakage causes."""
    dvth, dry = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_e", dry, 1)

    # repeat the threshold with the detector leaking
    leaky = pixel.threshold(dry - SHIFT_GUESS, dry + SHIFT_GUESS, ileak=LEAKAGE)
    figures.add("threshold_leakage_e", leaky, 1)
    shift = leakage_shift(leaky, dry)
    figures.add("threshold_shift_e", shift, 1)

    # measure ToT at 10 ke- both ways
    figures.add("tot_10ke_ns", pixel.time_over_threshold(TOT_CHARGE) * 1e9, 2)
    figures.add("tot_10ke_leakage_ns", pixel.time_over_threshold(TOT_CHARGE, ileak=LEAKAGE) * 1e9, 2)
    return shift


bench = single_pixel_bench("leakage", measure_leakage)


if __name__ == "__main__":
    sys.exit(run_bench("leakage", bench))
