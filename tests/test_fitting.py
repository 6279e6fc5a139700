"""Model parameter fits"""

import math

import numpy as np
import pytest

from pixelbench import fitting
from pixelbench.model import Loads
from pixelbench.spice import BenchError
from pixelbench.wiring import Wiring, spice_number


# discharge law

def sweep(peak=15e-9, width=0.15, balance=0.004):
    difference = np.linspace(-0.15, 0.6, 151)
    return difference, peak * np.tanh((difference - balance) / width)


def test_discharge_fit_recovers_the_law():
    (peak, width, balance), misfit = fitting.fit_discharge(*sweep())
    assert peak == pytest.approx(15e-9, rel=1e-3)
    assert width == pytest.approx(0.15, rel=1e-3)
    assert balance == pytest.approx(0.004, abs=1e-5)
    assert misfit < 1e-12


def test_discharge_fit_tells_wide_from_narrow():
    (_, wide, _), _ = fitting.fit_discharge(*sweep(width=0.3))
    (_, narrow, _), _ = fitting.fit_discharge(*sweep(width=0.15))
    assert wide == pytest.approx(2 * narrow, rel=0.01)


def test_discharge_fit_refuses_a_reversed_sweep():
    difference, current = sweep()
    with pytest.raises(BenchError):
        fitting.fit_discharge(difference, -current)


def test_discharge_fit_refuses_an_unsaturated_sweep():
    difference, current = sweep(width=2.0)
    with pytest.raises(BenchError):
        fitting.fit_discharge(difference, current)


def test_discharge_fit_refuses_nan():
    difference, current = sweep()
    current[10] = np.nan
    with pytest.raises(BenchError):
        fitting.fit_discharge(difference, current)


# preamplifier and precomparator responses

def test_rise_fit_recovers_cf_and_tau():
    frequency = np.logspace(5, 8, 61)
    omega = 2 * math.pi * frequency
    response = 1 / (100e-9 + 1j * omega * 4e-15 * (1 + 1j * omega * 5e-9))
    (cf, tau, conductance), misfit = fitting.fit_rise(frequency, response)
    assert cf == pytest.approx(4e-15, rel=1e-3)
    assert tau == pytest.approx(5e-9, rel=1e-3)
    assert conductance == pytest.approx(100e-9, rel=1e-3)
    assert misfit < 1e-3


def test_pole_fit_recovers_gain_and_tau():
    frequency = np.logspace(5, 7.5, 41)
    response = 2.5 / (1 + 2j * math.pi * frequency * 12e-9)
    (gain, tau), misfit = fitting.fit_pole(frequency, response)
    assert gain == pytest.approx(2.5, rel=1e-3)
    assert tau == pytest.approx(12e-9, rel=1e-3)
    assert misfit < 1e-3


def test_fits_refuse_short_input():
    with pytest.raises(BenchError):
        fitting.fit_pole([1e6, 2e6], [1.0, 1.0])


# effective Cf along a pulse

def pulse(cf, peak=0.3, current=lambda v: 15e-9 * np.tanh(v / 0.15)):
    time = np.linspace(0, 400e-9, 4001)
    out = np.zeros_like(time)
    out[100] = peak
    for index in range(101, len(time)):
        out[index] = out[index - 1] - current(out[index - 1]) / cf * (time[1] - time[0])
    return time, out


def test_effective_cf_recovers_the_capacitance():
    law = lambda v: 15e-9 * np.tanh(v / 0.15)
    time, out = pulse(5e-15)
    assert fitting.effective_cf(time, out, law, 0.03) == pytest.approx(5e-15, rel=0.01)
    time, out = pulse(10e-15)
    assert fitting.effective_cf(time, out, law, 0.03) == pytest.approx(10e-15, rel=0.01)


def test_effective_cf_refuses_a_level_above_the_peak():
    time, out = pulse(5e-15)
    with pytest.raises(BenchError):
        fitting.effective_cf(time, out, lambda v: 15e-9 * np.tanh(v / 0.15), 0.5)


def test_effective_cf_refuses_a_pulse_that_never_falls():
    time, out = pulse(5e-15, current=lambda v: 0.0 * v)
    with pytest.raises(BenchError):
        fitting.effective_cf(time, out, lambda v: 15e-9 * np.tanh(v / 0.15), 0.03)


# comparator lag

def delays_of(v_linear, tau_on, tau_off, start=0.05):
    return {
        (edge, overdrive): fitting.comparator_delay(v_linear, tau_on if edge == "rise" else tau_off, -start, overdrive)
        for edge in ("rise", "fall")
        for overdrive in (0.01, 0.1)
    }


def test_comparator_delay_shrinks_with_overdrive():
    slow = fitting.comparator_delay(0.07, 10e-9, -0.05, 0.01)
    fast = fitting.comparator_delay(0.07, 10e-9, -0.05, 0.1)
    assert slow == pytest.approx(10e-9 * math.log((math.tanh(1 / 7) + math.tanh(5 / 7)) / math.tanh(1 / 7)))
    assert fast < slow / 2


def test_comparator_fit_recovers_both_lags_in_either_order():
    (v_linear, tau_on, tau_off), misfit = fitting.fit_comparator(delays_of(0.07, 10e-9, 13e-9), 0.05)
    assert (v_linear, tau_on, tau_off) == pytest.approx((0.07, 10e-9, 13e-9), rel=1e-3)
    assert misfit < 1e-3
    (_, tau_on, tau_off), _ = fitting.fit_comparator(delays_of(0.07, 13e-9, 10e-9), 0.05)
    assert (tau_on, tau_off) == pytest.approx((13e-9, 10e-9), rel=1e-3)


