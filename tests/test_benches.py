"""Walk, leakage and trim benches on synthetic pixels"""

import pytest

from pixelbench.leakage import bench as leakage_bench
from pixelbench.leakage import measure_leakage
from pixelbench.search import LateDecision, patiently
from pixelbench.spice import Figures, run_bench
from pixelbench.trim import ReversedTrim, measure_trim
from pixelbench.trim import bench as trim_bench
from pixelbench.walk import bench as walk_bench
from pixelbench.walk import measure_walk
from synthetic import SyntheticPixel


# trim

@pytest.mark.parametrize("offset", [-300.0, 0.0, 450.0])
def test_trim_centres_a_mismatched_pixel(offset):
    pixel = SyntheticPixel(offset=offset, gain=0.0, step=45.0)
    figures = Figures()
    trimmed = measure_trim(pixel, 1000.0, figures)
    assert figures["threshold_untrimmed_e"] == pytest.approx(offset, abs=5)
    assert figures["trim_half_range_e"] == pytest.approx(15.5 * 45.0, abs=5)
    assert figures["threshold_trimmed_e"] == pytest.approx(trimmed)
    code = int(figures["trim_code"])
    assert trimmed == pytest.approx(pixel.threshold_at(0.0, code, 0.0), abs=5)
    if pixel.threshold_at(0.0, 0, 0.0) <= 1000 < pixel.threshold_at(0.0, 31, 0.0):
        assert 1000 - 45 - 5 <= trimmed <= 1000 + 5


def test_trim_reaches_target_from_either_side():
    low = SyntheticPixel(offset=700.0, gain=0.0, step=40.0)
    high = SyntheticPixel(offset=1300.0, gain=0.0, step=40.0)
    assert measure_trim(low, 1000.0, Figures()) == pytest.approx(980.0, abs=5)
    assert measure_trim(high, 1000.0, Figures()) == pytest.approx(980.0, abs=5)


def test_trim_out_of_range_keeps_the_end_code():
    pixel = SyntheticPixel(offset=2500.0, gain=0.0, step=40.0)
    figures = Figures()
    assert measure_trim(pixel, 1000.0, figures) == pytest.approx(2500 - 16 * 40, abs=5)
    assert figures["trim_code"] == 0


def test_trim_detects_reversed_dac():
    pixel = SyntheticPixel(offset=1000.0, gain=0.0, step=-45.0)
    figures = Figures()
    with pytest.raises(ReversedTrim):
        measure_trim(pixel, 1000.0, figures)
    assert figures["trim_half_range_e"] == pytest.approx(-15.5 * 45.0, abs=5)
    assert "threshold_trimmed_e" not in figures


def test_trim_sample_cost():
    pixel = SyntheticPixel(offset=820.0, gain=0.0, step=50.0)
    measure_trim(pixel, 1000.0, Figures())
    assert pixel.tests <= 35


# leakage

@pytest.mark.parametrize("leakage_gain, shift", [(6e9, 60.0), (-6e9, 60.0), (0.0, 0.0)])
def test_leakage_shift_both_ways(leakage_gain, shift):
    pixel = SyntheticPixel(offset=200.0, gain=40e3, leakage_gain=leakage_gain)
    figures = Figures()
    assert measure_leakage(pixel, figures) == pytest.approx(shift, abs=10)
    assert figures["threshold_e"] == pytest.approx(1000, abs=20)
    assert figures["threshold_shift_e"] == pytest.approx(shift, abs=10)
    leaky = 1000 + leakage_gain * 1e-8
    assert figures["threshold_leakage_e"] == pytest.approx(leaky, abs=20)
    assert figures["tot_10ke_ns"] == pytest.approx(9000 * 1.602e-19 / 15e-9 * 1e9, rel=0.01)
    assert figures["tot_10ke_leakage_ns"] == pytest.approx((10000 - leaky) * 1.602e-19 / 10e-9 * 1e9, rel=0.01)


# walk

def test_walk_is_small_delay_minus_large():
    pixel = SyntheticPixel(offset=200.0, gain=40e3)
    figures = Figures()
    walk = measure_walk(pixel, figures)
    threshold = figures["threshold_e"]
    assert figures["delay_1500_ns"] == pytest.approx(5 + 20 * threshold / 1500, abs=0.3)
    assert figures["delay_20000_ns"] == pytest.approx(5 + 20 * threshold / 20000, abs=0.3)
    assert walk * 1e9 == pytest.approx(20 * threshold * (1 / 1500 - 1 / 20000), abs=0.3)
    assert walk > 0


