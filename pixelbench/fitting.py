"""Model parameters from block simulations"""

import math

import numpy as np
from scipy.optimize import curve_fit, least_squares
from scipy.special import erfc, erfcinv

from .spice import BenchError


def _finite(*arrays):
    for array in arrays:
        if len(array) < 3 or not np.all(np.isfinite(array)):
            raise BenchError("a fit needs at least three finite points")


def fit_discharge(difference, current):
    """Fit I = i_discharge tanh((dV - v_balance) / v_width) to the feedback's DC sweep.

    difference is OUT - VFBK in volts and current the feedback's current
    into IN in amperes. Returns (i_discharge, v_width, v_balance) and the
    largest misfit in amperes.
    """
    difference = np.asarray(difference, float)
    current = np.asarray(current, float)
    _finite(difference, current)

    # refuse a sweep that runs the wrong way or never saturates
    if current[-1] <= current[0]:
        raise BenchError("the feedback current falls as OUT rises above VFBK")
    top = current[-1]
    last = difference >= difference[-1] - 0.1
    if np.ptp(current[last]) > 0.05 * abs(top):
        raise BenchError("the feedback current has not saturated at the top of the sweep")

    def law(dv, peak, width, balance):
        return peak * np.tanh((dv - balance) / width)

    try:
        (peak, width, balance), _ = curve_fit(law, difference, current, p0=[top, 0.1, 0.0])
    except RuntimeError as error:
        raise BenchError(f"the discharge fit failed: {error}") from None
    if peak <= 0 or width <= 0:
        raise BenchError(f"the discharge fit gave {peak:.3g} A over {width:.3g} V")
    misfit = float(np.max(np.abs(law(difference, peak, width, balance) - current)))
    return (float(peak), float(width), float(balance)), misfit


def fit_rise(frequency, response):
    """Fit Z = 1/(g + jwC(1 + jw tau)) to the preamplifier's transimpedance.

    response is OUT per ampere drawn out of IN. Returns (cf, tau, g) and
    the largest relative misfit.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    _finite(frequency, np.abs(response))
    omega = 2 * math.pi * frequency

    def model(p):
        conductance, capacitance, tau = p[0] * 1e-9, p[1] * 1e-15, p[2] * 1e-9
        return 1 / (conductance + 1j * omega * capacitance * (1 + 1j * omega * tau))

    def residual(p):
        error = (model(p) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [100.0, 5.0, 5.0], bounds=([0, 0.01, 0.001], [1e5, 1e3, 1e3]))
    if not fit.success:
        raise BenchError(f"the preamplifier fit failed: {fit.message}")
    conductance, capacitance, tau = fit.x
    return (capacitance * 1e-15, tau * 1e-9, conductance * 1e-9), float(np.max(np.abs(residual(fit.x))))


def fit_pole(frequency, response):
    """Fit H = gain/(1 + jw tau) and return (gain, tau) and the largest relative misfit."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    _finite(frequency, np.abs(response))
    omega = 2 * math.pi * frequency

    def residual(p):
        error = (p[0] / (1 + 1j * omega * p[1] * 1e-9) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [abs(response[0]), 10.0], bounds=([0, 1e-3], [1e3, 1e4]))
    if not fit.success:
        raise BenchError(f"the precomparator fit failed: {fit.message}")
    return (float(fit.x[0]), float(fit.x[1] * 1e-9)), float(np.max(np.abs(residual(fit.x))))


def effective_cf(time, out, discharge, level):
    """Charge per volt that the discharge law removes along OUT's fall from its peak down to level.

    out is OUT above its rest and discharge(volts) the feedback's current
    at that OUT. The charge that the finite loop gain leaves on IN's
    capacitance falls with OUT too, so this Cf is larger than the
    capacitor's.
    """
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    _finite(time, out)
    peak = int(np.argmax(out))
    if out[peak] <= level:
        raise BenchError(f"OUT peaks at {out[peak] * 1e3:.1f} mV, under the {level * 1e3:.1f} mV level")
    below = np.nonzero(out[peak:] < level)[0]
    if len(below) == 0:
        raise BenchError(f"OUT does not fall to {level * 1e3:.1f} mV within the run")
    end = peak + int(below[0])
    charge = np.trapezoid(discharge(out[peak : end + 1]), time[peak : end + 1])
    drop = out[peak] - out[end]
    if charge <= 0:
        raise BenchError("the discharge law does not discharge OUT")
    return float(charge / drop)


