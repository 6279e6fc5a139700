"""ENC contributions by block"""

import pytest

from pixelbench.noise_terms import block_of, enc_by_block, read_terms
from pixelbench.spice import BenchError

SUMMARY = """inoise_total = 1.0e+00
onoise_total = 5.0e-03
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos = 9.9e-02
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_idid = 3.0e-03
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_flicker = 4.0e-03
onoise_total_n.xdut.xfb.xms.nsg13_lv_nmos = 7.0e-01
onoise_total_n.xdut.xfb.xms.nsg13_lv_nmos_idid = 1.0e-03
onoise_total_n.xbias.xrfbk.nr1 = 5.0e-04
onoise_total_n.xbias.xrfbk.nr1_body 1/f noise = 3.0e-04
onoise_total_n.xbias.xrfbk.nr1_thermal = 4.0e-04
onoise_total_rinj = 2.0e-06
onoise_total_rinj_thermal = 2.0e-06
"""


def test_device_totals_are_left_out():
    names = [name for name, _ in read_terms(SUMMARY)]
    assert "n.xdut.xfb.xms.nsg13_lv_nmos" not in names
    assert "rinj" not in names
    assert "n.xbias.xrfbk.nr1_body 1/f noise" in names
    assert len(names) == 7


@pytest.mark.parametrize(
    "source, block",
    [
        ("n.xdut.xcsa.xm1.nsg13_lv_nmos_idid", "xdut.xcsa"),
        ("n.xbias.xrfbk.nr1_body 1/f noise", "xbias"),
        ("rinj_thermal", "rinj"),
    ],
)
def test_block_of(source, block):
    assert block_of(source) == block


def test_enc_by_block_adds_in_quadrature():
    encs = enc_by_block(read_terms(SUMMARY), peak=0.05)
    assert encs["xdut.xcsa"] == pytest.approx(0.005 / 0.05 * 1000)
    assert encs["xdut.xfb"] == pytest.approx(0.001 / 0.05 * 1000)
    assert encs["xbias"] == pytest.approx(0.0005 / 0.05 * 1000)


def test_larger_peak_lowers_every_enc():
    small = enc_by_block(read_terms(SUMMARY), peak=0.025)
    large = enc_by_block(read_terms(SUMMARY), peak=0.05)
    assert small["xdut.xcsa"] == pytest.approx(2 * large["xdut.xcsa"])


@pytest.mark.parametrize("peak", [0.0, -0.01])
def test_bad_peak_fails(peak):
    with pytest.raises(BenchError):
        enc_by_block(read_terms(SUMMARY), peak)


@pytest.mark.parametrize(
    "text",
    ["", "onoise_total = 1e-3\n", "onoise_total_n.xdut.xcsa.xm1.n_idid = abc\n", "onoise_total_n.xdut.xcsa.xm1.n_idid\n",
     "onoise_total_rinj_thermal = -1e-6\n"],
)
def test_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        read_terms(text)
