"""Time walk bench"""

import sys

from .pixel import single_pixel_bench
from .spice import run_bench

SMALL_CHARGE = 1500.0
LARGE_CHARGE = 20000.0
THRESHOLD_GUESS = 300.0


def measure_walk(pixel, figures):
    """Tune the pixel to 1 ke- and return the time walk in seconds.

    A pixel whose rails sit inside the foot's first reports its threshold
    at the global setting that a pixel at the foot needs, which is the
    setting that it shares in a column.
    """
    drop = pixel.rail_drop
    if drop:
        pixel.params["rail_drop"] = 0.0
        foot_dvth, _ = pixel.tune(verify=False)
        pixel.params["rail_drop"] = drop
        shared = pixel.threshold(1000.0 - THRESHOLD_GUESS, 1000.0 + THRESHOLD_GUESS, dvth=foot_dvth)
        figures.add("foot_dvth_mv", foot_dvth * 1e3, 4)
        figures.add("threshold_at_foot_dvth_e", shared, 1)

    dvth, threshold = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_e", threshold, 1)

    # time a small and a large hit
    small = pixel.delay(SMALL_CHARGE)
    figures.add("delay_1500_ns", small * 1e9, 3)
    large = pixel.delay(LARGE_CHARGE)
    figures.add("delay_20000_ns", large * 1e9, 3)
    walk = small - large
    figures.add("time_walk_ns", walk * 1e9, 3)
    return walk


bench = single_pixel_bench("walk", measure_walk)


if __name__ == "__main__":
    sys.exit(run_bench("walk", bench))
