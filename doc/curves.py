#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 100

# recovery budget and the specification's ENC limit
SHIFT_BUDGET_US = 5.0
SHIFT_BUDGET_E = 200.0
ENC_LIMIT_FF = 100.0
ENC_LIMIT_E = 150.0

# histogram bin of the thresholds
BIN_E = 50.0

# S-curve axis and the stable threshold's rule
SCURVE_CHARGE_E = 2000.0
TRIMMED_SPREAD_E = 80.0

# Figure lines start in the first column, so that the indented code lines of
# a traceback in the same log never pass for figures.
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DataError(RuntimeError):
    """A run folder that lacks a figure or holds one that cannot be read."""


def report(message):
    print(f"curves: {message}", flush=True)


def read_figures(path, bench):
    """The 'name = number' lines of one bench log, refusing a failed run and a garbled or repeated figure."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith(f"{bench} failed:"):
            raise DataError(f"{path}:{number}: the bench failed ({line})")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise DataError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DataError(f"{path} lacks {', '.join(missing)}")
    if figures["pixel_extracted"] != 1:
        raise DataError(f"{path} was not simulated on the extracted pixel")


def sample_number(folder):
    match = re.fullmatch(r".+_sample_([0-9]+)", folder.name)
    if not match:
        raise DataError(f"{folder} is not named as a mismatch sample")
    return int(match.group(1))


# readers, one a figure

def read_recovery(run):
    """Threshold shift and ToT of 2 ke- against the delay after the hit, a dict for each corner."""
    folders = sorted(path for path in (Path(run) / "spec" / "recovery").glob("*") if path.is_dir())
    if not folders:
        raise DataError(f"{run} holds no recovery run")
    corners = {}
    for folder in folders:
        log = folder / "command.log"
        figures = read_figures(log, "recovery")
        delays = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"shift_([0-9]+)us_e", name)))
        if len(delays) < 2:
            raise DataError(f"{log} has {len(delays)} delays, at least two are needed")
        names = ["hit_e", "threshold_e", "tot_2ke_ns", "pixel_extracted"]
        names += [f"{kind}_{delay}us_{unit}" for delay in delays for kind, unit in (("threshold", "e"), ("tot_2ke", "ns"))]
        require(figures, names, log)
        corners[folder.name] = {
            "hit_e": figures["hit_e"],
            "threshold_e": figures["threshold_e"],
            "tot_ns": figures["tot_2ke_ns"],
            "delay_us": delays,
            "shift_e": [figures[f"shift_{delay}us_e"] for delay in delays],
            "tot_after_ns": [figures[f"tot_2ke_{delay}us_ns"] for delay in delays],
        }
    return corners


def read_values(path):
    """Rows of a spec/values.csv table, with the value as a number."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: header {reader.fieldnames}, expected row, where and value")
        rows = []
        for number, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise DataError(f"{path}:{number}: the row has the wrong number of fields")
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise DataError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            if not math.isfinite(row["value"]):
                raise DataError(f"{path}:{number}: value is {row['value']}")
            rows.append(row)
    return rows


def read_enc(run):
    """ENC against Cdet in fF, a sorted list of pairs for each corner."""
    path = Path(run) / "spec" / "values.csv"
    curves = {}
    for row in read_values(path):
        if row["row"] != "enc":
            continue
        match = re.fullmatch(r"(\S+) cdet=([0-9]+(?:\.[0-9]+)?)f", row["where"])
        if not match:
            raise DataError(f"{path}: cannot read the corner and Cdet in fF from {row['where']!r}")
        corner, cdet = match.group(1), float(match.group(2))
        if any(cdet == seen for seen, _ in curves.get(corner, [])):
            raise DataError(f"{path}: {corner} has Cdet {cdet:g} fF twice")
        curves.setdefault(corner, []).append((cdet, row["value"]))
    if not curves:
        raise DataError(f"{path} has no enc row")
    for corner, points in curves.items():
        if len(points) < 2:
            raise DataError(f"{path}: {corner} has one Cdet, a curve needs two")
        points.sort()
    return curves


