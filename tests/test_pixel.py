"""Firing decisions on measured HIT responses"""

import pytest

from pixelbench.pixel import classify
from pixelbench.waveform import HitResponse

WINDOW = 400e-9
STEP = 10.5e-9


def response(high_before=False, rise=None, fall=None):
    return HitResponse(high_before, rise, fall, STEP, 410e-9)


@pytest.mark.parametrize(
    "charge, measured, fires",
    [
        (1200.0, response(rise=60e-9), True),
        (800.0, response(), False),
        (0.0, response(), False),
        (500.0, response(high_before=True), True),
        (0.0, response(high_before=True), True),
        (-300.0, response(high_before=True), True),
        (-300.0, response(high_before=True, fall=40e-9), False),
        (-300.0, response(), False),
    ],
)
def test_firing(charge, measured, fires):
    assert classify(charge, measured, WINDOW) == (fires, False)


def test_late_rise_is_flagged():
    assert classify(1000.0, response(rise=STEP + 250e-9), WINDOW) == (True, True)
    assert classify(1000.0, response(rise=STEP + 230e-9), WINDOW) == (True, False)


def test_late_fall_after_holes_is_flagged():
    assert classify(-200.0, response(high_before=True, fall=STEP + 250e-9), WINDOW) == (False, True)
    assert classify(-200.0, response(high_before=True, fall=STEP + 230e-9), WINDOW) == (False, False)


def test_stop_conditions():
    from pixelbench.pixel import stop_condition

    assert stop_condition(None, 0.6) == []
    assert stop_condition("rise", 0.6) == ["stop when v(hit) > 0.6"]
    assert stop_condition("fall", 0.63) == ["stop when v(hit) < 0.63"]
    assert stop_condition("rise", 0.6, 2e-5) == ["stop when v(hit) > 0.6 when time > 2e-05"]
    with pytest.raises(ValueError):
        stop_condition("up", 0.6)
