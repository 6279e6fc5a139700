"""Supply, preamplifier and column current bench"""

import sys

import numpy as np

from .pixel import INJECTION_IDLE
from .spice import COLUMN_FIXTURE, BenchError, Setup, Simulator, join_continuations, report, run_bench

# idle run, averaged over its second half
RUN_TIME = 2e-6
AVERAGE_FROM = 1e-6
TIME_STEP = 5e-9


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuations folded in."""
    lines, inside = [], False
    for line in join_continuations(text):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1] == name
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] == "x":
            lines.append(line.split())
    return lines


def pmos_between(instances, first, second):
    """Names of the PMOS instances whose drain and source are the two nets, in either order."""
    wanted = {first.lower(), second.lower()}
    found = []
    for words in instances:
        model = next((word for word in words[1:] if "=" not in word and "pmos" in word.lower()), None)
        if model and len(words) >= 6 and {words[1].lower(), words[3].lower()} == wanted:
            found.append(words[0].lower())
    return found


def preamp_load_vectors(netlist, schematic, extracted):
    """ngspice vectors of the drain current of the preamplifier's load devices."""
    if extracted:
        names = pmos_between(subcircuit_lines(netlist, "pixel"), "xcsa_drain", "vdd")
        paths = [f"xdut.{name}" for name in names]
    else:
        names = pmos_between(subcircuit_lines(schematic, "csa"), "drain", "vdd")
        paths = [f"xdut.xcsa.{name}" for name in names]
    if not paths:
        raise BenchError("no PMOS load between the preamplifier's drain and VDD")
    return [f"@n.{path}.nsg13_lv_pmos[ids]" for path in paths]


def mean_after(time, value, start):
    """Time-weighted mean of a waveform from start to its end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    if keep.sum() < 2:
        raise BenchError(f"fewer than two samples after {start:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def bench(figures):
    setup = Setup.from_environment()
    simulator = Simulator(setup, "current", fixture=COLUMN_FIXTURE)
    schematic = (setup.root / "circuits" / "csa.spice").read_text()
    loads = preamp_load_vectors(setup.netlist, schematic, simulator.extracted)
    report(f"current: preamplifier load {', '.join(loads)}")

    # run the column idle and read every current
    body = list(INJECTION_IDLE)
    control = [f"save i(vddp) i(vddb) {' '.join(loads)}", f"tran {TIME_STEP:.6g} {RUN_TIME:.6g}"]
    control += ["let pixel_idd = -i(vddp)", "let column_idd = -i(vddb)", f"let load_ids = abs({' + '.join(loads)})"]
    waves, _ = simulator.run("idle column", {}, body, control, ["pixel_idd", "column_idd", "load_ids"])

    # average the second half
    figures.add("supply_current_ua", mean_after(waves["time"], waves["pixel_idd"], AVERAGE_FROM) * 1e6, 3)
    figures.add("preamp_current_ua", mean_after(waves["time"], waves["load_ids"], AVERAGE_FROM) * 1e6, 3)
    figures.add("column_current_ua", mean_after(waves["time"], waves["column_idd"], AVERAGE_FROM) * 1e6, 2)
    figures.add("rail_drop_mv", setup.params.get("rail_drop", 0.0) * 1e3, 1)
    figures.add("pixel_extracted", simulator.extracted, 0)


if __name__ == "__main__":
    sys.exit(run_bench("current", bench))
