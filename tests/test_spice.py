"""ngspice output parsing and run setup"""

import pytest

from pixelbench.spice import (
    COLUMN_FIXTURE,
    BenchError,
    Setup,
    Simulator,
    OperatingPointFailed,
    check_log,
    defined_subcircuits,
    extract_subcircuits,
    header_vdd,
    kit_root,
    nominal_header,
    pixel_definition,
    pixel_hits,
    read_wrdata,
    refuse_redefinitions,
    used_subcircuits,
)

VECTORS = ["v(hit)", "v(inj)"]


# wrdata files

def test_wrdata_columns(cases):
    waves = read_wrdata(cases / "wrdata_step.txt", VECTORS)
    assert list(waves) == ["time", "v(hit)", "v(inj)"]
    assert len(waves["time"]) == 8
    assert waves["time"][4] == pytest.approx(42e-9)
    assert waves["v(hit)"][4] == pytest.approx(1.2)
    assert waves["v(inj)"][2] == pytest.approx(0.8)


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_garbled.txt",
        "wrdata_short_row.txt",
        "wrdata_wrong_header.txt",
        "wrdata_backwards.txt",
        "wrdata_header_only.txt",
        "wrdata_empty.txt",
        "no_such_file.txt",
    ],
)
def test_wrdata_refuses_bad_files(cases, name):
    with pytest.raises(BenchError):
        read_wrdata(cases / name, VECTORS)


def test_wrdata_refuses_swapped_vectors(cases):
    with pytest.raises(BenchError):
        read_wrdata(cases / "wrdata_step.txt", ["v(inj)", "v(hit)"])


def test_wrdata_refuses_non_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(hit) v(inj)\n 0 nan 1\n")
    with pytest.raises(BenchError):
        read_wrdata(path, VECTORS)


# ngspice logs

def test_clean_log_passes(cases):
    assert check_log((cases / "log_clean.txt").read_text()) is False


def test_stopped_log_passes(cases):
    assert check_log((cases / "log_stopped.txt").read_text()) is True


@pytest.mark.parametrize(
    "name",
    ["log_timestep.txt", "log_unstopped_interrupt.txt", "log_models_missing.txt", "log_transient_op.txt"],
)
def test_failed_logs_raise(cases, name):
    with pytest.raises(BenchError):
        check_log((cases / name).read_text())


# a singular matrix passed through while gmin stepping completes, or that started it
@pytest.mark.parametrize("name", ["log_gmin_singular.txt", "log_singular_before_gmin.txt"])
def test_singular_matrix_of_completed_gmin_stepping_passes(cases, name):
    assert check_log((cases / name).read_text()) is False


@pytest.mark.parametrize(
    "name", ["log_gmin_unfinished.txt", "log_singular_after_gmin.txt", "log_singular_before_failed_gmin.txt"]
)
def test_singular_matrix_outside_completed_gmin_stepping_fails(cases, name):
    with pytest.raises(BenchError):
        check_log((cases / name).read_text())


def test_stop_does_not_hide_a_timestep_failure(cases):
    text = (cases / "log_stopped.txt").read_text() + (cases / "log_timestep.txt").read_text()
    with pytest.raises(BenchError):
        check_log(text)


# corner header

def test_header_vdd(cases):
    assert header_vdd((cases / "header_tt_sample.spice").read_text()) == pytest.approx(1.2)


def test_header_without_vdd_fails():
    with pytest.raises(BenchError):
        header_vdd(".temp 27\n")


def test_nominal_header_drops_mismatch(cases):
    text = nominal_header((cases / "header_tt_sample.spice").read_text())
    assert "_mismatch" not in text
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert "cornerCAP.lib cap_typ\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=3" in text


def test_kit_root(cases):
    assert str(kit_root((cases / "header_tt_sample.spice").read_text())) == "/opt/pdk/ihp-sg13g2"
    with pytest.raises(BenchError):
        kit_root(".temp 27\n")


# subcircuits

LIBRARY = """\
.subckt cell_a A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt cell_b A
+ Y VDD VSS
R1 A Y 1k
.ends cell_b
"""


def test_extract_subcircuits():
    text = extract_subcircuits(LIBRARY, ["cell_b"])
    assert text.startswith(".subckt cell_b A")
    assert "+ Y VDD VSS" in text
    assert "cell_a" not in text
    assert text.rstrip().endswith(".ends cell_b")


def test_extract_missing_subcircuit_fails():
    with pytest.raises(BenchError):
        extract_subcircuits(LIBRARY, ["cell_c"])


def test_used_and_defined_subcircuits():
    deck = "XCNT0 cnt0 cnt0_n hit\n+ cnt0_n rstb vddb 0 sg13g2_dfrbp_1\nXW a 0 cparasitic c=3f\n" + LIBRARY
    assert used_subcircuits(deck) == {"sg13g2_dfrbp_1", "cparasitic", "sg13_lv_nmos"}
    assert defined_subcircuits(deck) == {"cell_a", "cell_b"}


# signoff environment

