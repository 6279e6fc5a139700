"""Threshold bisection, global threshold and trim code searches"""

import pytest

from pixelbench.search import (
    SearchError,
    bisect,
    find_setting,
    find_threshold,
    leakage_shift,
    search_code,
    trim_half_range,
)
from synthetic import SyntheticPixel


def counting(threshold):
    calls = []

    def fires(charge):
        calls.append(charge)
        return charge >= threshold

    return fires, calls


# threshold bisection

@pytest.mark.parametrize("low, high", [(700, 1300), (0, 5000), (1500, 2000), (100, 200), (1233, 1236)])
def test_threshold_found_from_any_bracket(low, high):
    fires, calls = counting(1234.5)
    found = find_threshold(fires, low, high, resolution=10)
    assert abs(found - 1234.5) <= 5
    assert len(calls) <= 16


def test_threshold_good_bracket_is_cheap():
    fires, calls = counting(1234.5)
    find_threshold(fires, 700, 1300, resolution=10)
    # 600 e- down to 10 e- takes six halvings, and a guessed end is tested at most once
    assert len(calls) <= 8


def test_threshold_below_zero():
    fires, _ = counting(-321.0)
    assert abs(find_threshold(fires, 0, 1000, resolution=10) + 321) <= 5


def test_threshold_bracket_is_narrow():
    fires, _ = counting(987.0)
    low, high = bisect(fires, 500, 1500, 10, -5000, 40000)
    assert not fires(low) and fires(high)
    assert 0 < high - low <= 10


def test_threshold_always_firing_fails():
    with pytest.raises(SearchError):
        find_threshold(lambda charge: True, 500, 1500, floor=-5000)


def test_threshold_never_firing_fails():
    with pytest.raises(SearchError):
        find_threshold(lambda charge: False, 500, 1500, ceiling=40000)


def test_threshold_bracket_outside_limits_is_refused():
    with pytest.raises(ValueError):
        find_threshold(lambda charge: True, 1500, 500)


# global threshold

@pytest.mark.parametrize("offset, gain", [(300.0, 40e3), (-200.0, 25e3), (950.0, 60e3), (1500.0, 30e3)])
def test_setting_reaches_target(offset, gain):
    pixel = SyntheticPixel(offset=offset, gain=gain)
    setting, threshold = pixel.tune(target=1000, tolerance=20)
    assert abs(threshold - 1000) <= 20
    assert abs(pixel.threshold_at(setting, 16, 0.0) - 1000) <= 20
    assert pixel.params["dvth"] == setting
    assert pixel.tests <= 25


def test_setting_refines_a_steep_slope():
    pixel = SyntheticPixel(offset=300.0, gain=400e3)
    setting, threshold = pixel.tune(target=1000, tolerance=20)
    assert abs(pixel.threshold_at(setting, 16, 0.0) - 1000) <= 20


# the global search never probes the balance at zero
def test_setting_search_keeps_away_from_zero():
    pixel = SyntheticPixel(offset=300.0, gain=40e3)
    probed = []
    decide = pixel.decide

    def recording(charge, params):
        probed.append(params["dvth"])
        return decide(charge, params)

    pixel.decide = recording
    pixel.tune(target=1000, tolerance=20)
    assert min(probed) < 0
    assert all(abs(setting) > 1e-3 for setting in probed)


def test_setting_out_of_reach_fails():
    with pytest.raises(SearchError):
        find_setting(lambda setting: True, lambda setting, low, high: 0.0, 1000, 0.0, 0.05, 1e-3, 20)


# trim code

@pytest.mark.parametrize("offset", [250.0, 600.0, 1000.0, 1234.0, 1700.0])
def test_code_search_picks_highest_code_at_or_below_target(offset):
    pixel = SyntheticPixel(offset=offset, gain=0.0, step=50.0)
    code = search_code(lambda trial: pixel.fires(1000, trim=trial))
    expected = max(c for c in range(32) if pixel.threshold_at(0.0, c, 0.0) <= 1000)
    assert code == expected
    assert 950 < pixel.threshold_at(0.0, code, 0.0) <= 1000


def test_code_search_takes_five_tests():
    pixel = SyntheticPixel(offset=777.0, gain=0.0, step=30.0)
    search_code(lambda trial: pixel.fires(1000, trim=trial))
    assert pixel.tests == 5


def test_code_search_saturates():
    low = SyntheticPixel(offset=-2000.0, gain=0.0, step=50.0)
    high = SyntheticPixel(offset=3000.0, gain=0.0, step=50.0)
    assert search_code(lambda trial: low.fires(1000, trim=trial)) == 31
    assert search_code(lambda trial: high.fires(1000, trim=trial)) == 0


# figures

def test_half_range_sign():
    assert trim_half_range(200.0, 1800.0) == pytest.approx(800.0)
    assert trim_half_range(1800.0, 200.0) == pytest.approx(-800.0)


def test_leakage_shift_is_absolute():
    assert leakage_shift(1060.0, 1000.0) == pytest.approx(60.0)
    assert leakage_shift(1000.0, 1060.0) == pytest.approx(60.0)
    assert leakage_shift(940.0, 1000.0) == pytest.approx(60.0)


@pytest.mark.parametrize("low, high", [(-9000, -7000), (50000, 60000), (-9000, 60000)])
def test_threshold_bracket_guess_outside_limits_is_pulled_in(low, high):
    fires, _ = counting(-4321.0)
    assert abs(find_threshold(fires, low, high, resolution=10) + 4321) <= 5
    fires, _ = counting(38765.0)
    assert abs(find_threshold(fires, low, high, resolution=10) - 38765) <= 5
