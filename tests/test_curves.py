"""Readers and plots of the datasheet curves"""

import importlib.util
import shutil

import pytest
from matplotlib import image

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)
DataError = curves.DataError


@pytest.fixture
def runs(cases):
    return cases / "curves"


def copy_run(runs, name, tmp_path):
    target = tmp_path / name
    shutil.copytree(runs / name, target)
    return target


# bench logs

def test_figure_lines_only_from_the_first_column(runs):
    figures = curves.read_figures(runs / "recovery" / "spec" / "recovery" / "tt" / "command.log", "recovery")
    assert figures["shift_5us_e"] == 150.0
    assert figures["threshold_e"] == 1006.0
    assert "recovery" not in figures


def test_indented_lines_are_not_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Traceback (most recent call last):\n    shift_5us_e = measure()\nshift_5us_e = 150.0\n")
    assert curves.read_figures(log, "recovery") == {"shift_5us_e": 150.0}


def test_garbled_figure_fails(runs):
    with pytest.raises(DataError, match="tot_2ke_2us_ns is not a number"):
        curves.read_figures(runs / "recovery_garbled.log", "recovery")


def test_failed_bench_fails(runs):
    with pytest.raises(DataError, match="the bench failed"):
        curves.read_figures(runs / "recovery_failed.log", "recovery")


def test_missing_log_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        curves.read_figures(tmp_path / "command.log", "recovery")


def test_repeated_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("shift_5us_e = 150.0\nshift_5us_e = 151.0\n")
    with pytest.raises(DataError, match="given twice"):
        curves.read_figures(log, "recovery")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_infinite_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(f"shift_5us_e = {text}\n")
    with pytest.raises(DataError, match=f"shift_5us_e is {text}"):
        curves.read_figures(log, "recovery")


# recovery

def test_recovery_is_read_for_each_corner(runs):
    corners = curves.read_recovery(runs / "recovery")
    assert sorted(corners) == ["ff_hot", "tt"]
    tt = corners["tt"]
    assert tt["delay_us"] == [2, 5, 10, 20, 50]
    assert tt["shift_e"] == [400.0, 150.0, 70.0, 25.0, 5.0]
    assert tt["tot_after_ns"] == [61.2, 80.4, 90.1, 95.0, 98.0]
    assert tt["tot_ns"] == 98.5
    assert corners["ff_hot"]["delay_us"] == [2, 10]
    assert corners["ff_hot"]["shift_e"] == [300.0, 50.0]


def test_recovery_without_a_tot_fails(runs, tmp_path):
    run = copy_run(runs, "recovery", tmp_path)
    log = run / "spec" / "recovery" / "tt" / "command.log"
    log.write_text(log.read_text().replace("tot_2ke_20us_ns = 95.00\n", ""))
    with pytest.raises(DataError, match="lacks tot_2ke_20us_ns"):
        curves.read_recovery(run)


def test_recovery_on_the_schematic_fails(runs, tmp_path):
    run = copy_run(runs, "recovery", tmp_path)
    log = run / "spec" / "recovery" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("pixel_extracted = 1", "pixel_extracted = 0"))
    with pytest.raises(DataError, match="extracted"):
        curves.read_recovery(run)


def test_recovery_corner_without_log_fails(runs, tmp_path):
    run = copy_run(runs, "recovery", tmp_path)
    (run / "spec" / "recovery" / "ss_cold").mkdir()
    with pytest.raises(DataError, match="ss_cold/command.log is missing"):
        curves.read_recovery(run)


def test_empty_recovery_run_fails(tmp_path):
    with pytest.raises(DataError, match="no recovery run"):
        curves.read_recovery(tmp_path)


# ENC against Cdet

def test_enc_is_sorted_by_cdet_for_each_corner(runs):
    enc = curves.read_enc(runs / "enc")
    assert sorted(enc) == ["ff_hot", "tt"]
    assert enc["tt"] == [(0.0, 93.9), (100.0, 109.7), (200.0, 130.1)]
    assert enc["ff_hot"] == [(0.0, 101.7), (100.0, 119.7), (200.0, 142.1)]


@pytest.mark.parametrize(
    "case, message",
    [("values_garbled.csv", "not a number"), ("values_cdet_unit.csv", "Cdet in fF"), ("values_short_row.csv", "number of fields")],
)
def test_bad_values_fail(runs, tmp_path, case, message):
    (tmp_path / "spec").mkdir()
    shutil.copy(runs / case, tmp_path / "spec" / "values.csv")
    with pytest.raises(DataError, match=message):
        curves.read_enc(tmp_path)


