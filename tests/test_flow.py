"""Trim search flow figures"""

import json
import shutil

import pytest

from pixelbench.flow import (
    CORNER_REPORT,
    FINISH_METRICS,
    ROUTE_METRICS,
    ROUTE_REPORT,
    check_route_report,
    check_worst,
    corner_slacks,
    flow_figures,
    main,
    route_violations,
    section_slack,
    worst,
)
from pixelbench.spice import BenchError, Figures

HEADING = "corner "


def read(cases, name):
    return (cases / name).read_text()


def reversed_sections(text):
    """The same report with its corner sections in the opposite order."""
    sections = []
    for line in text.splitlines(keepends=True):
        if line.startswith(HEADING):
            sections.append([])
        sections[-1].append(line)
    by_corner = {}
    for section in sections:
        by_corner.setdefault(section[0].split()[1], []).append("".join(section))
    return "".join("".join(parts) for parts in reversed(list(by_corner.values())))


def test_clean_report_gives_each_corner(cases):
    slacks = corner_slacks(read(cases, "corner_checks_clean.rpt"))
    assert slacks["setup"] == {"slow": pytest.approx(13.5345), "fast": pytest.approx(19.0127)}
    assert slacks["hold"] == {"slow": pytest.approx(0.2110), "fast": pytest.approx(0.1274)}
    assert worst(slacks["setup"]) == ("slow", pytest.approx(13.5345))
    assert worst(slacks["hold"]) == ("fast", pytest.approx(0.1274))


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_at_fast_only(cases, flip, corners):
    text = read(cases, "corner_checks_fast_violated.rpt")
    slacks = corner_slacks(reversed_sections(text) if flip else text, corners)
    assert worst(slacks["setup"]) == ("fast", pytest.approx(-0.4210))
    assert worst(slacks["hold"]) == ("fast", pytest.approx(-0.0320))
    assert slacks["setup"]["slow"] == pytest.approx(13.5345)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_at_slow_only(cases, flip, corners):
    text = read(cases, "corner_checks_slow_violated.rpt")
    slacks = corner_slacks(reversed_sections(text) if flip else text, corners)
    assert worst(slacks["setup"]) == ("slow", pytest.approx(-1.2050))
    assert worst(slacks["hold"]) == ("slow", pytest.approx(-0.0150))
    assert slacks["hold"]["fast"] == pytest.approx(0.1274)


def test_missing_corner_fails(cases):
    with pytest.raises(BenchError, match="fast"):
        corner_slacks(read(cases, "corner_checks_missing_fast.rpt"))


def test_garbled_slack_fails(cases):
    with pytest.raises(BenchError, match="20.88.41"):
        corner_slacks(read(cases, "corner_checks_garbled.rpt"))


def test_unknown_corner_fails(cases):
    text = read(cases, "corner_checks_clean.rpt")
    with pytest.raises(BenchError, match="typical"):
        corner_slacks(text + "corner typical report_checks -path_delay max\n")


def test_repeated_section_fails(cases):
    text = read(cases, "corner_checks_clean.rpt")
    with pytest.raises(BenchError, match="twice"):
        corner_slacks(text + "corner slow report_checks -path_delay min\n")


