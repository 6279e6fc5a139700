"""Pixel supply step bench"""

import sys

import numpy as np

from .pixel import INJECTION_IDLE, single_pixel_bench, stop_condition
from .search import SearchError, bisect
from .spice import COLUMN_FIXTURE, BenchError, report, run_bench
from .waveform import hit_response

# steps of the pixel's own rails, with the column's lines and INJ held
STEPS = (0.01, -0.01)
LARGER_STEPS = (0.02, -0.02)
KINDS = ("vdd", "vss")
STEP_TIME = 100e-9
STEP_RISE = 1e-9

# The window covers the slow drift that a step leaves through the
# feedback's low pass, which peaks 4 to 5 us after the step. A 5 ns cap on
# the time step halves the run time against 2 ns.
WINDOW = 8e-6
TIME_STEP = 5e-9

# VSS step against the held sensor return, which IN carries as signal
RETURN_WINDOW = 3e-6
RETURN_TIME_STEP = 2e-9
RETURN_GUESS = 3e-3
RETURN_RESOLUTION = 0.05e-3
RETURN_CEILING = 20e-3
RETURN_RUNS = 12

# a held source may differ from its start by rounding alone
HELD = 10e-6


def supply_step(time, supply, step_time, expected):
    """Size of a rail step measured across step_time, refused unless it is the expected one.

    The step must be within 10% of the expected one, or within 10 uV of zero
    for a rail that is held.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.shape != supply.shape or time.ndim != 1:
        raise BenchError("time and supply must be equal one-dimensional arrays")
    if len(time) < 2 or time[0] >= step_time or time[-1] <= step_time:
        raise BenchError("the supply waveform does not span the step")
    if not np.all(np.isfinite(supply)):
        raise BenchError("the supply waveform holds values that are not finite")
    before = supply[np.searchsorted(time, step_time, side="right") - 1]
    step = float(supply[-1] - before)
    if abs(step - expected) > max(0.1 * abs(expected), HELD):
        raise BenchError(f"the supply stepped {step * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
    return step


def rail_steps(kind, step, return_moves=True):
    """Steps of the pixel's VDD, its VSS and the sensor's return for one step of the given kind."""
    if kind == "vdd":
        return {"supply_step": step, "vss_step": 0.0, "return_step": 0.0}
    if kind == "vss":
        return {"supply_step": 0.0, "vss_step": step, "return_step": step if return_moves else 0.0}
    raise ValueError(f"kind must be 'vdd' or 'vss', not {kind!r}")


def false_hit(response):
    """Whether HIT fired with no charge injected: high before the step, or rising after it."""
    return response.high_before or response.rise is not None


def step_name(kind, step):
    """Figure name of one step, such as vss_up10mv."""
    direction = "up" if step > 0 else "down"
    return f"{kind}_{direction}{abs(step) * 1e3:.0f}mv"


# fixture sources of each rail
RAILS = {"supply_step": "v(vddp)", "vss_step": "v(vssp)", "return_step": "v(ret)"}


def fires_on_step(pixel, kind, step, return_moves=True, stop=False, window=WINDOW, time_step=TIME_STEP):
    """Whether HIT fires when a rail of the pixel steps, with no charge injected.

    stop ends the run once HIT rises after the step.
    """
    steps = rail_steps(kind, step, return_moves)
    params = dict(pixel.params, step_time=STEP_TIME, step_rise=STEP_RISE, **steps)
    body = list(INJECTION_IDLE)
    vectors = ["v(hit)"] + list(RAILS.values())
    control = ["save " + " ".join(vectors)]
    if stop:
        control += stop_condition("rise", 0.5 * pixel.vdd, after=STEP_TIME + STEP_RISE)
    control.append(f"tran {time_step:.6g} {STEP_TIME + window:.6g}")
    held = "" if return_moves or kind != "vss" else ", return held"
    waves, _ = pixel.simulator.run(f"{kind} step {step * 1e3:+.2f} mV{held}", params, body, control, vectors)

    # check every rail against the step asked for
    for name, vector in RAILS.items():
        supply_step(waves["time"], waves[vector], STEP_TIME, steps[name])

    # time HIT from the rail step, since no charge is injected
    still = np.zeros_like(waves["time"])
    fired = false_hit(hit_response(waves["time"], waves["v(hit)"], still, pixel.vdd, STEP_TIME))
    report(f"  {pixel.name} run {pixel.runs}: {kind} step {step * 1e3:+.2f} mV{held} {'fires' if fired else 'quiet'}")
    return fired


def count_false_hits(pixel, figures, steps):
    """Step each rail kind by each step, print every result and return the count of firings."""
    count = 0
    for kind in KINDS:
        for step in steps:
            fired = fires_on_step(pixel, kind, step, stop=True)
            figures.add(step_name(kind, step), fired, 0)
            count += fired
    return count


def return_step_limit(fires, guess=RETURN_GUESS, resolution=RETURN_RESOLUTION, ceiling=RETURN_CEILING, runs=RETURN_RUNS):
    """Smallest positive step that fires(step) finds firing, from a quiet zero and a guessed upper end."""
    try:
        _, high = bisect(fires, 0.0, guess, resolution, 0.0, ceiling, known=(True, False), limit=runs)
    except SearchError as error:
        raise BenchError(f"the VSS step against the held return found no firing step: {error}") from None
    return high


def measure_supply(pixel, figures):
    """Tune the pixel to 1 ke-, count HIT firings on steps of its rails, and find the VSS step against the return that fires."""
    dvth, threshold = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_e", threshold, 1)

    # count firings at the row's steps, then at the larger ones
    false_hits = count_false_hits(pixel, figures, STEPS)
    false_hits_larger = count_false_hits(pixel, figures, LARGER_STEPS)
    figures.add("false_hits", false_hits, 0)
    figures.add(f"false_hits_{LARGER_STEPS[0] * 1e3:.0f}mv", false_hits_larger, 0)

    # A rising VSS moves IN with it while the return stays, so the detector
    # carries Cdet times the step as signal, the sign of electrons.
    limit = return_step_limit(
        lambda step: fires_on_step(
            pixel, "vss", step, return_moves=False, stop=True, window=RETURN_WINDOW, time_step=RETURN_TIME_STEP
        )
    )
    figures.add("vss_return_step_1ke_mv", limit * 1e3, 3)
    return false_hits


bench = single_pixel_bench("supply", measure_supply, fixture=COLUMN_FIXTURE)


if __name__ == "__main__":
    sys.exit(run_bench("supply", bench))
