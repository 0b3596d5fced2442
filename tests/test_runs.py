"""Sign-off run folder tests"""

import pytest

from extract.runs import netlist_kind, printed_figure, run_folder, sample_figures
from extract.wave import WaveformError

EXTRACTED = "* The cells of bench offset\n* ota_core, extracted by Magic\n.subckt ota_core inp inn\n.ends\n"
SCHEMATIC = "* The cells of bench offset\n* ota_core\n.subckt ota_core inp inn\n.ends\n"


def write_samples(folder, values, corner="tt"):
    for number, value in values.items():
        run = folder / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: offset\nout_cm_v = 0.6\noffset_mv = {value}\n")
        (run / "cells.spice").write_text(EXTRACTED)


def test_samples_in_order(tmp_path):
    write_samples(tmp_path, {1: "-0.5", 2: "1.25e+00", 3: "0.75", 10: "-2", 4: "0", 5: "0", 6: "0", 7: "0", 8: "0", 9: "3"})
    values = sample_figures([tmp_path], "offset", "tt", "offset_mv")
    assert values == [-0.5, 1.25, 0.75, 0, 0, 0, 0, 0, 3, -2]


def test_samples_of_one_corner_only(tmp_path):
    write_samples(tmp_path, {1: "1", 2: "2"})
    write_samples(tmp_path, {1: "5"}, corner="ss_cold")
    assert sample_figures([tmp_path], "offset", "tt", "offset_mv") == [1, 2]
    assert sample_figures([tmp_path], "offset", "ss_cold", "offset_mv") == [5]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, {1: "1", 3: "2"})
    with pytest.raises(WaveformError, match="samples 2 of offset at tt are missing"):
        sample_figures([tmp_path], "offset", "tt", "offset_mv")


def test_no_samples_fails(tmp_path):
    with pytest.raises(WaveformError, match="no mismatch samples of offset at tt"):
        sample_figures([tmp_path], "offset", "tt", "offset_mv")


def test_sample_in_two_folders_fails(tmp_path):
    write_samples(tmp_path / "a", {1: "1"})
    write_samples(tmp_path / "b", {1: "1"})
    with pytest.raises(WaveformError, match="sample 1 of offset at tt appears twice"):
        sample_figures([tmp_path / "a", tmp_path / "b"], "offset", "tt", "offset_mv")


@pytest.mark.parametrize(
    "text, message",
    [
        ("out_cm_v = 0.6\n", "prints no offset_mv"),
        ("offset_mv = 1\noffset_mv = 2\n", "prints offset_mv 2 times"),
        ("offset_mv = 1.2.3\n", "'1.2.3' is not a number"),
        ("offset_mv = \n", "'' is not a number"),
        ("offset_mv = nan\n", "'nan' is not a number"),
    ],
)
def test_garbled_log_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(WaveformError, match=message):
        printed_figure(tmp_path / "run.log", "offset_mv")


def test_printed_figure_ignores_longer_names(tmp_path):
    (tmp_path / "run.log").write_text("offset_mv_max = 9\n  offset_mv = -1.5e-1\n")
    assert printed_figure(tmp_path / "run.log", "offset_mv") == -0.15


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        printed_figure(tmp_path / "run.log", "offset_mv")


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert netlist_kind(tmp_path) == "extracted OTA core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert netlist_kind(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench thresholds\n.subckt comparator a b\n.ends\n")
    with pytest.raises(WaveformError, match="holds no ota_core"):
        netlist_kind(tmp_path)
    with pytest.raises(WaveformError, match="cannot read"):
        netlist_kind(tmp_path / "absent")


def test_run_folder(tmp_path):
    (tmp_path / "a" / "loop" / "tt").mkdir(parents=True)
    (tmp_path / "b" / "residue" / "tt").mkdir(parents=True)
    folders = [tmp_path / "a", tmp_path / "b"]
    assert run_folder(folders, "residue", "tt") == tmp_path / "b" / "residue" / "tt"
    with pytest.raises(WaveformError, match="no run of loop at ss_cold"):
        run_folder(folders, "loop", "ss_cold")
    (tmp_path / "b" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(WaveformError, match="more than one folder"):
        run_folder(folders, "loop", "tt")
