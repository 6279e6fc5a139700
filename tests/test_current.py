"""Current bench: the preamplifier's load and the averaging"""

import numpy as np
import pytest

from pixelbench.current import mean_after, pmos_between, preamp_load_vectors, subcircuit_lines
from pixelbench.spice import BenchError

EXTRACTED = """* pixel, extracted
.subckt pixel IN OUT VDD VSS
X1 VDD xcsa_vbl xcsa_drain VDD sg13_lv_pmos w=2u l=4u
X2 xcsa_drain VCAS xcsa_n1 VSS sg13_lv_nmos w=3u l=0.2u
X3 xcsa_drain xcsa_vbl VDD
+ VDD sg13_lv_pmos w=1u l=4u
X4 VDD xcmp_y HIT VDD sg13_lv_pmos w=0.3u l=0.13u
.ends pixel
.subckt other A VDD
X9 VDD A xcsa_drain VDD sg13_lv_pmos w=1u l=1u
.ends other
"""

SCHEMATIC = """.subckt csa IN OUT VBP_CSA VCAS VDD VSS
XM2 DRAIN VCAS N1 VSS sg13_lv_nmos w=6u l=0.2u
XM3 DRAIN VBL VDD VDD sg13_lv_pmos w=2u l=4u
XDP VDD VBL VDD VDD sg13_lv_pmos w=5u l=5u
.ends csa
"""


# load devices of the extracted pixel, drain and source either way round
def test_load_found_in_extracted_pixel():
    vectors = preamp_load_vectors(EXTRACTED, SCHEMATIC, extracted=True)
    assert vectors == ["@n.xdut.x1.nsg13_lv_pmos[ids]", "@n.xdut.x3.nsg13_lv_pmos[ids]"]


# only the pixel's own devices count
def test_other_subcircuits_ignored():
    instances = subcircuit_lines(EXTRACTED, "pixel")
    assert [words[0] for words in instances] == ["X1", "X2", "X3", "X4"]


# the schematic's load, and not its decoupling device
def test_load_found_in_schematic():
    assert preamp_load_vectors("", SCHEMATIC, extracted=False) == ["@n.xdut.xcsa.xm3.nsg13_lv_pmos[ids]"]


def test_nmos_between_the_nets_is_not_a_load():
    assert pmos_between([["X2", "xcsa_drain", "g", "VDD", "VSS", "sg13_lv_nmos"]], "xcsa_drain", "vdd") == []


def test_missing_load_fails():
    with pytest.raises(BenchError):
        preamp_load_vectors(".subckt pixel A B\n.ends\n", SCHEMATIC, extracted=True)


# a time-weighted mean, not a mean of samples
def test_mean_weights_time():
    time = np.array([0.0, 1.0, 2.0, 2.1, 4.0])
    value = np.array([9.0, 1.0, 1.0, 3.0, 3.0])
    assert mean_after(time, value, 1.0) == pytest.approx((1.0 * 1.0 + 0.1 * 2.0 + 1.9 * 3.0) / 3.0)


def test_mean_needs_samples():
    with pytest.raises(BenchError):
        mean_after(np.array([0.0, 1.0]), np.array([1.0, 2.0]), 1.0)
