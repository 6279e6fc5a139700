"""Neighbour hit bench"""

import sys

import numpy as np

from .pixel import INJECTION_IDLE, Pixel
from .search import patiently
from .spice import COLUMN_FIXTURE, BenchError, Setup, run_bench
from .waveform import hit_response

# hits in the neighbour, the quiet pixel at a 1 ke- threshold
CHARGES = (20000.0, 100000.0)
HIT_TIME = 100e-9
WINDOW = 6e-6
TIME_STEP = 2e-9
LINES = ("vfbk", "vref", "vth")
NEIGHBOUR_FIXTURE = COLUMN_FIXTURE + ("neighbour_tb.spice",)


def excursion(time, value, start):
    """Largest distance of a waveform from its level just before start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = np.searchsorted(time, start, side="right") - 1
    if before < 0 or before >= len(time) - 1:
        raise BenchError("the waveform does not span the hit")
    return float(np.max(np.abs(value[before:] - value[before])))


def hit_neighbour(pixel, charge):
    """Run a hit of the given electrons in the neighbour; return the quiet pixel's response and the lines' excursions."""
    params = dict(pixel.params, hit_charge=charge, hit_time=HIT_TIME)
    body = list(INJECTION_IDLE)
    vectors = ["v(hit)", "v(hitn)"] + [f"v({line})" for line in LINES]
    control = [f"save {' '.join(vectors)}", f"tran {TIME_STEP:.6g} {WINDOW:.6g}"]
    waves, _ = pixel.simulator.run(f"neighbour hit {charge:.0f} e-", params, body, control, vectors)

    # the neighbour must fire, else the run tests nothing
    still = np.zeros_like(waves["time"])
    neighbour = hit_response(waves["time"], waves["v(hitn)"], still, pixel.vdd, HIT_TIME)
    if neighbour.rise is None:
        raise BenchError(f"the neighbour did not fire on {charge:.0f} e-")
    quiet = hit_response(waves["time"], waves["v(hit)"], still, pixel.vdd, HIT_TIME)
    swings = {line: excursion(waves["time"], waves[f"v({line})"], HIT_TIME) for line in LINES}
    return quiet.high_before or quiet.rise is not None, swings


def measure_neighbours(pixel, figures):
    """Tune the quiet pixel to 1 ke- and count its firings on hits in the neighbour."""
    dvth, threshold = pixel.tune()
    figures.add("dvth_mv", dvth * 1e3, 4)
    figures.add("threshold_e", threshold, 1)

    false_hits = 0
    largest = dict.fromkeys(LINES, 0.0)
    for charge in CHARGES:
        fired, swings = hit_neighbour(pixel, charge)
        figures.add(f"fired_{charge / 1000:.0f}ke", fired, 0)
        false_hits += fired
        for line, swing in swings.items():
            largest[line] = max(largest[line], swing)
    figures.add("false_hits", false_hits, 0)
    for line in LINES:
        figures.add(f"{line}_excursion_uv", largest[line] * 1e6, 1)
    return false_hits


def bench(figures):
    pixel = Pixel(Setup.from_environment(), "neighbours", fixture=NEIGHBOUR_FIXTURE)
    patiently(pixel, lambda attempt: measure_neighbours(pixel, attempt), 3.2e-6, figures)
    figures.add("pixel_extracted", pixel.simulator.extracted, 0)
    figures.add("transients", pixel.runs, 0)
    figures.add("cpu_s", pixel.cpu, 1)


if __name__ == "__main__":
    sys.exit(run_bench("neighbours", bench))