def make_environment(tmp_path, vdd="1.2", spiceinit="osdi /x/psp103.osdi\n"):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text(spiceinit)
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": vdd,
        "SIGNOFF_CORNER": "tt",
        "SPICE_USERINIT_DIR": str(tmp_path / "spice"),
    }


def test_setup_reads_environment(tmp_path):
    setup = Setup.from_environment(make_environment(tmp_path))
    assert setup.vdd == pytest.approx(1.2)
    assert setup.corner == "tt"


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"])
def test_setup_needs_every_variable(tmp_path, missing):
    environ = make_environment(tmp_path)
    del environ[missing]
    with pytest.raises(BenchError):
        Setup.from_environment(environ)


def test_setup_needs_osdi_models(tmp_path):
    with pytest.raises(BenchError):
        Setup.from_environment(make_environment(tmp_path, spiceinit="set num_threads=1\n"))


def test_setup_refuses_vdd_mismatch(tmp_path):
    with pytest.raises(BenchError):
        Setup.from_environment(make_environment(tmp_path, vdd="1.14"))


def test_nominal_header_keeps_a_plain_header():
    text = ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n.temp -40\n.param vdd=1.14\n"
    assert nominal_header(text) == text


def test_setup_refuses_a_missing_header(tmp_path):
    environ = make_environment(tmp_path)
    environ["SIGNOFF_HEADER"] = str(tmp_path / "gone.spice")
    with pytest.raises(BenchError):
        Setup.from_environment(environ)


# pixel definition for a run

SCHEMATIC_PIXEL = ".subckt pixel IN OUT\nXCSA IN OUT csa\n.ends pixel\n"
EXTRACTED_PIXEL = ".subckt pixel IN OUT\nX0 OUT IN 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n"


def test_drawn_pixel_is_taken_from_the_netlist():
    text, extracted = pixel_definition(".subckt csa IN OUT\n.ends\n" + EXTRACTED_PIXEL, SCHEMATIC_PIXEL)
    assert extracted
    assert text == ""


def test_schematic_pixel_without_a_drawn_one():
    text, extracted = pixel_definition(".subckt csa IN OUT\n.ends\n", SCHEMATIC_PIXEL)
    assert not extracted
    assert text == SCHEMATIC_PIXEL


def test_schematic_without_pixel_fails():
    with pytest.raises(BenchError):
        pixel_definition("", ".subckt csa IN OUT\n.ends\n")


def test_second_definition_is_refused():
    with pytest.raises(BenchError, match="pixel"):
        refuse_redefinitions({"cells.spice": EXTRACTED_PIXEL, "pixel.spice": SCHEMATIC_PIXEL})


def test_redefinition_inside_one_file_is_refused():
    with pytest.raises(BenchError, match="csa"):
        refuse_redefinitions({"cells.spice": ".subckt csa A\n.ends\n.SUBCKT CSA A\n.ends\n"})


def test_distinct_definitions_pass():
    refuse_redefinitions({"cells.spice": ".subckt csa A\n.ends\n", "pixel.spice": SCHEMATIC_PIXEL})


def simulator_with(tmp_path, cases, netlist):
    from conftest import ROOT

    header = (cases / "header_tt_sample.spice").read_text()
    setup = Setup(root=ROOT, folder=tmp_path, header=header, netlist=netlist, vdd=1.2, corner="tt", seed="3", params={})
    return Simulator(setup, "walk")


def test_simulator_runs_the_drawn_pixel(tmp_path, cases):
    simulator = simulator_with(tmp_path, cases, EXTRACTED_PIXEL)
    assert simulator.extracted
    assert (tmp_path / "walk" / "pixel.spice").read_text() == ""
    assert "sg13_lv_nmos w=1u" in (tmp_path / "walk" / "cells.spice").read_text()


def test_simulator_falls_back_to_the_schematic(tmp_path, cases):
    simulator = simulator_with(tmp_path, cases, ".subckt csa IN OUT\n.ends\n")
    assert not simulator.extracted
    assert "XCSA" in (tmp_path / "walk" / "pixel.spice").read_text()


# the second stage's node as each netlist names it
def test_guess_nodes_follow_the_netlist(tmp_path, cases):
    assert simulator_with(tmp_path / "drawn", cases, EXTRACTED_PIXEL).guesses == [("hit", "xdut.xcmp_y")]
    schematic = simulator_with(tmp_path / "schematic", cases, ".subckt csa IN OUT\n.ends\n")
    assert schematic.guesses == [("hit", "xdut.xcmp.y")]


def test_simulator_refuses_a_netlist_with_two_pixels(tmp_path, cases):
    with pytest.raises(BenchError):
        simulator_with(tmp_path, cases, EXTRACTED_PIXEL + SCHEMATIC_PIXEL)


# operating point retries

def test_transient_operating_point_is_its_own_failure(cases):
    with pytest.raises(OperatingPointFailed):
        check_log((cases / "log_transient_op.txt").read_text())


