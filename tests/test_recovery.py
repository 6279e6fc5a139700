"""Recovery after a large hit"""

import math

import numpy as np
import pytest

from pixelbench.recovery import DELAYS, after_hit, injection_source, measure_recovery, tick_source, ticks
from pixelbench.search import PixelSearch
from pixelbench.spice import BenchError, Figures

VDD = 1.2
HIT_TIME = 10e-9
INJECTION_TIME = 2.01e-6
TIME = np.arange(0, 2.5e-6, 0.5e-9)


def injection(hit_volts=0.6, test_volts=0.06):
    level = np.full_like(TIME, 1.0)
    level[TIME >= HIT_TIME + 0.5e-9] -= hit_volts
    level[TIME >= INJECTION_TIME + 0.5e-9] -= test_volts
    return level


def pulses(*edges):
    """HIT toggling at each of the given times, starting low."""
    level = np.zeros_like(TIME)
    for index, edge in enumerate(edges):
        level[TIME >= edge] = VDD if index % 2 == 0 else 0.0
    return level


# the test charge after a hit

def test_second_pulse_is_timed_from_the_test_charge():
    hit = pulses(40e-9, 340e-9, INJECTION_TIME + 60e-9, INJECTION_TIME + 130e-9)
    response = after_hit(TIME, hit, injection(), VDD, HIT_TIME, INJECTION_TIME)
    assert not response.high_before
    assert response.delay == pytest.approx(60e-9, abs=1e-9)
    assert response.time_over_threshold == pytest.approx(70e-9, abs=1e-9)


def test_quiet_test_charge_after_a_hit():
    response = after_hit(TIME, pulses(40e-9, 340e-9), injection(), VDD, HIT_TIME, INJECTION_TIME)
    assert response.rise is None and not response.high_before


def test_missing_hit_fails():
    with pytest.raises(BenchError, match="did not fire"):
        after_hit(TIME, pulses(INJECTION_TIME + 60e-9), injection(), VDD, HIT_TIME, INJECTION_TIME)


def test_hit_still_high_fails():
    with pytest.raises(BenchError, match="still high"):
        after_hit(TIME, pulses(40e-9, INJECTION_TIME + 100e-9), injection(), VDD, HIT_TIME, INJECTION_TIME)


def test_second_firing_before_the_test_charge_fails():
    hit = pulses(40e-9, 340e-9, 1.0e-6, 1.1e-6, INJECTION_TIME + 60e-9)
    with pytest.raises(BenchError, match="changed state"):
        after_hit(TIME, hit, injection(), VDD, HIT_TIME, INJECTION_TIME)


def test_run_ending_before_the_test_charge_fails():
    short = TIME < 1e-6
    with pytest.raises(BenchError, match="before the test charge"):
        after_hit(TIME[short], pulses(40e-9, 340e-9)[short], injection()[short], VDD, HIT_TIME, INJECTION_TIME)


# deck lines

def test_injection_falls_twice_and_never_returns():
    line = injection_source()[0]
    assert line.startswith("VINJ inj_src 0 PWL(0 {vinj_rest}")
    assert "{vinj_rest - hit_charge*qe/cinj}" in line
    assert line.rstrip(")").endswith("{tinj+1n} {vinj_rest - (hit_charge + qinj)*qe/cinj}")
    assert line.count("vinj_rest") == 5


@pytest.mark.parametrize("span, step", [(400e-9, 2e-9), (2e-6, 2e-9), (400e-9, 0.5e-9)])
def test_ticks_cover_the_window_at_the_spacing(span, step):
    times = ticks(5e-6, span, step)
    assert times[0] == 5e-6
    assert times[-1] >= 5e-6 + span
    assert np.allclose(np.diff(times), step / 0.4)


def test_tick_source_keeps_every_time_in_order():
    times = ticks(2e-6, 400e-9, 2e-9)
    lines = tick_source(times)
    tokens = " ".join(line.lstrip("+") for line in lines[:-1]).split("PWL(")[1].rstrip(" )").split()
    written = [float(token) for token in tokens[0::2]]
    assert np.allclose(written, times, rtol=0, atol=1e-15)
    assert all(later > earlier for earlier, later in zip(written, written[1:]))
    assert lines[-1] == "RTICK tick 0 1k"


# the bench's sequence on a pixel of formulas

class RecoveringPixel(PixelSearch):
    """Threshold 1 ke- at 25 mV, raised after a hit by shift0 exp(-delay/tau)."""

    name = "recovering"

    def __init__(self, shift0=600.0, tau=4e-6):
        super().__init__(hit_charge=0.0, hit_delay=0.0)
        self.window = 400e-9
        self.shift0 = shift0
        self.tau = tau

    def threshold_at(self, params):
        threshold = 1000.0 + 40e3 * (params["dvth"] - 25e-3)
        if params["hit_charge"]:
            threshold += self.shift0 * math.exp(-params["hit_delay"] / self.tau)
        return threshold

    def decide(self, charge, params):
        return charge >= self.threshold_at(params)

    def time_over_threshold(self, charge, **overrides):
        return (charge - self.threshold_at(dict(self.params, **overrides))) * 1e-10


@pytest.mark.parametrize("shift0", [600.0, -150.0])
def test_recovery_figures_follow_the_shift(shift0):
    pixel = RecoveringPixel(shift0=shift0)
    figures = Figures()
    measure_recovery(pixel, figures)
    assert abs(figures["threshold_e"] - 1000.0) <= 25
    for delay in DELAYS:
        label = f"{delay * 1e6:.0f}us"
        expected = shift0 * math.exp(-delay / pixel.tau)
        assert figures[f"shift_{label}_e"] == pytest.approx(expected, abs=12)
        assert figures[f"threshold_{label}_e"] - figures["threshold_e"] == pytest.approx(figures[f"shift_{label}_e"])
        assert figures[f"tot_2ke_{label}_ns"] == pytest.approx((1000 - expected) * 0.1, abs=2)
    assert figures["tot_2ke_ns"] == pytest.approx(100, abs=2)
