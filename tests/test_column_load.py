"""Load that the column fixture hangs on every line, against one pixel's"""

import os
import subprocess
from pathlib import Path

import pytest

from pixelbench.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "pixel.spice"
FREQUENCY = 1e3
OTHER_PIXELS = 255

# line levels of the column at tt, from an operating point of the current bench,
# in the order of the pixel's ports
LINES = {
    "vth": 0.198,
    "vbp_csa": 0.426,
    "vcas": 0.513,
    "vbp_fb": 0.718,
    "vbn_lp": 0.366,
    "vfbk": 0.431,
    "vbp_pc": 0.824,
    "vbp_cmp": 0.722,
    "vbp_dac": 0.897,
    "vref": 0.186,
    "vbr": 0.222,
}


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the column load cannot be simulated")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (ngspice / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"{ngspice} holds no SG13G2 model libraries")
    return ngspice


def extracted_pixel():
    """The drawn pixel as signoff extracts it, which is the pixel that the column benches hang."""
    if not (ROOT / "build" / "layout" / "pixel.gds").is_file():
        pytest.fail("build/layout/pixel.gds is missing: run make layout first")
    result = subprocess.run(["signoff", "extract", "signoff/pixel_layout.toml", "pixel"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0 and EXTRACTED.is_file(), f"signoff extract failed:\n{result.stdout}{result.stderr}"
    return EXTRACTED


def column_deck(ngspice, pixel):
    """One extracted pixel on lines of its own beside the fixture's other pixels, each line on a source."""
    models = ngspice / "models"
    lines = ["* column load against one pixel"]
    lines += [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
              f".lib {models}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]
    lines += [f".include {pixel}"]
    lines += [".param cdet=100f vinj_rest=1.0 supply_start=1 supply_ramp=1n"]
    lines += [f".include {ROOT}/benches/column_load.spice"]

    # hold the fixture's lines, and a single pixel's, at the column's levels
    for line, level in LINES.items():
        lines.append(f"VREST_{line} {line} 0 dc {level}")
        lines.append(f"VONE_{line} one_{line} 0 dc {level}")
    lines += ["VONE_inj one_inj 0 dc 0", "VONE_vdd one_vdd 0 dc {vdd}", "VONE_high one_high 0 dc {vdd}"]
    lines += ["CONE_in one_in 0 {cdet}", "CONE_hit one_hit 0 2f"]
    lines.append("XONE one_in one_inj one_hit one_high 0 0 0 0 " + " ".join(f"one_{line}" for line in LINES)
                 + " one_vdd 0 pixel")
    return lines


def capacitances(folder, ngspice, pixel, pairs):
    """Excite each line's two sources alone and return {line: (other pixels' capacitance, one pixel's)} in farads."""
    init = [f"osdi {ngspice}/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
    deck = column_deck(ngspice, pixel)
    found = {}
    for name, rest, one in pairs:
        control = [f"alter @{rest}[acmag]=1", f"alter @{one}[acmag]=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        control += [f"let rest_c = imag(-i({rest}))/(2*pi*{FREQUENCY:g})",
                    f"let one_c = imag(-i({one}))/(2*pi*{FREQUENCY:g})"]
        waves, _ = run_deck(folder, f"load_{name}", deck, control, ["rest_c", "one_c"], "frequency")
        found[name] = (float(waves["rest_c"][0]), float(waves["one_c"][0]))
    return found


# every line and INJ carry 255 times one pixel's load
def test_column_load_scales_with_the_other_pixels(tmp_path):
    ngspice = kit_models()
    pairs = [(line, f"vrest_{line}", f"vone_{line}") for line in LINES] + [("inj", "vinjr", "vone_inj")]
    found = capacitances(tmp_path, ngspice, extracted_pixel(), pairs)
    wrong = []
    for name, (rest, one) in found.items():
        ratio = rest / one
        print(f"{name}: other pixels {rest * 1e12:.4f} pF, one pixel {one * 1e15:.3f} fF, ratio {ratio:.1f}")
        if abs(ratio / OTHER_PIXELS - 1) > 0.01:
            wrong.append(f"{name} {ratio:.1f}")
    assert not wrong, f"column load is not {OTHER_PIXELS} pixels on: {', '.join(wrong)}"