def test_enc_needs_two_points_a_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nenc,tt cdet=100f,109.7,e- rms,schematic\n")
    with pytest.raises(DataError, match="one Cdet"):
        curves.read_enc(tmp_path)


def test_enc_without_rows_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DataError, match="no enc row"):
        curves.read_enc(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DataError, match="missing"):
        curves.read_enc(tmp_path)


# thresholds before and after trim

def test_trim_pairs_each_sample(runs):
    thresholds = curves.read_trim(runs / "trim")
    assert thresholds["untrimmed_e"] == [1107.8, 648.4, 1300.5]
    assert thresholds["trimmed_e"] == [971.4, 982.0, 955.5]


def test_trim_samples_in_numeric_order(runs, tmp_path):
    run = copy_run(runs, "trim", tmp_path)
    template = (run / "spec" / "trim" / "tt_sample_1" / "command.log").read_text()
    for number in range(4, 11):
        folder = run / "spec" / "trim" / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text(template.replace("971.4", f"{900 + number}.0"))
    assert curves.read_trim(run)["trimmed_e"][-1] == 910.0


def test_trim_missing_sample_fails(runs, tmp_path):
    run = copy_run(runs, "trim", tmp_path)
    shutil.rmtree(run / "spec" / "trim" / "tt_sample_2")
    with pytest.raises(DataError, match="not 1 to 2"):
        curves.read_trim(run)


def test_trim_without_trimmed_threshold_fails(runs, tmp_path):
    run = copy_run(runs, "trim", tmp_path)
    log = run / "spec" / "trim" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("threshold_trimmed_e = 955.5\n", ""))
    with pytest.raises(DataError, match="lacks threshold_trimmed_e"):
        curves.read_trim(run)


def test_sigma_is_the_sample_deviation():
    assert curves.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert curves.sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)


# plots and the command line

def test_every_figure_is_drawn_at_its_size(runs, tmp_path):
    status = curves.main(
        ["--recovery", str(runs / "recovery"), "--enc", str(runs / "enc"), "--trim", str(runs / "trim"), "--out", str(tmp_path)]
    )
    assert status == 0
    for name in ("recovery.png", "enc_cdet.png", "threshold_trim.png"):
        assert image.imread(tmp_path / name).shape[:2] == (420, 640)


def test_bad_run_draws_nothing(runs, tmp_path):
    status = curves.main(["--enc", str(runs / "enc"), "--trim", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert status == 1
    assert not list(tmp_path.glob("*.png"))


# model curves

def test_tot_reads_both_curves(runs):
    corners = curves.read_tot(runs / "model")
    assert corners["tt"]["charge_ke"] == [2.0, 5.0, 10.0, 20.0]
    assert corners["tt"]["model_ns"][2] == pytest.approx(195.33)
    assert corners["tt"]["pixel_ns"][2] == pytest.approx(203.76)


def test_tot_refuses_garbled_and_falling_rows(runs, tmp_path):
    run = copy_run(runs, "model", tmp_path)
    table = run / "spec" / "model" / "tt" / "tot.txt"
    text = table.read_text()
    table.write_text(text.replace("142.400", "fast"))
    with pytest.raises(DataError):
        curves.read_tot(run)
    table.write_text(text.replace("5000 ", "50000 "))
    with pytest.raises(DataError):
        curves.read_tot(run)
    table.unlink()
    with pytest.raises(DataError):
        curves.read_tot(run)


def test_scurves_read_the_model_figures(runs):
    corners = curves.read_scurves(runs / "model")
    assert corners["tt"] == {"threshold_e": 995.0, "stable_e": 820.0, "enc_e": 122.0}


def test_scurves_refuse_a_schematic_run(runs, tmp_path):
    run = copy_run(runs, "model", tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("pixel_extracted = 1", "pixel_extracted = 0"))
    with pytest.raises(DataError):
        curves.read_scurves(run)


def test_scurve_is_half_at_the_threshold():
    assert curves.scurve(995.0, 995.0, 122.0) == pytest.approx(0.5)
    assert curves.scurve(995.0 + 122.0, 995.0, 122.0) == pytest.approx(0.8413, abs=1e-4)
    assert curves.scurve(995.0 - 122.0, 995.0, 122.0) == pytest.approx(0.1587, abs=1e-4)


def test_model_plots_are_drawn(runs, tmp_path):
    assert curves.main(["--tot", str(runs / "model"), "--scurves", str(runs / "model"), "--out", str(tmp_path)]) == 0
    for name in ("tot_charge.png", "scurves.png"):
        assert image.imread(tmp_path / name).shape[:2] == (420, 640)
