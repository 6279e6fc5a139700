"""ngspice batch runs through run_deck; fails where ngspice is missing"""

import math
import shutil

import pytest

from pixelbench.spice import BenchError, run_deck
from pixelbench.waveform import crossings

RC = [
    "* RC step",
    "VIN in 0 PWL(0 0 10n 0 10.01n 1)",
    "R1 in out 1k",
    "C1 out 0 1p",
]


@pytest.fixture(autouse=True)
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the bench runs cannot be checked")


def test_rc_step_crossing(tmp_path):
    waves, stopped = run_deck(tmp_path, "rc", RC, ["tran 10p 20n"], ["v(in)", "v(out)"])
    assert not stopped
    half = crossings(waves["time"], waves["v(out)"], 0.5, "rise")
    assert len(half) == 1
    assert half[0] == pytest.approx(10.005e-9 + 1e-9 * math.log(2), abs=0.02e-9)
    assert (tmp_path / "rc.log").is_file()


def test_stop_condition_ends_the_run(tmp_path):
    control = ["stop when v(out) > 0.5", "tran 10p 20n"]
    waves, stopped = run_deck(tmp_path, "rc", RC, control, ["v(in)", "v(out)"])
    assert stopped
    assert waves["time"][-1] < 12e-9


def test_broken_deck_fails(tmp_path):
    lines = RC + ["X1 in out no_such_cell"]
    with pytest.raises(BenchError):
        run_deck(tmp_path, "broken", lines, ["tran 10p 20n"], ["v(in)", "v(out)"])


def test_missing_vector_fails(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, "missing", RC, ["tran 10p 20n"], ["v(in)", "v(nowhere)"])