def test_comparator_fit_refuses_missing_or_bad_delays():
    delays = delays_of(0.07, 10e-9, 13e-9)
    with pytest.raises(BenchError):
        fitting.fit_comparator({key: value for key, value in delays.items() if key[0] == "rise"}, 0.05)
    delays["fall", 0.01] = -1e-9
    with pytest.raises(BenchError):
        fitting.fit_comparator(delays, 0.05)


# S-curves and the stable threshold

def test_scurve_is_half_at_the_threshold_and_rises_with_charge():
    assert fitting.scurve(1000.0, 1000.0, 100.0) == pytest.approx(0.5)
    assert fitting.scurve(1100.0, 1000.0, 100.0) == pytest.approx(0.8413, abs=1e-4)
    assert fitting.scurve(900.0, 1000.0, 100.0) == pytest.approx(0.1587, abs=1e-4)


def test_stable_threshold_known_answer():
    stable = fitting.stable_threshold(100.0, 80.0)
    assert stable == pytest.approx(240.0 + 475.34, abs=0.05)
    assert fitting.scurve(0.0, stable - 240.0, 100.0) == pytest.approx(1e-6, rel=1e-6)
    assert fitting.stable_threshold(200.0, 80.0) - 240.0 == pytest.approx(2 * (stable - 240.0))


def test_stable_threshold_refuses_nonsense():
    with pytest.raises(BenchError):
        fitting.stable_threshold(0.0, 80.0)
    with pytest.raises(BenchError):
        fitting.stable_threshold(100.0, 80.0, probability=0.7)


def test_setting_for_interpolates_and_refuses():
    scan = [(0.02, 1500.0), (0.01, 1000.0), (0.0, 500.0)]
    assert fitting.setting_for(scan, 750.0) == pytest.approx(0.005)
    with pytest.raises(BenchError):
        fitting.setting_for(scan, 2000.0)
    with pytest.raises(BenchError):
        fitting.setting_for([(0.0, 900.0), (0.01, 800.0)], 850.0)


def test_tot_error_is_a_size_in_both_directions():
    assert fitting.tot_error_pct(90e-9, 100e-9) == pytest.approx(10.0)
    assert fitting.tot_error_pct(110e-9, 100e-9) == pytest.approx(10.0)
    assert fitting.tot_error_pct(100e-9, 90e-9) == pytest.approx(11.111, abs=1e-3)
    with pytest.raises(BenchError):
        fitting.tot_error_pct(100e-9, 0.0)


# wiring of the drawn pixel

def test_spice_numbers():
    assert spice_number("0.126f") == pytest.approx(0.126e-15)
    assert spice_number("3.6e-16") == pytest.approx(3.6e-16)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.5p") == pytest.approx(1.5e-12)
    with pytest.raises(BenchError):
        spice_number("abc")


def test_wiring_reads_the_pixel_alone(cases):
    wiring = Wiring.from_netlist((cases / "wiring_pixel.spice").read_text())
    assert wiring.between("in", "inj") == pytest.approx(0.6215e-15)
    assert wiring.between("INJ", "IN") == pytest.approx(0.6215e-15)
    assert wiring.between("in", "out") == pytest.approx(0.36e-15)
    assert wiring.total("in") == pytest.approx((0.6215 + 3.03407 + 0.36 + 0.095) * 1e-15)
    assert wiring.total("out") == pytest.approx((0.36 + 2.8 + 1.5) * 1e-15)


def test_wiring_without_a_drawn_pixel_is_none():
    assert Wiring.from_netlist(".subckt csa IN OUT\nC1 IN OUT 99f\n.ends csa\n") is None


def test_wiring_refuses_a_capacitor_without_value():
    with pytest.raises(BenchError):
        Wiring.from_netlist(".subckt pixel IN OUT\nCw1 IN OUT\n.ends pixel\n")


def test_loads_split_the_input_wiring(cases):
    loads = Loads.from_netlist((cases / "wiring_pixel.spice").read_text())
    assert loads.drawn
    assert loads.feedback == pytest.approx(0.455e-15)
    assert loads.injection == pytest.approx(0.6215e-15)
    assert loads.input == pytest.approx(3.03407e-15)
    assert loads.output == pytest.approx(4.3e-15)
    assert loads.fixture["c_outp"] == pytest.approx(12e-15)
    assert not Loads.from_netlist("* nothing drawn\n").drawn


# the model's threshold scan

class LinearModel:
    """Stands for the model: the threshold in electrons is a line in dVTH."""

    def __init__(self, offset, slope):
        self.offset, self.slope = offset, slope

    def threshold(self, low, high, dvth):
        return self.offset + self.slope * dvth


def test_threshold_scan_brackets_a_low_stable_threshold():
    from pixelbench.model import threshold_scan

    parameters = {"v_threshold": 0.0, "threshold_per_dvth": 1.0}
    scan = threshold_scan(LinearModel(300.0, 60000.0), parameters, 600.0)
    assert min(threshold for _, threshold in scan) < 600.0 < max(threshold for _, threshold in scan)
    assert fitting.setting_for(scan, 600.0) == pytest.approx(0.005)


def test_threshold_scan_brackets_a_high_stable_threshold():
    from pixelbench.model import threshold_scan

    parameters = {"v_threshold": 0.0, "threshold_per_dvth": 1.0}
    scan = threshold_scan(LinearModel(0.0, 10000.0), parameters, 900.0)
    assert fitting.setting_for(scan, 900.0) == pytest.approx(0.09)


def test_threshold_scan_gives_up_beyond_its_range():
    from pixelbench.model import threshold_scan

    parameters = {"v_threshold": 0.0, "threshold_per_dvth": 1.0}
    scan = threshold_scan(LinearModel(2000.0, 1000.0), parameters, 800.0)
    with pytest.raises(BenchError):
        fitting.setting_for(scan, 800.0)
