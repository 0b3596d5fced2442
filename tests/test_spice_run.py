"""Command-bench run tests"""

import pytest

from extract import spice_run
from extract.spice_run import SpiceError


def test_figures_are_read_last_first():
    text = "Circuit: x\nbeta = 0.4\nloop_bw_mhz = 55.1\nbeta = 0.41\nop: yp 0.6 yn 0.6\n"
    assert spice_run.parse_values(text) == {"beta": 0.41, "loop_bw_mhz": 55.1}


def test_required_figures_pass():
    assert spice_run.check_log("beta = 0.41\n", ("beta",), "loop") == {"beta": 0.41}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="no figure loop_bw_mhz"):
        spice_run.check_log("beta = 0.41\n", ("beta", "loop_bw_mhz"), "loop")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(SpiceError):
        spice_run.check_log(f"beta = {value}\n", ("beta",), "loop")


@pytest.mark.parametrize("line", [
    "Error: no such vector vres",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "simulation(s) aborted",
    "Error on line 12 : x1 a b c",
])
def test_error_lines_fail(line):
    with pytest.raises(SpiceError):
        spice_run.check_log(f"beta = 0.41\n{line}\n", ("beta",), "loop")


def test_figure_named_error_is_not_an_error_line():
    assert spice_run.check_log("cm_error_mv = 0.1\n", ("cm_error_mv",), "x") == {"cm_error_mv": 0.1}


def test_project_includes_are_inlined(tmp_path):
    (tmp_path / "inner.spice").write_text("* inner\nr1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("* title\n.include inner.spice\n.include run_folder.spice\nc1 a 0 1p\n.end\n")
    lines = spice_run.inline(tmp_path / "deck.sp", root=tmp_path)
    assert lines == ["* title", "* inner", "r1 a b 1k", ".include run_folder.spice", "c1 a 0 1p"]


def test_deck_takes_the_corner_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* cells\n")
    deck = spice_run.write_deck("benches/model_loop.sp", tmp_path / "run", (header, netlist))
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert lines[-1] == ".end"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_corner_files_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError):
        spice_run.corner_files()
