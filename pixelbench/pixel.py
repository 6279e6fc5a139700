"""Transient runs of the whole pixel"""

from .search import LateDecision, PixelSearch, describe, patiently
from .spice import PIXEL_FIXTURE, BenchError, Setup, Simulator, report
from .waveform import hit_response

# injection and run lengths
INJECTION_TIME = 10e-9
DECISION_WINDOW = 400e-9
LONGEST_WINDOW = 3.2e-6
PULSE_WINDOWS = (2e-6, 8e-6, 32e-6)

# A run that ends quiet is only trusted while every firing seen by the
# same pixel came well inside the window, since near the threshold the
# comparator is slowest.
LATE_FRACTION = 0.6

# the test charge: INJ falls by qinj electrons in 1 ns at tinj
INJECTION_STEP = (
    "VINJ inj_src 0 PWL(0 {vinj_rest} {tinj} {vinj_rest} {tinj+1n} {vinj_rest - qinj*qe/cinj})",
    "RINJ inj_src inj 50",
)

# INJ held at rest
INJECTION_IDLE = ("VINJ inj_src 0 {vinj_rest}", "RINJ inj_src inj 50")

# largest time steps, coarse for firing decisions and fine for edge timing
DECISION_STEP = 2e-9
TIMING_STEP = 0.5e-9


class Pixel(PixelSearch):
    """The pixel in the shared testbench fixture, one transient per injection."""

    def __init__(self, setup, name, nominal=False, window=DECISION_WINDOW, fixture=PIXEL_FIXTURE, **params):
        super().__init__(**params)
        self.simulator = Simulator(setup, name, nominal, fixture=fixture)
        self.rail_drop = setup.params.get("rail_drop", 0.0)
        self.vdd = setup.vdd
        self.name = name
        self.window = window

    @property
    def runs(self):
        return self.simulator.runs

    @property
    def cpu(self):
        return self.simulator.cpu

    def respond(self, charge, stop=None, window=None, step=TIMING_STEP, **overrides):
        """HIT's response to a test charge of the given electrons (negative for holes).

        stop is 'rise' to end the run once HIT goes high, 'fall' to end it
        once HIT goes low, or None to run the whole window.
        """
        window = self.window if window is None else window
        params = dict(self.params, **overrides)
        params.update(qinj=charge, tinj=INJECTION_TIME)
        body = list(INJECTION_STEP)
        control = ["save v(hit) v(inj)"] + stop_condition(stop, 0.5 * self.vdd)
        control.append(f"tran {step:.6g} {INJECTION_TIME + window:.6g}")

        title = f"{self.name} {charge:.0f} e- {describe(params)}"
        waves, _ = self.simulator.run(title, params, body, control, ["v(hit)", "v(inj)"])
        return hit_response(waves["time"], waves["v(hit)"], waves["v(inj)"], self.vdd, INJECTION_TIME)

    def decide(self, charge, params):
        """Whether HIT is high after the test charge, from one transient."""
        overrides = {key: value for key, value in params.items() if self.params.get(key) != value}
        stop = "rise" if charge >= 0 else "fall"
        response = self.respond(charge, stop=stop, step=DECISION_STEP, **params)
        fires, late = classify(charge, response, self.window)
        if late:
            raise LateDecision(
                f"HIT switched late after {charge:.0f} e- {describe(overrides)}, so a quiet run "
                f"of {self.window * 1e9:.0f} ns cannot be trusted",
                fires,
            )
        state = "fires" if fires else "quiet"
        report(f"  {self.name} run {self.runs}: {charge:8.1f} e- {describe(overrides)} {state}")
        return fires

    def delay(self, charge, **overrides):
        """From the injection's 50% point to HIT's rising 50% crossing."""
        response = self.respond(charge, stop="rise", **overrides)
        if response.high_before:
            raise BenchError(f"HIT rests high before {charge:.0f} e- is injected")
        return response.delay

    def time_over_threshold(self, charge, **overrides):
        """HIT's high time, the run lengthened until HIT has fallen."""
        for window in PULSE_WINDOWS:
            response = self.respond(charge, window=window, **overrides)
            if response.high_before:
                raise BenchError(f"HIT rests high before {charge:.0f} e- is injected")
            if response.rise is None:
                raise BenchError(f"HIT did not fire at {charge:.0f} e-")
            if response.fall is not None:
                return response.time_over_threshold
        raise BenchError(f"HIT still high {window * 1e6:.0f} us after {charge:.0f} e-")


def stop_condition(stop, level, after=None):
    """Control lines that end a run once HIT rises ('rise') or falls ('fall') through level after a time."""
    if stop is None:
        return []
    if stop not in ("rise", "fall"):
        raise ValueError(f"stop must be 'rise', 'fall' or None, not {stop!r}")
    line = f"stop when v(hit) {'>' if stop == 'rise' else '<'} {level:.6g}"
    if after is not None:
        line += f" when time > {after:.9g}"
    return [line]


def classify(charge, response, window):
    """Whether a response counts as firing, and whether it switched too late to trust a quiet run.

    For electrons firing means HIT rose, or rests high. For holes it means
    HIT rests high and stays there, which places the threshold below zero
    charge. The response to holes is not an exact mirror of that to
    electrons, so a threshold found below zero is approximate.
    """
    if charge >= 0:
        fires = response.high_before or response.rise is not None
        switched = response.rise
    else:
        fires = response.high_before and response.fall is None
        switched = response.fall
    late = switched is not None and switched - response.step > LATE_FRACTION * window
    return fires, late


def single_pixel_bench(name, measure, fixture=PIXEL_FIXTURE):
    """Bench body that runs measure(pixel, figures) on the corner's pixel, with a longer window on a late firing."""

    def bench(figures):
        pixel = Pixel(Setup.from_environment(), name, fixture=fixture)
        patiently(pixel, lambda attempt: measure(pixel, attempt), LONGEST_WINDOW, figures)
        figures.add("pixel_extracted", pixel.simulator.extracted, 0)
        figures.add("transients", pixel.runs, 0)
        figures.add("cpu_s", pixel.cpu, 1)

    return bench
