"""ENC contributions by block"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from .spice import BenchError, Figures, report, run_bench

CONTRIBUTIONS = "noise_contributions.txt"
TERM = re.compile(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$")
PEAK = re.compile(r"^peak_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_terms(text):
    """Integrated output noise of every noise source, in V rms, from ngspice's noise summary.

    Device totals are left out, because the kit's compact models give
    totals that disagree with their own sources; only the sources, which
    are named as the device total plus an underscore and a kind, are kept.
    """
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("onoise_total_"):
            continue
        match = TERM.match(line)
        if not match:
            raise BenchError(f"line {number} of the noise summary is not 'name = value': {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"line {number} of the noise summary has no number: {line.strip()}") from None
        if value < 0:
            raise BenchError(f"line {number} of the noise summary is negative: {line.strip()}")
        values.append((match.group(1), value))
    if not values:
        raise BenchError("the noise summary lists no noise sources")
    names = {name for name, _ in values}
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    return [(name, value) for name, value in values if name not in totals]


def block_of(source):
    """Instance path of the block that holds a noise source: xdut.xcsa for the pixel's blocks, else the top instance."""
    name = source
    if name.startswith(("n.", "q.")):
        path = name.split(".")[1:-1]
    else:
        path = [name.rsplit("_", 1)[0]]
    return ".".join(path[:2]) if path[0] == "xdut" and len(path) > 2 else path[0]


def enc_by_block(terms, peak):
    """ENC in e- rms of each block's noise alone, from output noise terms and the 1 ke- peak in volts."""
    if not peak > 0:
        raise BenchError(f"the 1 ke- peak must be positive, not {peak}")
    power = defaultdict(float)
    for source, value in terms:
        power[block_of(source)] += value * value
    return {block: (total ** 0.5) / peak * 1000 for block, total in power.items()}


def bench(figures):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    summary = folder / CONTRIBUTIONS
    log = folder / "run.log"
    for path in (summary, log):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    found = PEAK.findall(log.read_text())
    if len(found) != 1:
        raise BenchError(f"{log} holds {len(found)} peak_mv lines, expected one")
    terms = read_terms(summary.read_text())
    report(f"noise terms: {len(terms)} sources")
    encs = enc_by_block(terms, float(found[0]) * 1e-3)
    for block, enc in sorted(encs.items(), key=lambda item: -item[1]):
        if enc >= 0.05:
            figures.add(f"enc_{block.replace('xdut.', '').replace('.', '_')}_e", enc, 1)
    figures.add("enc_quadrature_e", sum(enc * enc for enc in encs.values()) ** 0.5, 1)


if __name__ == "__main__":
    sys.exit(run_bench("noise_terms", bench))
