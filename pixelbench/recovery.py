"""Recovery after a large hit"""

import sys

import numpy as np

from .pixel import DECISION_STEP, INJECTION_TIME, LONGEST_WINDOW, Pixel, stop_condition
from .search import describe, patiently
from .spice import BenchError, Setup, report, run_bench
from .waveform import hit_response

HIT_CHARGE = 20000.0
DELAYS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6)
TOT_CHARGE = 2000.0

# bracket guesses, in electrons
REFERENCE_SPREAD = 30.0
SHIFT_GUESS = 400.0

# Between the hit and the test charge the step is left to the error control,
# within GAP_STEP. After the test charge a breakpoint every
# step/TICK_FRACTION holds the step under the given one, because ngspice
# restarts at a tenth of the spacing or less after each breakpoint and at
# most doubles the step. A global 2 ns limit took 106 s of CPU for one 50 us
# run at tt, and a 100 ns gap limit 6 s, with HIT's rise within 25 ps of it,
# but that limit stalled one ToT run at ss_cold with "timestep too small".
GAP_STEP = 20e-9
TICK_FRACTION = 0.4


def ticks(start, span, step):
    """Breakpoint times from start over at least span, spaced to hold the time step under step."""
    spacing = step / TICK_FRACTION
    count = int(np.ceil(span / spacing - 1e-9))
    return start + spacing * np.arange(count + 1)


def tick_source(times, per_line=16):
    """A source on its own node that only places breakpoints at the given times."""
    points = [f"{time:.9g} {index % 2}" for index, time in enumerate(times)]
    lines = [" ".join(points[start:start + per_line]) for start in range(0, len(points), per_line)]
    return ["VTICK tick 0 PWL(" + lines[0]] + ["+ " + line for line in lines[1:]] + ["+ )", "RTICK tick 0 1k"]


def injection_source():
    """INJ resting high, falling by the hit at thit and by the test charge at tinj, and never returning."""
    hit_level = "{vinj_rest - hit_charge*qe/cinj}"
    test_level = "{vinj_rest - (hit_charge + qinj)*qe/cinj}"
    return [
        f"VINJ inj_src 0 PWL(0 {{vinj_rest}} {{thit}} {{vinj_rest}} {{thit+1n}} {hit_level}"
        f" {{tinj}} {hit_level} {{tinj+1n}} {test_level})",
        "RINJ inj_src inj 50",
    ]


def after_hit(time, hit, inj, vdd, hit_time, injection_time):
    """HIT's response to the test charge at injection_time, once the hit at hit_time has fired and ended."""
    time = np.asarray(time, dtype=float)
    hit = np.asarray(hit, dtype=float)
    inj = np.asarray(inj, dtype=float)
    if time[-1] < injection_time:
        raise BenchError(f"the run ended at {time[-1]:.4g} s, before the test charge")

    # check the hit on its own stretch
    before = time <= injection_time
    first = hit_response(time[before], hit[before], inj[before], vdd, hit_time)
    if first.high_before:
        raise BenchError("HIT rests high before the hit")
    if first.rise is None:
        raise BenchError("HIT did not fire on the hit")
    if first.fall is None:
        raise BenchError("HIT is still high from the hit when the test charge arrives")

    # measure the test charge from the end of the hit's pulse
    after = time > first.fall
    return hit_response(time[after], hit[after], inj[after], vdd, injection_time)


class RecoveryPixel(Pixel):
    """The pixel with a hit of hit_charge injected hit_delay ahead of every test charge.

    With hit_delay 0 the plain fixture runs, which the dVTH search uses.
    With a delay and no charge the same deck as after a hit runs, for the
    threshold with no hit before it.
    """

    def __init__(self, setup, name, **params):
        super().__init__(setup, name, hit_charge=0.0, hit_delay=0.0, **params)

    def respond(self, charge, stop=None, window=None, step=DECISION_STEP, **overrides):
        params = dict(self.params, **overrides)
        if not params["hit_delay"]:
            return super().respond(charge, stop=stop, window=window, step=step, **overrides)
        window = self.window if window is None else window
        injection_time = INJECTION_TIME + params["hit_delay"]
        params.update(qinj=charge, thit=INJECTION_TIME, tinj=injection_time)

        # The test charge and its breakpoints. The tighter tolerances are
        # those of the start-up run, because the bias lines stalled two runs
        # of the drawn pixel with "timestep too small" at the default ones.
        body = injection_source() + tick_source(ticks(injection_time, window, step))
        body.append(".options abstol=1e-13 chgtol=1e-16")
        control = ["save v(hit) v(inj)"] + stop_condition(stop, 0.5 * self.vdd, injection_time)
        control.append(f"tran {GAP_STEP:.6g} {injection_time + window:.9g}")

        title = f"{self.name} {charge:.0f} e- {describe(params)}"
        waves, _ = self.simulator.run(title, params, body, control, ["v(hit)", "v(inj)"])
        time, hit, inj = waves["time"], waves["v(hit)"], waves["v(inj)"]
        if params["hit_charge"]:
            return after_hit(time, hit, inj, self.vdd, INJECTION_TIME, injection_time)
        return hit_response(time, hit, inj, self.vdd, injection_time)


def delay_label(delay):
    return f"{delay * 1e6:.0f}us"


def measure_recovery(pixel, figures):
    """Tune the pixel to 1 ke-, then measure its threshold and the ToT of 2 ke- at each delay after 20 ke-."""
    figures.add("hit_e", HIT_CHARGE, 0)
    dvth, tuned = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_tuned_e", tuned, 1)

    # measure the reference in the same deck, with no hit
    quiet = {"hit_charge": 0.0, "hit_delay": DELAYS[0]}
    reference = pixel.threshold(tuned - REFERENCE_SPREAD, tuned + REFERENCE_SPREAD, **quiet)
    figures.add("threshold_e", reference, 1)
    figures.add("tot_2ke_ns", pixel.time_over_threshold(TOT_CHARGE, **quiet) * 1e9, 2)

    # step through the delays, each bracket taken from the delay before
    low, high = reference, reference + SHIFT_GUESS
    shifts = []
    for delay in DELAYS:
        label = delay_label(delay)
        report(f"{pixel.name}: {HIT_CHARGE:.0f} e- then a test charge {label} later")
        after = {"hit_charge": HIT_CHARGE, "hit_delay": delay}
        threshold = pixel.threshold(low, high, **after)
        figures.add(f"threshold_{label}_e", threshold, 1)
        figures.add(f"shift_{label}_e", threshold - reference, 1)
        shifts.append(threshold - reference)
        figures.add(f"tot_2ke_{label}_ns", pixel.time_over_threshold(TOT_CHARGE, **after) * 1e9, 2)
        low, high = min(reference, threshold) - REFERENCE_SPREAD, max(reference, threshold) + REFERENCE_SPREAD
    return shifts


def bench(figures):
    pixel = RecoveryPixel(Setup.from_environment(), "recovery")
    patiently(pixel, lambda attempt: measure_recovery(pixel, attempt), LONGEST_WINDOW, figures)
    figures.add("pixel_extracted", pixel.simulator.extracted, 0)
    figures.add("transients", pixel.runs, 0)
    figures.add("cpu_s", pixel.cpu, 1)


if __name__ == "__main__":
    sys.exit(run_bench("recovery", bench))
