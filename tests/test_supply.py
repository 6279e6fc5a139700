"""Supply step measurements"""

import numpy as np
import pytest

from pixelbench.spice import BenchError
from pixelbench.supply import false_hit, supply_step
from pixelbench.waveform import hit_response

TIME = np.linspace(0, 3e-6, 3001)
STEP_TIME = 100e-9
VDD = 1.2


def supply(step):
    return np.where(TIME < STEP_TIME + 0.5e-9, VDD, VDD + step)


def hit(rise=None, fall=None, start_high=False):
    level = np.full_like(TIME, VDD if start_high else 0.0)
    if rise is not None:
        level[TIME >= rise] = VDD
    if fall is not None:
        level[TIME >= fall] = 0.0
    return level


@pytest.mark.parametrize("step", [0.01, -0.01, 0.02])
def test_supply_step_is_read_with_its_sign(step):
    assert supply_step(TIME, supply(step), STEP_TIME, step) == pytest.approx(step)


@pytest.mark.parametrize("measured, expected", [(0.01, -0.01), (-0.01, 0.01), (0.005, 0.01), (0.02, 0.01), (0.0, 0.01)])
def test_wrong_supply_step_fails(measured, expected):
    with pytest.raises(BenchError):
        supply_step(TIME, supply(measured), STEP_TIME, expected)


def test_supply_waveform_must_span_the_step():
    with pytest.raises(BenchError):
        supply_step(TIME[:50], supply(0.01)[:50], STEP_TIME, 0.01)


def response(waveform):
    return hit_response(TIME, waveform, np.zeros_like(TIME), VDD, STEP_TIME)


def test_quiet_hit_is_no_false_hit():
    assert not false_hit(response(hit()))


def test_pulse_after_the_step_is_a_false_hit():
    assert false_hit(response(hit(rise=400e-9, fall=600e-9)))


def test_late_rise_that_stays_high_is_a_false_hit():
    assert false_hit(response(hit(rise=2.5e-6)))


def test_hit_high_before_the_step_is_a_false_hit():
    assert false_hit(response(hit(start_high=True)))
