"""Trim search logic bench"""

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .spice import BenchError, report, run_bench

ROOT = Path(__file__).resolve().parent.parent

# the testbench's timescale must come ahead of the RTL, which has none
SOURCES = ("benches/logic/pixel_model.sv", "benches/logic/trim_search_tb.sv", "rtl/trim_search.sv")

CODES = 32

# cases in the order that the testbench runs them, with the checks each must print
SEARCH_CHECKS = ("finished", "injections", "spacing", "starts_at_msb", "noise_in_window", "noise_between")
RESET_CHECKS = ("asserted_values", "released_values")
CASES = {
    "power_up_reset": RESET_CHECKS + ("margin",),
    "search": SEARCH_CHECKS,
    "mid_search_reset": ("reached",) + RESET_CHECKS + ("idle",),
    "search_after_reset": SEARCH_CHECKS,
}
SEARCH_CASES = ("search", "search_after_reset")
RESET_CASES = ("power_up_reset", "mid_search_reset")

KEYWORDS = ("rows", "case", "code", "check", "unknown_outputs", "summary")
ERROR_WORDS = ("error", "fatal")


@dataclass
class Code:
    row: int
    kind: str
    found: int | None
    expected: int

    @property
    def wrong(self):
        return self.found != self.expected


@dataclass
class Case:
    name: str
    codes: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)
    unknown: dict = field(default_factory=dict)


@dataclass
class Log:
    rows: int
    cases: dict

    @property
    def wrong_codes(self):
        return sum(code.wrong for case in self.cases.values() for code in case.codes)

    @property
    def failed_checks(self):
        return sum(not passed for case in self.cases.values() for passed in case.checks.values())

    @property
    def unknown_outputs(self):
        return sum(sum(case.unknown.values()) for case in self.cases.values())

    @property
    def failures(self):
        return self.wrong_codes + self.failed_checks


def integer(token, line):
    try:
        return int(token)
    except ValueError:
        raise BenchError(f"garbled testbench line: {line!r}") from None


def code_value(token, line):
    """A code as printed, None where Icarus printed X or Z bits."""
    if token and set(token.lower()) <= set("0123456789xz") and set(token.lower()) & set("xz"):
        return None
    value = integer(token, line)
    if not 0 <= value < CODES:
        raise BenchError(f"code out of range in testbench line: {line!r}")
    return value


def parse_line(line):
    """Split one testbench line into its keyword and fields; None for a line that is not the testbench's."""
    words = line.split()
    if not words:
        return None
    if words[0].lower().rstrip(":") in ERROR_WORDS:
        raise BenchError(f"the simulation reported: {line.strip()}")
    keyword = words[0]
    if keyword not in KEYWORDS:
        return None

    # check each keyword's fields
    if keyword == "rows" and len(words) == 2:
        return keyword, (integer(words[1], line),)
    if keyword == "case" and len(words) == 2:
        return keyword, (words[1],)
    if keyword == "code" and len(words) == 6 and words[5] in ("ok", "wrong"):
        code = Code(integer(words[1], line), words[2], code_value(words[3], line), code_value(words[4], line))
        if code.expected is None or code.wrong != (words[5] == "wrong"):
            raise BenchError(f"testbench line contradicts itself: {line!r}")
        return keyword, (code,)
    if keyword == "check" and len(words) >= 3 and words[2] in ("pass", "fail"):
        return keyword, (words[1], words[2] == "pass", " ".join(words[3:]))
    if keyword == "unknown_outputs" and len(words) == 3:
        return keyword, (words[1], integer(words[2], line))
    if (
        keyword == "summary"
        and len(words) == 7
        and words[1::2] == ["wrong_codes", "failed_checks", "unknown_outputs"]
    ):
        return keyword, tuple(integer(word, line) for word in words[2::2])
    raise BenchError(f"garbled testbench line: {line!r}")


