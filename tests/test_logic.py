"""Trim search logic bench output"""

import pytest

from pixelbench import logic
from pixelbench.logic import parse_line, parse_log, run_folder
from pixelbench.spice import BenchError


def read(cases, name):
    return (cases / f"logic_{name}.txt").read_text()


def edit(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# whole logs

def test_clean_log(cases):
    log = parse_log(read(cases, "clean"))
    assert log.rows == 4
    assert list(log.cases) == ["power_up_reset", "search", "mid_search_reset", "search_after_reset"]
    assert [code.found for code in log.cases["search"].codes] == [3, 27, 31, 0]
    assert (log.failures, log.unknown_outputs) == (0, 0)


def test_wrong_code_counts_once(cases):
    log = parse_log(read(cases, "wrong_code"))
    assert (log.wrong_codes, log.failed_checks, log.failures) == (1, 0, 1)
    wrong = [code for case in log.cases.values() for code in case.codes if code.wrong]
    assert [(code.row, code.found, code.expected) for code in wrong] == [(1, 31, 27)]


def test_failed_check_counts_as_failure(cases):
    text = edit(read(cases, "clean"), "check spacing pass min_ns=10000.0", "check spacing fail min_ns=5600.0")
    text = edit(text, "summary wrong_codes 0 failed_checks 0", "summary wrong_codes 0 failed_checks 1")
    log = parse_log(text)
    assert (log.wrong_codes, log.failed_checks, log.failures) == (0, 1, 1)
    assert log.cases["search"].checks["spacing"] is False
    assert log.cases["search_after_reset"].checks["spacing"] is True


def test_unknown_outputs_are_summed_over_both_resets(cases):
    log = parse_log(read(cases, "unknown"))
    assert log.unknown_outputs == 5
    assert log.cases["power_up_reset"].unknown == {"asserted": 3, "released": 0}
    assert log.cases["mid_search_reset"].unknown == {"asserted": 2, "released": 0}
    assert log.cases["search"].codes[2].found is None
    assert (log.wrong_codes, log.failed_checks, log.failures) == (1, 1, 2)


@pytest.mark.parametrize("name", ["truncated", "garbled"])
def test_bad_logs_fail(cases, name):
    with pytest.raises(BenchError):
        parse_log(read(cases, name))


# single faults written into the clean log

@pytest.mark.parametrize(
    "old, new",
    [
        ("summary wrong_codes 0 failed_checks 0", "summary wrong_codes 1 failed_checks 0"),
        ("summary wrong_codes 0 failed_checks 0 unknown_outputs 0", "summary wrong_codes 0 failed_checks 0"),
        ("code 0 spread 3 3 ok", "code 0 spread 3 3 wrong"),
        ("code 0 spread 3 3 ok", "code 0 spread 4 3 ok"),
        ("code 0 spread 3 3 ok", "code 0 spread 32 32 ok"),
        ("code 0 spread 3 3 ok", "code 1 spread 3 3 ok"),
        ("code 0 spread 3 3 ok\n", ""),
        ("check margin pass least_e=34.5\n", ""),
        ("check idle pass injections=0\n", ""),
        ("check injections pass count=80", "check injections passed count=80"),
        ("unknown_outputs asserted 0", "unknown_outputs asserted none"),
        ("case mid_search_reset\n", ""),
        ("case search\n", "case search_after_reset\n"),
        ("rows 4", "rows four"),
        ("rows 4\n", ""),
        ("case search\n", "case search\nERROR: trim_search_tb.sv:120: assertion failed\n"),
        ("failed_checks 0 unknown_outputs 0\n", "failed_checks 0 unknown_outputs 0\ncode 0 spread 3 3 ok\n"),
        ("unknown_outputs released 0\n", "unknown_outputs released 0\ncode 0 spread 3 3 ok\n"),
    ],
)
def test_faulty_logs_fail(cases, old, new):
    with pytest.raises(BenchError):
        parse_log(edit(read(cases, "clean"), old, new))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_log("")


# single lines

def test_foreign_lines_are_ignored():
    assert parse_line("benches/logic/trim_search_tb.sv:268: $finish called at 2013012500 (1ps)") is None
    assert parse_line("") is None


@pytest.mark.parametrize("token", ["x", "X", "z", "1x"])
def test_unknown_code_is_wrong(token):
    _, (code,) = parse_line(f"code 7 spread {token} 12 wrong")
    assert code.found is None and code.wrong


def test_unknown_expected_code_fails():
    with pytest.raises(BenchError):
        parse_line("code 7 spread 12 x wrong")


# run set-up

def test_run_folder_from_the_command_line(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    assert run_folder([str(tmp_path)]) == tmp_path


def test_run_folder_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder([]) == tmp_path


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        run_folder([])


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError):
        logic.simulate(tmp_path)