def test_failed_operating_point_is_retried_with_hit_guesses(tmp_path, cases, monkeypatch):
    simulator = simulator_with(tmp_path, cases, EXTRACTED_PIXEL)
    seen = []

    def fake_run(folder, stem, lines, control, vectors, scale="time"):
        seen.append((stem, [line for line in lines if line.startswith(".nodeset")]))
        if len(seen) < 3:
            raise OperatingPointFailed("ngspice reported: Note: Transient op started")
        return {"time": []}, False

    monkeypatch.setattr("pixelbench.spice.run_deck", fake_run)
    simulator.run("test", {}, [], [], [])
    assert seen == [
        ("run001", []),
        ("run001_1", [".nodeset v(hit)=1.2 v(xdut.xcmp_y)=0"]),
        ("run001_2", [".nodeset v(hit)=0 v(xdut.xcmp_y)=1.2"]),
    ]


def test_column_guesses_set_every_pixel_hit(tmp_path, cases, monkeypatch):
    from conftest import ROOT

    header = (cases / "header_tt_sample.spice").read_text()
    setup = Setup(root=ROOT, folder=tmp_path, header=header, netlist=EXTRACTED_PIXEL, vdd=1.2, corner="tt",
                  seed="3", params={})
    simulator = Simulator(setup, "neighbours", fixture=COLUMN_FIXTURE + ("neighbour_tb.spice",))
    seen = []

    def fake_run(folder, stem, lines, control, vectors, scale="time"):
        seen.extend(line for line in lines if line.startswith(".nodeset"))
        raise OperatingPointFailed("ngspice reported: Note: Transient op started")

    monkeypatch.setattr("pixelbench.spice.run_deck", fake_run)
    with pytest.raises(OperatingPointFailed):
        simulator.run("test", {}, [], [], [])
    assert seen == [
        ".nodeset v(hit)=1.2 v(xdut.xcmp_y)=0 v(hitr)=1.2 v(xrest.xcmp_y)=0 v(hitn)=1.2 v(xnear.xcmp_y)=0",
        ".nodeset v(hit)=0 v(xdut.xcmp_y)=1.2 v(hitr)=0 v(xrest.xcmp_y)=1.2 v(hitn)=0 v(xnear.xcmp_y)=1.2",
    ]


# HIT nodes of the pixel instances
def test_pixel_hits_in_order():
    text = "XDUT in inj hit t4 pixel\nXREST inr injr hitr t4\n+ pixel m=255\nXCNT a b hit c dff\n"
    assert pixel_hits(text) == [("xdut", "hit"), ("xrest", "hitr")]


def test_pixel_instance_without_hit_fails():
    with pytest.raises(BenchError):
        pixel_hits("XDUT in inj pixel\n")


def test_operating_point_that_never_converges_fails(tmp_path, cases, monkeypatch):
    simulator = simulator_with(tmp_path, cases, EXTRACTED_PIXEL)

    def fake_run(folder, stem, lines, control, vectors, scale="time"):
        raise OperatingPointFailed("ngspice reported: Note: Transient op started")

    monkeypatch.setattr("pixelbench.spice.run_deck", fake_run)
    with pytest.raises(OperatingPointFailed):
        simulator.run("test", {}, [], [], [])


def test_other_failures_are_not_retried(tmp_path, cases, monkeypatch):
    simulator = simulator_with(tmp_path, cases, EXTRACTED_PIXEL)
    calls = []

    def fake_run(folder, stem, lines, control, vectors, scale="time"):
        calls.append(stem)
        raise BenchError("ngspice reported: Timestep too small")

    monkeypatch.setattr("pixelbench.spice.run_deck", fake_run)
    with pytest.raises(BenchError):
        simulator.run("test", {}, [], [], [])
    assert calls == ["run001"]


def test_wrdata_other_scales(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency hr hi\n 1e5 2.0 -0.1\n 1e6 1.9 -0.5\n")
    waves = read_wrdata(path, ["hr", "hi"], "frequency")
    assert waves["frequency"][1] == pytest.approx(1e6)
    assert waves["hi"][1] == pytest.approx(-0.5)
    with pytest.raises(BenchError):
        read_wrdata(path, ["hr", "hi"])
    with pytest.raises(BenchError):
        read_wrdata(path, ["hr", "hi"], "v-sweep")


# fixture parameters set by a row's at
def test_fixture_params_read_as_numbers():
    from pixelbench.spice import fixture_params
    assert fixture_params({"SIGNOFF_RAIL_DROP": "10m", "SIGNOFF_CORNER": "tt"}) == {"rail_drop": pytest.approx(0.01)}
    assert fixture_params({"SIGNOFF_RAIL_DROP": "0.0"}) == {"rail_drop": 0.0}
    assert fixture_params({}) == {}


@pytest.mark.parametrize("text", ["10 m", "ten", "1e", "-"])
def test_garbled_fixture_param_fails(text):
    from pixelbench.spice import fixture_params
    with pytest.raises(BenchError):
        fixture_params({"SIGNOFF_RAIL_DROP": text})