def parse_log(text):
    """Read the testbench's output; refuse it when a line is garbled or an expected line is missing."""
    rows = None
    cases = {}
    case = None
    summary = None
    for line in text.splitlines():
        parsed = parse_line(line)
        if parsed is None:
            continue
        keyword, fields = parsed
        if summary is not None:
            raise BenchError(f"testbench line after its summary: {line!r}")
        if keyword == "rows":
            if rows is not None or cases:
                raise BenchError(f"misplaced testbench line: {line!r}")
            rows = fields[0]
            continue
        if rows is None:
            raise BenchError(f"testbench line before the row count: {line!r}")
        if keyword == "summary":
            summary = fields
            continue
        if keyword == "case":
            name = fields[0]
            expected = list(CASES)[len(cases)] if len(cases) < len(CASES) else None
            if name != expected:
                raise BenchError(f"testbench case {name} out of order, expected {expected}")
            case = cases[name] = Case(name)
            continue
        if case is None:
            raise BenchError(f"testbench line outside a case: {line!r}")
        if keyword == "code":
            case.codes.append(fields[0])
        elif keyword == "check":
            name, passed, _ = fields
            if name in case.checks:
                raise BenchError(f"check {name} printed twice in case {case.name}")
            case.checks[name] = passed
        elif keyword == "unknown_outputs":
            name, bits = fields
            if name in case.unknown:
                raise BenchError(f"unknown outputs {name} printed twice in case {case.name}")
            case.unknown[name] = bits

    if rows is None:
        raise BenchError("the testbench printed no row count")
    log = Log(rows, cases)
    check_complete(log)
    if summary is None:
        raise BenchError("the testbench stopped before its summary")
    if summary != (log.wrong_codes, log.failed_checks, log.unknown_outputs):
        raise BenchError(
            f"testbench summary {summary} disagrees with its lines "
            f"({log.wrong_codes}, {log.failed_checks}, {log.unknown_outputs})"
        )
    return log


def check_complete(log):
    """Refuse a log that lacks a case, a pixel's code, a check or a reset count."""
    for name, checks in CASES.items():
        if name not in log.cases:
            raise BenchError(f"the testbench never ran case {name}")
        case = log.cases[name]
        missing = [check for check in checks if check not in case.checks]
        if missing:
            raise BenchError(f"case {name} lacks the checks {', '.join(missing)}")
        rows = sorted(code.row for code in case.codes)
        if name in SEARCH_CASES and rows != list(range(log.rows)):
            raise BenchError(f"case {name} printed codes for rows {rows}, expected 0 to {log.rows - 1}")
        if name not in SEARCH_CASES and rows:
            raise BenchError(f"case {name} printed codes")
        if name in RESET_CASES and not case.unknown:
            raise BenchError(f"case {name} printed no count of unknown outputs")


def show(keyword, fields):
    """Report one testbench line as progress."""
    if keyword == "case":
        report(f"case {fields[0]}")
    elif keyword == "code":
        code = fields[0]
        found = "X" if code.found is None else code.found
        mark = "  WRONG" if code.wrong else ""
        report(f"  row {code.row:2d} {code.kind:7s} code {found}, expected {code.expected}{mark}")
    elif keyword == "check":
        name, passed, detail = fields
        report(f"  {name}: {'pass' if passed else 'FAIL'} {detail}".rstrip())
    elif keyword == "unknown_outputs":
        report(f"  unknown outputs {fields[0]}: {fields[1]}")


def run_folder(argv):
    """The run folder: the command line's, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        raise BenchError("usage: python3 -m pixelbench.logic [FOLDER]")
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise BenchError("give a run folder or set SIGNOFF_DIR")


def simulate(folder):
    """Compile the testbench with Icarus and run it in folder; returns its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_search_tb.vvp"
    sources = [str(ROOT / source) for source in SOURCES]

    # compile
    report("compiling with iverilog -g2012")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True, cwd=folder
    )
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-2000:]}")

    # run, reporting each line as it comes
    lines = []
    with open(folder / "vvp.log", "w") as log:
        with subprocess.Popen(
            ["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
        ) as process:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                # leave a bad line to parse_log, which refuses it once vvp has ended
                try:
                    parsed = parse_line(line)
                except BenchError:
                    parsed = None
                if parsed is not None:
                    show(*parsed)
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}")
    return "".join(lines)


def measure_logic(figures, argv):
    folder = run_folder(argv)
    log = parse_log(simulate(folder))
    figures.add("wrong_codes", log.wrong_codes, 0)
    figures.add("failed_checks", log.failed_checks, 0)
    figures.add("failures", log.failures, 0)
    figures.add("unknown_outputs", log.unknown_outputs, 0)


if __name__ == "__main__":
    sys.exit(run_bench("logic", lambda figures: measure_logic(figures, sys.argv[1:])))
