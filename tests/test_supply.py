"""Supply step measurements"""

import numpy as np
import pytest

from pixelbench import supply as supply_bench
from pixelbench.spice import BenchError, Figures
from pixelbench.supply import RETURN_RESOLUTION, RETURN_RUNS, false_hit, rail_steps, return_step_limit, step_name, supply_step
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


def test_held_rail_reads_zero():
    assert supply_step(TIME, supply(0.0), STEP_TIME, 0.0) == 0.0


def test_held_rail_that_moved_fails():
    with pytest.raises(BenchError):
        supply_step(TIME, supply(0.001), STEP_TIME, 0.0)


def test_garbled_supply_waveform_fails():
    garbled = supply(0.01)
    garbled[200] = np.nan
    with pytest.raises(BenchError):
        supply_step(TIME, garbled, STEP_TIME, 0.01)
    with pytest.raises(BenchError):
        supply_step(TIME[:-1], supply(0.01), STEP_TIME, 0.01)


def test_vss_step_moves_the_return_unless_held():
    assert rail_steps("vss", 0.01) == {"supply_step": 0.0, "vss_step": 0.01, "return_step": 0.01}
    assert rail_steps("vss", -0.02, return_moves=False) == {"supply_step": 0.0, "vss_step": -0.02, "return_step": 0.0}
    assert rail_steps("vdd", -0.01) == {"supply_step": -0.01, "vss_step": 0.0, "return_step": 0.0}
    with pytest.raises(ValueError):
        rail_steps("vcc", 0.01)


def test_step_names_carry_the_sign():
    assert step_name("vss", 0.01) == "vss_up10mv"
    assert step_name("vdd", -0.02) == "vdd_down20mv"


@pytest.mark.parametrize("limit", [0.4e-3, 1.5e-3, 7.3e-3])
def test_return_step_limit_finds_the_first_firing_step(limit):
    steps = []

    def fires(step):
        steps.append(step)
        return step >= limit

    found = return_step_limit(fires)
    assert limit <= found <= limit + RETURN_RESOLUTION
    assert len(steps) <= RETURN_RUNS


def test_return_step_that_never_fires_fails():
    with pytest.raises(BenchError):
        return_step_limit(lambda step: False)


def test_false_hits_count_both_kinds_and_signs(monkeypatch):
    fired = {("vdd", 0.01): False, ("vdd", -0.01): True, ("vss", 0.01): True, ("vss", -0.01): False}
    monkeypatch.setattr(supply_bench, "fires_on_step", lambda pixel, kind, step, stop=False: fired[(kind, step)])
    figures = Figures()
    assert supply_bench.count_false_hits(None, figures, (0.01, -0.01)) == 2
    assert figures["vdd_down10mv"] == 1 and figures["vss_up10mv"] == 1
    assert figures["vdd_up10mv"] == 0 and figures["vss_down10mv"] == 0