def test_path_of_another_corner_fails(cases):
    text = read(cases, "corner_checks_clean.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(BenchError, match="under corner fast"):
        corner_slacks(text)


def test_hold_path_among_setup_paths_fails(cases):
    text = read(cases, "corner_checks_clean.rpt").replace("Path Type: max", "Path Type: min", 1)
    with pytest.raises(BenchError, match="min path"):
        corner_slacks(text)


@pytest.mark.parametrize("lines", [["No paths found."], ["Startpoint: hit[0] (input port clocked by clk)"], []])
def test_section_without_slack_fails(lines):
    with pytest.raises(BenchError):
        section_slack(lines, "slow", "max")


@pytest.mark.parametrize("line", ["   1.5000   slack (VIOLATED)", "  -1.5000   slack (MET)", "   nan   slack (MET)", "   inf   slack (MET)", "   slack (MET)"])
def test_slack_line_that_disagrees_or_is_no_number_fails(line):
    with pytest.raises(BenchError):
        section_slack([line], "slow", "max")


def test_violation_rounded_to_zero_stays_negative():
    assert section_slack(["   -0.0000   slack (VIOLATED)"], "fast", "min") == pytest.approx(-1e-4)


def test_route_violations_are_read(cases):
    assert route_violations(json.loads(read(cases, "route_metrics_clean.json"))) == 0
    assert route_violations(json.loads(read(cases, "route_metrics_violations.json"))) == 4


@pytest.mark.parametrize("name", ["route_metrics_missing.json", "route_metrics_garbled.json"])
def test_route_metrics_without_a_count_fail(cases, name):
    with pytest.raises(BenchError):
        route_violations(json.loads(read(cases, name)))


@pytest.mark.parametrize("count", [-1, 1.5, True, None])
def test_route_count_must_be_a_count(count):
    with pytest.raises(BenchError):
        route_violations({"detailedroute__route__drc_errors": count})


def test_worst_slack_must_agree_with_the_flow(cases):
    metrics = json.loads(read(cases, "finish_metrics_clean.json"))
    check_worst("setup", 13.5345, metrics)
    check_worst("hold", 0.1274, metrics)
    with pytest.raises(BenchError, match="hold"):
        check_worst("hold", -0.1274, metrics)
    with pytest.raises(BenchError, match="setup"):
        check_worst("setup", 19.0127, metrics)


@pytest.mark.parametrize("metrics", [{}, {"finish__timing__setup__ws": "17.5x"}, {"finish__timing__setup__ws": float("nan")}])
def test_worst_slack_without_the_flow_figure_fails(metrics):
    with pytest.raises(BenchError):
        check_worst("setup", 17.5909, metrics)


def test_routing_report_must_agree_with_the_metrics(cases):
    check_route_report(read(cases, "route_drc_clean.rpt"), 0)
    check_route_report(read(cases, "route_drc_four.rpt"), 4)
    with pytest.raises(BenchError):
        check_route_report(read(cases, "route_drc_four.rpt"), 0)
    with pytest.raises(BenchError):
        check_route_report(read(cases, "route_drc_clean.rpt"), 4)


CLEAN = {
    CORNER_REPORT: "corner_checks_clean.rpt",
    FINISH_METRICS: "finish_metrics_clean.json",
    ROUTE_METRICS: "route_metrics_clean.json",
    ROUTE_REPORT: "route_drc_clean.rpt",
}


def work_folder(root, cases, files):
    """A flow work folder holding the named cases under the flow's own file names."""
    reports = root / "reports" / "ihp-sg13g2" / "trim_search" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "trim_search" / "base"
    for folder in (reports, logs):
        folder.mkdir(parents=True, exist_ok=True)
    for target, source in files.items():
        if source:
            folder = logs if target.endswith(".json") else reports
            shutil.copy(cases / source, folder / target)
    return root


def test_flow_figures_from_a_work_folder(cases, tmp_path):
    files = {
        CORNER_REPORT: "corner_checks_fast_violated.rpt",
        FINISH_METRICS: "finish_metrics_fast_violated.json",
        ROUTE_METRICS: "route_metrics_violations.json",
        ROUTE_REPORT: "route_drc_four.rpt",
    }
    figures = Figures()
    flow_figures(work_folder(tmp_path, cases, files), figures)
    assert figures["setup_slack_ns"] == pytest.approx(-0.4210)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0320)
    assert figures["setup_slack_slow_ns"] == pytest.approx(13.5345)
    assert figures["route_violations"] == 4


def test_bench_prints_its_figures(cases, tmp_path, capsys):
    assert main(["flow", str(work_folder(tmp_path, cases, CLEAN))]) == 0
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    assert "setup_slack_ns = 13.5345" in lines
    assert "hold_slack_ns = 0.1274" in lines
    assert "route_violations = 0" in lines
    assert "setup_slack_ns: 13.5345, worst at the slow corner" in printed.err
    assert "hold_slack_ns: 0.1274, worst at the fast corner" in printed.err


@pytest.mark.parametrize("missing", sorted(CLEAN))
def test_bench_fails_on_a_missing_file(cases, tmp_path, missing):
    files = dict(CLEAN, **{missing: None})
    assert main(["flow", str(work_folder(tmp_path, cases, files))]) == 1


def test_bench_fails_when_the_metrics_disagree(cases, tmp_path):
    files = dict(CLEAN, **{FINISH_METRICS: "finish_metrics_fast_violated.json"})
    assert main(["flow", str(work_folder(tmp_path, cases, files))]) == 1


def test_bench_fails_on_a_missing_folder(tmp_path):
    assert main(["flow", str(tmp_path / "none")]) == 1