def comparator_delay(v_linear, tau, start, overdrive):
    """Delay of the model comparator from a step of its input, settled at start, to overdrive.

    start and overdrive lie on either side of the trip; the delay runs
    until the decision node crosses zero.
    """
    settled = math.tanh(start / v_linear)
    final = math.tanh(overdrive / v_linear)
    if settled * final >= 0:
        raise ValueError("the step must cross the trip")
    return tau * math.log((final - settled) / final)


def fit_comparator(delays, start):
    """v_linear, tau_on and tau_off from measured delays {(edge, overdrive): seconds}.

    edge is 'rise' or 'fall'; a rise steps from start below the trip to
    overdrive above it, and a fall the mirror of that. Returns the
    parameters and the largest relative misfit.
    """
    if {edge for edge, _ in delays} != {"rise", "fall"} or len(delays) < 4:
        raise BenchError("the comparator fit needs rising and falling delays at two overdrives")
    for key, value in delays.items():
        if not value > 0:
            raise BenchError(f"the comparator delay {key} is {value}")

    def predicted(p):
        v_linear, tau_on, tau_off = p[0] * 1e-3, p[1] * 1e-9, p[2] * 1e-9
        result = {}
        for edge, overdrive in delays:
            tau = tau_on if edge == "rise" else tau_off
            result[edge, overdrive] = comparator_delay(v_linear, tau, -start, overdrive)
        return result

    def residual(p):
        model = predicted(p)
        return [math.log(model[key] / delays[key]) for key in delays]

    fit = least_squares(residual, [50.0, 10.0, 10.0], bounds=([1.0, 0.01, 0.01], [1000.0, 1000.0, 1000.0]))
    misfit = float(np.max(np.abs(np.expm1(residual(fit.x)))))
    return (float(fit.x[0] * 1e-3), float(fit.x[1] * 1e-9), float(fit.x[2] * 1e-9)), misfit


def scurve(charge, threshold, enc):
    """Probability that a charge fires a pixel of the given threshold and noise, in electrons."""
    return 0.5 * erfc((threshold - np.asarray(charge, float)) / (math.sqrt(2) * enc))


def stable_threshold(enc, spread, sigmas=3.0, probability=1e-6):
    """Lowest mean threshold at which a pixel sigmas x spread below it fires on noise with at most probability.

    A noise hit is the S-curve at zero charge, sampled once per bunch
    crossing of 25 ns.
    """
    if not (enc > 0 and spread >= 0 and 0 < probability < 0.5):
        raise BenchError(f"no stable threshold for ENC {enc} e-, spread {spread} e-, probability {probability}")
    return sigmas * spread + math.sqrt(2) * enc * erfcinv(2 * probability)


def setting_for(thresholds, target):
    """Interpolate the setting that gives the target threshold from (setting, threshold) pairs."""
    settings, values = zip(*sorted(thresholds))
    values = np.asarray(values, float)
    if np.any(np.diff(values) <= 0):
        raise BenchError("the threshold does not rise with the setting")
    if not values[0] <= target <= values[-1]:
        raise BenchError(f"{target:.0f} e- lies outside the thresholds {values[0]:.0f} to {values[-1]:.0f} e-")
    return float(np.interp(target, values, settings))


def tot_error_pct(model, pixel):
    """Size of the model's ToT error against the pixel's, in percent."""
    if not pixel > 0:
        raise BenchError(f"the pixel's ToT is {pixel}")
    return 100.0 * abs(model - pixel) / pixel
