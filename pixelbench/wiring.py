"""Wiring capacitance of the drawn pixel"""

import re

from .spice import BenchError, join_continuations

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 3.6e-16, 0.126f or 2meg, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


class Wiring:
    """Plain capacitors of one subcircuit of a netlist, by pair of nets."""

    def __init__(self, pairs):
        self.pairs = pairs

    @classmethod
    def from_netlist(cls, netlist, cell="pixel"):
        """The wiring of cell, or None where the netlist does not define it."""
        pairs = {}
        inside = False
        found = False
        for line in join_continuations(netlist):
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
                inside = found = True
                continue
            if keyword == ".ends" and inside:
                inside = False
                continue
            if not inside or keyword[0] != "c":
                continue

            # record a capacitor by its pair of nets, in either order
            if len(fields) < 4:
                raise BenchError(f"capacitor line without a value: {line}")
            first, second = fields[1].lower(), fields[2].lower()
            value = spice_number(fields[3].split("=")[-1])
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
        if not found:
            return None
        return cls(pairs)

    def between(self, first, second):
        return self.pairs.get(tuple(sorted((first.lower(), second.lower()))), 0.0)

    def total(self, net):
        """Every capacitance that touches the net, to any other net."""
        net = net.lower()
        return sum(value for pair, value in self.pairs.items() if net in pair and pair[0] != pair[1])
