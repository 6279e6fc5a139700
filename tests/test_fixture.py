"""Polarity of the testbench fixture and the decks' injections"""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CAP_AREA = 1.5e-15
CAP_PERIMETER = 40e-18


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def evaluate(expression, names):
    python = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w(])",
                    lambda match: repr(spice_number(match[0])), expression.strip("{}' "))
    return float(eval(python, {"__builtins__": {}, "floor": math.floor}, names))


def parameters(*paths, vdd=1.2):
    names = {"vdd": vdd, "cap_carea": CAP_AREA}
    for path in paths:
        for card in cards(path):
            if card.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card[6:]):
                    names[name] = evaluate(value, names)
    return names


def pwl(card, names):
    body = re.search(r"pwl\s*\((.*)\)", card, re.I)
    if not body:
        raise ValueError(f"no PWL in {card!r}")
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", body[1])
    values = [evaluate(word, names) for word in words]
    if len(values) % 2:
        raise ValueError(f"odd PWL point count in {card!r}")
    return list(zip(values[0::2], values[1::2]))


def injection_cards():
    found = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for card in cards(deck):
            words = card.split()
            if words[0].upper() == "VINJ" and words[1:3] == ["inj_src", "0"] and "pwl" in card.lower():
                found.append((deck, card))
    return found


# leakage sign
def test_leakage_is_drawn_out_of_in():
    leak = [card.split() for card in cards(ROOT / "benches/pixel_tb.spice") if card.split()[0].upper() == "ILEAK"]
    assert len(leak) == 1
    plus, minus = leak[0][1:3]
    assert (plus.lower(), minus.lower()) == ("in", "ret"), "a positive ileak must leave IN for the sensor's return"


# detector between IN and the sensor's return, which the fixture drives
def test_detector_returns_to_driven_node():
    detector = [card.split() for card in cards(ROOT / "benches/pixel_tb.spice") if card.split()[0].upper() == "CDET"]
    assert len(detector) == 1 and [node.lower() for node in detector[0][1:3]] == ["in", "ret"]
    sources = [card.split() for card in cards(ROOT / "benches/column_tb.spice") if card.split()[0].upper() == "VRET"]
    assert len(sources) == 1 and [node.lower() for node in sources[0][1:3]] == ["ret", "0"]


# injection capacitor shared by pixel and fixture
def test_fixture_cinj_matches_pixel():
    names = parameters(ROOT / "benches/column_tb.spice")
    card = next(card for card in cards(ROOT / "circuits/pixel.spice") if card.upper().startswith("XCINJ"))
    width = spice_number(re.search(r"w=(\S+)", card)[1]) * 1e6
    length = spice_number(re.search(r"l=(\S+)", card)[1]) * 1e6
    assert (names["cinj_w"], names["cinj_l"]) == pytest.approx((width, length))
    expected = CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length)
    assert names["cinj"] == pytest.approx(expected, rel=1e-9)


# injection edges
def test_decks_inject_on_falling_edges_and_return_slowly():
    cases = injection_cards()
    assert cases, "no deck has a PWL injection"
    for deck, card in cases:
        names = parameters(ROOT / "benches/column_tb.spice", deck)
        points = pwl(card, names)
        print(f"{deck.name}: {len(points)} PWL points")
        for (start, low), (end, high) in zip(points, points[1:]):
            assert end > start, f"{deck.name}: time does not advance"
            if high > low:
                current = names["cinj"] * (high - low) / (end - start)
                assert current < 0.3e-9, f"{deck.name}: rising INJ edge drives {current * 1e9:.2f} nA"
                assert end - start >= 10e-6, f"{deck.name}: rising INJ edge shorter than 10 us"


def test_injected_charge_is_cinj_times_step():
    names = parameters(ROOT / "benches/column_tb.spice", ROOT / "benches/function.sp")
    card = next(card for deck, card in injection_cards() if deck.name == "function.sp")
    levels = [value for _, value in pwl(card, names)]
    steps = [high - low for high, low in zip(levels, levels[1:]) if high - low > 1e-6]
    charges = [round(step * names["cinj"] / 1.602177e-19) for step in steps]
    assert charges == [300, 2000, 5000, 20000, 2000]


# parser checks
@pytest.mark.parametrize("text, value", [("1.8", 1.8), ("50n", 50e-9), ("1meg", 1e6), ("2.001u", 2.001e-6), ("3e-3", 3e-3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1..2u", "u1"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_rising_step_is_caught():
    names = {"cinj": 5e-15}
    points = pwl("VINJ a 0 PWL(0 0 1u 0 1.001u 0.5)", names)
    assert points[-1] == pytest.approx((1.001e-6, 0.5))
    current = names["cinj"] * 0.5 / 1e-9
    assert current > 0.3e-9