def read_trim(run):
    """Untrimmed and trimmed thresholds of every mismatch sample, in sample order."""
    folders = [path for path in (Path(run) / "spec" / "trim").glob("*") if path.is_dir()]
    if len(folders) < 2:
        raise DataError(f"{run} holds {len(folders)} trim samples, at least two are needed")
    folders.sort(key=sample_number)
    numbers = [sample_number(folder) for folder in folders]
    if numbers != list(range(1, len(folders) + 1)):
        raise DataError(f"{run}: the trim samples are {numbers}, not 1 to {len(folders)}")
    untrimmed, trimmed = [], []
    for folder in folders:
        log = folder / "command.log"
        figures = read_figures(log, "trim")
        require(figures, ["threshold_untrimmed_e", "threshold_trimmed_e", "pixel_extracted"], log)
        untrimmed.append(figures["threshold_untrimmed_e"])
        trimmed.append(figures["threshold_trimmed_e"])
    return {"untrimmed_e": untrimmed, "trimmed_e": trimmed}


def read_columns(path, columns):
    """Rows of numbers under '#' comment lines, each with the given count of columns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path} has {len(rows)} rows, at least two are needed")
    return rows


def model_folders(run):
    folders = sorted(path for path in (Path(run) / "spec" / "model").glob("*") if path.is_dir())
    if not folders:
        raise DataError(f"{run} holds no model run")
    return folders


def read_tot(run):
    """ToT of the model and of the drawn pixel against charge, for each corner."""
    corners = {}
    for folder in model_folders(run):
        log = folder / "command.log"
        require(read_figures(log, "model"), ["tot_error_pct", "pixel_extracted"], log)
        rows = read_columns(folder / "tot.txt", 3)
        charges = [row[0] for row in rows]
        if charges != sorted(charges) or len(set(charges)) != len(charges):
            raise DataError(f"{folder / 'tot.txt'}: the charges do not rise")
        corners[folder.name] = {
            "charge_ke": [row[0] / 1000 for row in rows],
            "model_ns": [row[1] for row in rows],
            "pixel_ns": [row[2] for row in rows],
        }
    return corners


def read_scurves(run):
    """The model's 1 ke- threshold, its stable threshold and the ENC, for each corner."""
    corners = {}
    for folder in model_folders(run):
        log = folder / "command.log"
        figures = read_figures(log, "model")
        require(figures, ["model_threshold_e", "stable_threshold_e", "enc_e", "pixel_extracted"], log)
        if not figures["enc_e"] > 0:
            raise DataError(f"{log}: ENC is {figures['enc_e']}")
        corners[folder.name] = {
            "threshold_e": figures["model_threshold_e"],
            "stable_e": figures["stable_threshold_e"],
            "enc_e": figures["enc_e"],
        }
    return corners


def scurve(charge, threshold, enc):
    """Probability that a charge fires a pixel of the given threshold and ENC."""
    return 0.5 * math.erfc((threshold - charge) / (math.sqrt(2) * enc))


def sigma(values):
    """Sample standard deviation."""
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# plots, one a figure

def corner_order(data):
    return sorted(data, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))


