"""Edge, delay and time over threshold on synthetic waveforms"""

import numpy as np
import pytest

from pixelbench.spice import BenchError, read_wrdata
from pixelbench.waveform import crossings, hit_response, step_midpoint

VDD = 1.2
INJECTION = 10e-9


def pulse(rise, fall, injection=INJECTION, swing=0.2, end=400e-9, high_before=False, points=4001):
    """HIT pulse with 1 ns edges and an INJ step of 1 ns, as lists of time, hit, inj."""
    time = np.linspace(0.0, end, points)
    hit = np.zeros_like(time)
    if rise is not None:
        hit = np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * VDD
        if fall is not None:
            hit = np.minimum(hit, np.clip((fall - time) / 1e-9 + 0.5, 0, 1) * VDD)
    if high_before:
        hit = np.full_like(time, VDD)
        if fall is not None:
            hit = np.clip((fall - time) / 1e-9 + 0.5, 0, 1) * VDD
    inj = 1.0 - swing * np.clip((time - injection) / 1e-9, 0, 1)
    return time, hit, inj


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([1.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([3.75])


def test_crossings_touching_level_is_not_an_edge():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 0.4, 0.5, 0.0])
    assert len(crossings(time, value, 0.6, "rise")) == 0


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_step_midpoint_both_directions():
    time = np.array([0.0, 10e-9, 11e-9, 20e-9])
    assert step_midpoint(time, np.array([1.0, 1.0, 0.8, 0.8]), 5e-9) == pytest.approx(10.5e-9)
    assert step_midpoint(time, np.array([1.0, 1.0, 1.3, 1.3]), 5e-9) == pytest.approx(10.5e-9)


def test_step_midpoint_without_step_fails():
    with pytest.raises(BenchError):
        step_midpoint(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5)


def test_delay_and_time_over_threshold():
    response = hit_response(*pulse(rise=40e-9, fall=150e-9), VDD, INJECTION)
    assert not response.high_before
    assert response.delay == pytest.approx(29.5e-9, abs=0.05e-9)
    assert response.time_over_threshold == pytest.approx(110e-9, abs=0.05e-9)


def test_delay_scales_with_the_edge():
    early = hit_response(*pulse(rise=20e-9, fall=60e-9), VDD, INJECTION)
    late = hit_response(*pulse(rise=30e-9, fall=110e-9), VDD, INJECTION)
    assert early.delay == pytest.approx(9.5e-9, abs=0.05e-9)
    assert late.delay == pytest.approx(19.5e-9, abs=0.05e-9)
    assert early.time_over_threshold == pytest.approx(40e-9, abs=0.05e-9)
    assert late.time_over_threshold == pytest.approx(80e-9, abs=0.05e-9)


def test_quiet_pixel_has_no_delay():
    response = hit_response(*pulse(rise=None, fall=None), VDD, INJECTION)
    assert response.rise is None
    with pytest.raises(BenchError):
        response.delay
    with pytest.raises(BenchError):
        response.time_over_threshold


def test_pulse_cut_by_the_window_has_no_time_over_threshold():
    response = hit_response(*pulse(rise=40e-9, fall=None), VDD, INJECTION)
    assert response.delay == pytest.approx(29.5e-9, abs=0.05e-9)
    with pytest.raises(BenchError):
        response.time_over_threshold


def test_resting_high():
    response = hit_response(*pulse(rise=None, fall=None, high_before=True), VDD, INJECTION)
    assert response.high_before
    assert response.fall is None


def test_resting_high_then_falling_after_holes():
    time, hit, inj = pulse(rise=None, fall=80e-9, high_before=True, swing=-0.1)
    response = hit_response(time, hit, inj, VDD, INJECTION)
    assert response.high_before
    assert response.rise is None
    assert response.fall == pytest.approx(80e-9, abs=0.05e-9)


def test_edge_before_injection_fails():
    time, hit, inj = pulse(rise=5e-9, fall=150e-9)
    with pytest.raises(BenchError):
        hit_response(time, hit, inj, VDD, INJECTION)


def test_run_stopped_before_injection():
    response = hit_response(np.array([0.0]), np.array([VDD]), np.array([1.0]), VDD, INJECTION)
    assert response.high_before
    assert response.rise is None


def test_response_from_wrdata_file(cases):
    waves = read_wrdata(cases / "wrdata_step.txt", ["v(hit)", "v(inj)"])
    response = hit_response(waves["time"], waves["v(hit)"], waves["v(inj)"], VDD, INJECTION)
    assert response.step == pytest.approx(10.5e-9)
    assert response.delay == pytest.approx(30.5e-9)
    assert response.time_over_threshold == pytest.approx(111e-9)


def test_zero_charge_is_timed_from_the_injection_time():
    time, hit, inj = pulse(rise=None, fall=None, swing=0.0)
    response = hit_response(time, hit, inj, VDD, INJECTION)
    assert response.step == pytest.approx(INJECTION)
    assert response.rise is None
