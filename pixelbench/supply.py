"""Pixel supply step bench"""

import sys

import numpy as np

from .pixel import single_pixel_bench
from .spice import BenchError, run_bench
from .waveform import hit_response

# a step of the pixel's own supply, the column's bias held
STEPS = (0.01, -0.01)
LARGER_STEPS = (0.02, -0.02)
STEP_TIME = 100e-9
STEP_RISE = 1e-9
WINDOW = 3e-6
TIME_STEP = 2e-9


def supply_step(time, supply, step_time, expected):
    """Size of the supply step measured across step_time, refused unless it is the expected one within 10%."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(time) < 2 or time[0] >= step_time or time[-1] <= step_time:
        raise BenchError("the supply waveform does not span the step")
    before = supply[np.searchsorted(time, step_time, side="right") - 1]
    step = float(supply[-1] - before)
    if abs(step - expected) > 0.1 * abs(expected):
        raise BenchError(f"the supply stepped {step * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
    return step


def false_hit(response):
    """Whether HIT fired with no charge injected: high before the step, or rising after it."""
    return response.high_before or response.rise is not None


def fires_on_step(pixel, step):
    """Whether HIT fires when the pixel's own supply steps by step volts, with no charge injected."""
    params = dict(pixel.params, supply_step=step, step_time=STEP_TIME, step_rise=STEP_RISE)
    body = ["VINJ inj_src 0 {vinj_rest}", "RINJ inj_src inj 50"]
    control = ["save v(hit) v(vddp)", f"tran {TIME_STEP:.6g} {WINDOW:.6g}"]
    vectors = ["v(hit)", "v(vddp)"]
    waves, _ = pixel.simulator.run(f"supply step {step * 1e3:+.0f} mV", params, body, control, vectors)
    supply_step(waves["time"], waves["v(vddp)"], STEP_TIME, step)

    # time HIT from the supply step, since no charge is injected
    still = np.zeros_like(waves["time"])
    return false_hit(hit_response(waves["time"], waves["v(hit)"], still, pixel.vdd, STEP_TIME))


def measure_supply(pixel, figures):
    """Tune the pixel to 1 ke- and count HIT firings when its own supply steps."""
    dvth, threshold = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_e", threshold, 1)

    # count firings at the row's steps, then print the larger steps
    counts = {}
    for steps in (STEPS, LARGER_STEPS):
        for step in steps:
            fired = fires_on_step(pixel, step)
            figures.add(f"fired_{step * 1e3:+.0f}mv".replace("+", "up").replace("-", "down"), fired, 0)
            counts[steps] = counts.get(steps, 0) + fired
    figures.add("false_hits", counts[STEPS], 0)
    figures.add(f"false_hits_{LARGER_STEPS[0] * 1e3:.0f}mv", counts[LARGER_STEPS], 0)
    return counts[STEPS]


bench = single_pixel_bench("supply", measure_supply)


if __name__ == "__main__":
    sys.exit(run_bench("supply", bench))