class FarPixel(SyntheticPixel):
    """A synthetic pixel whose threshold rises by rail_gain electrons per volt of rail drop."""

    def __init__(self, rail_drop, rail_gain, **settings):
        super().__init__(**settings)
        self.rail_drop = rail_drop
        self.rail_gain = rail_gain

    def threshold_at(self, dvth, trim, ileak, rail_drop=0.0):
        return super().threshold_at(dvth, trim, ileak) + self.rail_gain * rail_drop

    def decide(self, charge, params):
        self.tests += 1
        return charge >= self.threshold_at(params["dvth"], params["trim"], params["ileak"], params.get("rail_drop", 0.0))


# the far pixel's threshold at the setting that the foot needs, either sign
@pytest.mark.parametrize("rail_gain", [20e3, -20e3])
def test_far_pixel_reports_threshold_at_the_foot_setting(rail_gain):
    pixel = FarPixel(rail_drop=0.01, rail_gain=rail_gain, offset=200.0, gain=40e3)
    figures = Figures()
    measure_walk(pixel, figures)
    assert figures["threshold_at_foot_dvth_e"] == pytest.approx(1000 + rail_gain * 0.01, abs=25)
    assert figures["foot_dvth_mv"] == pytest.approx((1000 - 200) / 40e3 * 1e3, abs=0.5)
    assert figures["dvth_mv"] == pytest.approx((1000 - 200 - rail_gain * 0.01) / 40e3 * 1e3, abs=0.5)
    assert figures["threshold_e"] == pytest.approx(1000, abs=20)


def test_foot_pixel_prints_no_foot_setting():
    figures = Figures()
    measure_walk(SyntheticPixel(offset=200.0, gain=40e3), figures)
    assert "threshold_at_foot_dvth_e" not in figures


# late firings

def test_late_firing_repeats_with_a_longer_window():
    pixel = SyntheticPixel(offset=200.0, gain=40e3, latency=300e-9)
    figures = Figures()
    patiently(pixel, lambda attempt: measure_walk(pixel, attempt), 3.2e-6, figures)
    assert pixel.window == pytest.approx(800e-9)
    assert figures["threshold_e"] == pytest.approx(1000, abs=20)
    assert len(figures.lines()) == 5


def test_late_firing_beyond_the_longest_window_fails():
    pixel = SyntheticPixel(offset=200.0, gain=40e3, latency=2e-6)
    figures = Figures()
    with pytest.raises(LateDecision):
        patiently(pixel, lambda attempt: measure_walk(pixel, attempt), 1.6e-6, figures)
    assert pixel.window == pytest.approx(1.6e-6)


def test_figures_refuse_a_second_value():
    figures = Figures()
    figures.add("time_walk_ns", 12.0, 3)
    with pytest.raises(ValueError):
        figures.add("time_walk_ns", 13.0, 3)
    assert figures.lines() == ["time_walk_ns = 12.000"]


# exit codes

def test_bench_prints_figures_and_exits_zero(capsys):
    def body(figures):
        figures.add("time_walk_ns", 12.5, 3)

    assert run_bench("walk", body) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["time_walk_ns = 12.500"]


def test_failed_bench_keeps_its_figures_and_exits_one(capsys):
    def body(figures):
        figures.add("trim_half_range_e", -700.0, 1)
        raise ReversedTrim("a higher trim code must raise the threshold")

    assert run_bench("trim", body) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["trim_half_range_e = -700.0"]
    assert captured.err.splitlines()[-1] == "trim failed: a higher trim code must raise the threshold"


@pytest.mark.parametrize("bench", [trim_bench, walk_bench, leakage_bench])
def test_bench_outside_signoff_fails(monkeypatch, capsys, bench):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert run_bench("bench", bench) == 1
    assert "is not set" in capsys.readouterr().err


def test_longer_window_keeps_only_answers_it_cannot_overturn():
    pixel = SyntheticPixel(offset=200.0, gain=0.0)
    pixel.bounds = {("a",): (500.0, 700.0), ("b",): (-300.0, -100.0), ("c",): (-300.0, 400.0)}
    pixel.lengthen()
    assert pixel.window == pytest.approx(400e-9)
    assert pixel.bounds[("a",)] == (float("-inf"), 700.0)
    assert pixel.bounds[("b",)] == (-300.0, float("inf"))
    assert pixel.bounds[("c",)] == (-300.0, 400.0)


def test_late_firing_reuses_the_firings_it_saw():
    early = SyntheticPixel(offset=200.0, gain=40e3)
    patiently(early, lambda attempt: measure_walk(early, attempt), 3.2e-6, Figures())
    late = SyntheticPixel(offset=200.0, gain=40e3, latency=300e-9)
    figures = Figures()
    patiently(late, lambda attempt: measure_walk(late, attempt), 3.2e-6, figures)
    assert figures["threshold_e"] == pytest.approx(1000, abs=20)
    assert late.tests < 3 * early.tests
