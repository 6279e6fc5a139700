"""ngspice runs for the pixel command benches"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    """A simulation or a measurement that cannot give its figure."""


def report(message):
    """Progress line, kept off stdout where the figures go."""
    print(message, file=sys.stderr, flush=True)


class Figures:
    """Figures of one bench, printed together as 'name = number' lines."""

    def __init__(self):
        self.values = {}

    def add(self, name, value, digits, quiet=False):
        if name in self.values:
            raise ValueError(f"figure {name} given twice")
        self.values[name] = (float(value), digits)
        if not quiet:
            report(f"{name}: {value:.{digits}f}")

    def extend(self, other):
        for name, (value, digits) in other.values.items():
            self.add(name, value, digits, quiet=True)

    def __getitem__(self, name):
        return self.values[name][0]

    def __contains__(self, name):
        return name in self.values

    def lines(self):
        return [f"{name} = {value:.{digits}f}" for name, (value, digits) in self.values.items()]

    def print(self):
        for line in self.lines():
            print(line, flush=True)


def run_bench(name, body):
    """Run body(figures) and print its figures, the failure last; returns the exit code."""
    figures = Figures()
    try:
        body(figures)
    except BenchError as error:
        figures.print()
        report(f"{name} failed: {error}")
        return 1
    figures.print()
    return 0


# log lines that void a run
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfatal\b",
        r"\babort",
        r"timestep too small",
        r"singular matrix",
        r"too many iterations",
        r"simulation interrupted",
        r"no such vector",
        r"unknown subckt",
        r"could not find",
        r"cannot open",
        r"can't open",
    )
]

# Gmin stepping may pass through a singular matrix on its way to an
# operating point, which counts only if the stepping does not complete. A
# singular matrix reported just before the stepping starts is the one that
# started it, and counts the same way.
GMIN_START = re.compile(r"starting dynamic gmin stepping", re.IGNORECASE)
GMIN_DONE = re.compile(r"dynamic gmin stepping completed", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)

# a `stop when` breakpoint ends the transient with these two lines
STOP_MARK = "condition met: stop"
STOP_NOISE = [
    re.compile(r"too many iterations without convergence", re.IGNORECASE),
    re.compile(r"tran simulation interrupted", re.IGNORECASE),
]


class OperatingPointFailed(BenchError):
    """Newton found no operating point, and ngspice fell back to a transient one."""


TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


def check_log(text):
    """Raise BenchError on any line of an ngspice log that voids the run."""
    stopped = STOP_MARK in text
    lines = text.splitlines()
    stepping = set()
    for index, line in enumerate(lines):
        if GMIN_START.search(line):
            done = next((later for later in range(index + 1, len(lines)) if GMIN_DONE.search(lines[later])), None)
            if done is not None:
                stepping.update(range(index + 1, done))
                before = index - 1
                while before >= 0 and not lines[before].strip():
                    before -= 1
                if before >= 0 and SINGULAR.search(lines[before]):
                    stepping.add(before)
    for index, line in enumerate(lines):
        if stopped and any(noise.search(line) for noise in STOP_NOISE):
            continue
        if index in stepping and SINGULAR.search(line):
            continue
        if TRANSIENT_OP.search(line):
            raise OperatingPointFailed(f"ngspice reported: {line.strip()}")
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise BenchError(f"ngspice reported: {line.strip()}")
    return stopped


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the scale ('time', 'frequency'
    or 'v-sweep') and the given vector names.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulation output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"empty simulation output {path}")

    # match the header with the saved vectors
    header = [name.lower() for name in lines[0]]
    wanted = [scale] + [name.lower() for name in names]
    if header != wanted:
        raise BenchError(f"{path}: columns {header}, expected {wanted}")

    # convert every row, refusing short or non-numeric ones
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(wanted):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(wanted)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    if not rows:
        raise BenchError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate([scale] + list(names))}


def header_vdd(text):
    """Supply voltage from the `.param vdd=` line of a corner header."""
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError("the corner header has no single '.param vdd=' line")
    return float(found[0])


def nominal_header(text):
    """The corner header with the mismatch sections of the model libraries swapped for the plain ones."""
    return re.sub(r"^(\s*\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)


def kit_root(text):
    """PDK folder of the kit named by the header's model libraries."""
    match = re.search(r"^\s*\.lib\s+(\S+)/libs\.tech/", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the corner header names no model library under libs.tech")
    return Path(match.group(1))


def join_continuations(text):
    """SPICE lines with their '+' continuations folded in."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in join_continuations(text) if line.lower().startswith(".subckt")}


def instances(text):
    """Tokens without '=' of each X instance line, in order: name, nodes, then the subcircuit."""
    for line in join_continuations(text):
        if line[:1].lower() == "x":
            yield [token for token in line.split() if "=" not in token]


def used_subcircuits(text):
    """Names that X instances call, the last token without '='."""
    return {tokens[-1].lower() for tokens in instances(text) if len(tokens) >= 2}


def pixel_hits(text):
    """Instance name and HIT node of each pixel instance in a fixture, in the order given."""
    hits = []
    for tokens in instances(text):
        if tokens[-1].lower() == "pixel":
            if len(tokens) < 5:
                raise BenchError(f"pixel instance without a HIT node: {' '.join(tokens)}")
            hits.append((tokens[0].lower(), tokens[3].lower()))
    return hits


def extract_subcircuits(library_text, names):
    """Copy the named .subckt blocks out of a library, failing on any that it lacks."""
    wanted = {name.lower() for name in names}
    found = {}
    current = None
    for line in library_text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt") and lowered.split()[1] in wanted:
            current = lowered.split()[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if lowered.startswith(".ends"):
                current = None
    missing = wanted - found.keys()
    if missing:
        raise BenchError(f"the kit library lacks {', '.join(sorted(missing))}")
    return "\n".join("\n".join(found[name]) for name in sorted(found)) + "\n"


def pixel_definition(netlist, schematic):
    """The text that defines `pixel` for a run, and whether the netlist holds it.

    A netlist that already defines `pixel` holds the drawn and extracted
    pixel, which the schematic must never replace, since ngspice keeps the
    last definition of a subcircuit without a warning.
    """
    if "pixel" in defined_subcircuits(netlist):
        return "", True
    if "pixel" not in defined_subcircuits(schematic):
        raise BenchError("circuits/pixel.spice does not define pixel")
    return schematic, False


def refuse_redefinitions(texts):
    """Fail where any subcircuit is defined twice across the files of a run."""
    seen = {}
    for name, text in texts.items():
        for line in join_continuations(text):
            if not line.lower().startswith(".subckt"):
                continue
            cell = line.split()[1].lower()
            if cell in seen:
                raise BenchError(f"subcircuit {cell} is defined in {seen[cell]} and again in {name}")
            seen[cell] = name


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@dataclass
class Setup:
    """Files and settings that signoff hands to a command bench."""

    root: Path
    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str
    seed: str
    params: dict

    @classmethod
    def from_environment(cls, environ=os.environ):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"):
            if not environ.get(name):
                raise BenchError(f"{name} is not set: run the bench through signoff")

        # refuse a .spiceinit that loads no compact models
        spiceinit = Path(environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        if not spiceinit.is_file() or "osdi" not in spiceinit.read_text():
            raise BenchError(f"{spiceinit} loads no OSDI models, so the kit's MOS devices are missing")

        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[name]).is_file():
                raise BenchError(f"{name} names {environ[name]}, which is missing")
        header = Path(environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        vdd = header_vdd(header)
        if environ.get("SIGNOFF_VDD") and abs(float(environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
            raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']} differs from the header's vdd {vdd}")
        return cls(
            root=Path.cwd(),
            folder=Path(environ["SIGNOFF_DIR"]),
            header=header,
            netlist=netlist,
            vdd=vdd,
            corner=environ.get("SIGNOFF_CORNER", ""),
            seed=environ.get("SIGNOFF_SEED", ""),
            params=fixture_params(environ),
        )


# fixture parameters that a row may set with `at`
FIXTURE_PARAMS = ("rail_drop",)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 10m, 1.5meg or 2e-3."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def fixture_params(environ):
    """Fixture parameters that signoff passes as SIGNOFF_<NAME>, as numbers."""
    return {
        name: spice_number(environ[f"SIGNOFF_{name.upper()}"])
        for name in FIXTURE_PARAMS
        if environ.get(f"SIGNOFF_{name.upper()}")
    }


# testbench files that every run includes after the pixel
PIXEL_FIXTURE = ("column_tb.spice", "pixel_tb.spice")
COLUMN_FIXTURE = ("column_tb.spice", "pixel_tb.spice", "column_load.spice")
BLOCK_FIXTURE = ("column_tb.spice", "block_tb.spice")


class Simulator:
    """Writes one deck per run into its own work folder and runs ngspice on it."""

    def __init__(self, setup, name, nominal=False, fixture=PIXEL_FIXTURE, kit_cells=()):
        self.setup = setup
        self.folder = setup.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("run[0-9]*.*"):
            stale.unlink()
        self.runs = 0
        self.cpu = 0.0

        # Copy the corner, the netlist, the pixel and the testbench fixture into
        # the folder, so that every run of a search sees the same netlist.
        files = {}
        for file_name, folder in [("pixel.spice", "circuits")] + [(name, "benches") for name in fixture]:
            path = setup.root / folder / file_name
            if not path.is_file():
                raise BenchError(f"{path} is missing: run the bench from the project root")
            files[file_name] = path.read_text()
        texts = {
            "header.spice": nominal_header(setup.header) if nominal else setup.header,
            "cells.spice": setup.netlist,
        }
        pixel, self.extracted = pixel_definition(setup.netlist, files.pop("pixel.spice"))
        texts["pixel.spice"] = pixel
        texts.update(files)
        report(f"{name}: pixel {'extracted, from the netlist' if self.extracted else 'from the schematic circuits/pixel.spice'}")

        # add the kit cells that the fixture loads
        wiring = texts["pixel.spice"] + "".join(files.values())
        needed = used_subcircuits(wiring) - defined_subcircuits(wiring + setup.netlist)
        kit_names = {name for name in needed if name.startswith("sg13g2_")} | {name.lower() for name in kit_cells}
        library = kit_root(texts["header.spice"]) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        if kit_names and not library.is_file():
            raise BenchError(f"the kit's standard cell netlist {library} is missing")
        texts["kit.spice"] = extract_subcircuits(library.read_text(), kit_names) if kit_names else ""

        order = ["header.spice", "cells.spice", "kit.spice", "pixel.spice"] + list(fixture)
        refuse_redefinitions({name: texts[name] for name in order})

        # retry guesses, each pixel's HIT and second stage, or the body's hit
        stage = "xcmp_y" if self.extracted else "xcmp.y"
        pixels = pixel_hits("\n".join(files.values()))
        self.guesses = [(hit, f"{instance}.{stage}") for instance, hit in pixels] or [("hit", None)]
        for name in order:
            (self.folder / name).write_text(texts[name])
        self.includes = [self.folder / name for name in order]

    def run(self, title, params, body, control, vectors, scale="time"):
        """Run one deck and return its waveforms and whether a stop condition ended it.

        Where Newton finds no operating point, the run is repeated with the
        HIT of every pixel in the fixture set first high, then low, and its
        comparator's second stage the other way, as a starting guess, since
        near the comparator's balance HIT alone leads Newton nowhere. A
        transient operating point is never taken, since it can leave a
        latch or the comparator undecided.
        """
        self.runs += 1
        lines = [f"* {title}"]
        lines += [f".include {path}" for path in self.includes]
        params = dict(self.setup.params, **params)
        lines += [f".param {name}={value:.9g}" for name, value in params.items()]
        # Start the operating point with gmin stepping: plain Newton fails on
        # this pixel and wastes about a sixth of each run before it gives up.
        lines += [".options noinit noopiter"]
        lines += body
        guesses = [[]]
        for level in (self.setup.vdd, 0.0):
            nodes = []
            for hit, stage in self.guesses:
                nodes.append(f"v({hit})={level:.6g}")
                if stage:
                    nodes.append(f"v({stage})={self.setup.vdd - level:.6g}")
            guesses.append([".nodeset " + " ".join(nodes)])
        before = cpu_seconds()
        try:
            for attempt, guess in enumerate(guesses):
                stem = f"run{self.runs:03d}" + (f"_{attempt}" if attempt else "")
                try:
                    return run_deck(self.folder, stem, lines + guess, control, vectors, scale)
                except OperatingPointFailed as error:
                    if attempt == len(guesses) - 1:
                        raise
                    report(f"  {self.folder.name} run {self.runs}: no operating point ({error}), retried with a guess")
        finally:
            self.cpu += cpu_seconds() - before


def run_deck(folder, stem, lines, control, vectors, scale="time"):
    """Write STEM.sp into folder, run ngspice in batch mode on it and read the vectors it wrote.

    Returns the waveforms and whether a `stop when` condition ended the run.
    """
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    data = folder / f"{stem}.txt"
    data.unlink(missing_ok=True)

    # close the deck with its control block
    text = list(lines) + [".control", "set wr_singlescale", "set wr_vecnames"]
    text += list(control)
    text += [f"wrdata {data.name} " + " ".join(vectors), ".endc", ".end"]
    deck.write_text("\n".join(text) + "\n")

    # run it and keep its log beside it
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log.write_text(result.stdout + result.stderr)

    # name the first failure that the log shows, then the exit code
    try:
        stopped = check_log(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}")
        waves = read_wrdata(data, vectors, scale)
    except BenchError as error:
        raise type(error)(f"{deck}: {error}") from None
    return waves, stopped