def plot_recovery(corners, path):
    figure, (shift_axes, tot_axes) = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in corner_order(corners):
        data = corners[corner]
        colour = COLOURS.get(corner)
        shift_axes.plot(data["delay_us"], data["shift_e"], "o-", color=colour, label=corner)
        tot_axes.plot(data["delay_us"], data["tot_after_ns"], "o-", color=colour, label=corner)
        tot_axes.axhline(data["tot_ns"], color=colour, linestyle=":", linewidth=1)
    tot_axes.plot([], [], color="grey", linestyle=":", linewidth=1, label="no hit")
    hit_ke = max(data["hit_e"] for data in corners.values()) / 1000
    delays = sorted({delay for data in corners.values() for delay in data["delay_us"]})

    # mark the budget at its delay
    shift_axes.plot([SHIFT_BUDGET_US], [SHIFT_BUDGET_E], "kv", label=f"budget at {SHIFT_BUDGET_US:g} us")
    shift_axes.axhline(0, color="grey", linewidth=0.5)
    shift_axes.set_ylabel("Threshold shift (e-)")
    tot_axes.set_ylabel("ToT of 2 ke- (ns)")

    # label the delays themselves on a log axis
    for axes in (shift_axes, tot_axes):
        axes.set_xscale("log")
        axes.xaxis.set_major_locator(ticker.FixedLocator(delays))
        axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axes.xaxis.set_minor_locator(ticker.NullLocator())
        axes.set_xlabel(f"Delay after {hit_ke:g} ke- (us)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_enc(curves, path):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in corner_order(curves):
        cdet, enc = zip(*curves[corner])
        axes.plot(cdet, enc, "o-", color=COLOURS.get(corner), label=corner)
    axes.plot([ENC_LIMIT_FF], [ENC_LIMIT_E], "kv", label=f"limit at {ENC_LIMIT_FF:g} fF")
    axes.set_xlabel("Detector capacitance Cdet (fF)")
    axes.set_ylabel("ENC (e- rms)")
    highest = max(max(enc for _, enc in points) for points in curves.values())
    axes.set_ylim(0, 1.1 * max(highest, ENC_LIMIT_E))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_trim(thresholds, path):
    untrimmed, trimmed = thresholds["untrimmed_e"], thresholds["trimmed_e"]
    low = math.floor(min(untrimmed + trimmed) / BIN_E) * BIN_E
    high = max(math.ceil(max(untrimmed + trimmed) / BIN_E) * BIN_E, low + BIN_E)
    bins = [low + BIN_E * index for index in range(round((high - low) / BIN_E) + 1)]
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.hist(untrimmed, bins=bins, alpha=0.6, color="tab:grey", label=f"untrimmed, sigma {sigma(untrimmed):.0f} e-")
    axes.hist(trimmed, bins=bins, alpha=0.8, color="tab:blue", label=f"trimmed, sigma {sigma(trimmed):.0f} e-")
    axes.set_xlabel("Threshold (e-)")
    axes.set_ylabel(f"Samples (of {len(untrimmed)})")
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_tot(corners, path):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in corner_order(corners):
        data = corners[corner]
        colour = COLOURS.get(corner)
        axes.plot(data["charge_ke"], data["pixel_ns"], "o-", color=colour, label=f"{corner}, drawn pixel")
        axes.plot(data["charge_ke"], data["model_ns"], "s--", color=colour, label=f"{corner}, model")
    axes.set_xlabel("Charge (ke-)")
    axes.set_ylabel("ToT (ns)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_scurves(corners, path):
    charges = [SCURVE_CHARGE_E * index / 400 for index in range(401)]
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in corner_order(corners):
        data = corners[corner]
        colour = COLOURS.get(corner)
        axes.plot(
            charges,
            [scurve(charge, data["threshold_e"], data["enc_e"]) for charge in charges],
            color=colour,
            label=f"{corner}, {data['threshold_e']:.0f} e-, ENC {data['enc_e']:.0f} e-",
        )

    # the stable setting at tt: the mean pixel and one 3 sigma below it
    if "tt" in corners:
        data = corners["tt"]
        low = data["stable_e"] - 3 * TRIMMED_SPREAD_E
        for threshold, style, name in ((data["stable_e"], "--", "stable mean"), (low, ":", "3 sigma below")):
            axes.plot(
                charges,
                [scurve(charge, threshold, data["enc_e"]) for charge in charges],
                color="grey",
                linestyle=style,
                label=f"tt {name}, {threshold:.0f} e-",
            )
    axes.set_xlabel("Injected charge (e-)")
    axes.set_ylabel("Hit probability")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


FIGURES = {
    "recovery": (read_recovery, plot_recovery, "recovery.png"),
    "enc": (read_enc, plot_enc, "enc_cdet.png"),
    "trim": (read_trim, plot_trim, "threshold_trim.png"),
    "tot": (read_tot, plot_tot, "tot_charge.png"),
    "scurves": (read_scurves, plot_scurves, "scurves.png"),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim run folders.")
    for name in FIGURES:
        parser.add_argument(f"--{name}", type=Path, metavar="RUN", help=f"run folder of the {name} curve")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent, help="folder for the PNG files")
    options = parser.parse_args(arguments)
    chosen = [name for name in FIGURES if getattr(options, name)]
    if not chosen:
        parser.error("give at least one run folder")

    # read every run before drawing any
    data = {}
    try:
        for name in chosen:
            reader = FIGURES[name][0]
            data[name] = reader(getattr(options, name))
            report(f"read {name} from {getattr(options, name)}")
    except DataError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    # draw them
    for name in chosen:
        _, plotter, file_name = FIGURES[name]
        plotter(data[name], options.out / file_name)
        report(f"wrote {options.out / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
