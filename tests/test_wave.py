"""Waveform reader tests"""

import numpy as np
import pytest

from extract.wave import (
    WaveformError,
    average,
    crossings,
    parse_wrdata,
    read_wrdata,
    settled_from,
)

# Copied from a 1 kohm, 1 pF RC deck run in ngspice 45 with wr_singlescale and wr_vecnames
NGSPICE_TEXT = (
    " time            v(a)            v(b)            vdiff           i(v1)          \n"
    " 9.16800000e-10  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.43000000e-09  1.20000000e+00  3.79175314e-01  8.20824686e-01 -8.20824686e-04 \n"
    " 1.49000000e-09  1.20000000e+00  4.26990344e-01  7.73009656e-01 -7.73009656e-04 \n"
)

GOOD = "time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"


def test_parses_ngspice_output():
    wave = parse_wrdata(NGSPICE_TEXT)
    assert list(wave.columns) == ["time", "v(a)", "v(b)", "vdiff", "i(v1)"]
    assert wave.time == pytest.approx([0.9168e-9, 1.43e-9, 1.49e-9], rel=1e-12)
    assert wave["i(v1)"][2] == pytest.approx(-7.73009656e-04, rel=1e-12)
    assert wave["vdiff"][1] == pytest.approx(8.20824686e-01, rel=1e-12)


def test_reads_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(GOOD)
    wave = read_wrdata(path, ["time", "b"])
    assert wave["b"] == pytest.approx([2, 4, 6])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n  \n", "empty file"),
        ("time a b\n", "0 data row"),
        ("time a b\n0 1 2\n", "1 data row"),
        ("time a b\n0 1 2\n1e-9 3\n2e-9 5 6\n", "line 3 has 2 fields"),
        ("time a b\n0 1 2\n1e-9 3 4 7\n2e-9 5 6\n", "line 3 has 4 fields"),
        ("time a b\n0 1 2\n1e-9 3 x4\n2e-9 5 6\n", "line 3, column b: 'x4' is not a number"),
        ("time a b\n0 1 2\n1e-9 nan 4\n2e-9 5 6\n", "line 3, column a: nan is not a finite"),
        ("time a b\n0 1 2\n1e-9 3 4\n2e-9 5 -inf\n", "line 4, column b: -inf is not a finite"),
        ("a time b\n0 1 2\n1e-9 3 4\n", "first column is 'a'"),
        ("time a b a\n0 1 2 1\n1e-9 3 4 5\n", "column a appears twice with different values"),
        ("time a\n0 1\n2e-9 3\n1e-9 4\n", "time runs backward at line 4"),
        ("time a\n0 1\n0 3\n", "time does not advance"),
    ],
)
def test_rejects_bad_text(text, message):
    with pytest.raises(WaveformError, match=message.replace("(", r"\(")):
        parse_wrdata(text)


def test_accepts_repeated_time_columns():
    wave = parse_wrdata("time time a time b\n0 0 1 0 2\n1e-9 1e-9 3 1e-9 4\n")
    assert list(wave.columns) == ["time", "a", "b"]
    assert wave["b"] == pytest.approx([2, 4])


def test_rejects_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(GOOD)
    with pytest.raises(WaveformError, match=r"missing column\(s\) vres vdd"):
        read_wrdata(path, ["time", "a", "vres", "vdd"])


def test_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.2, 1.2])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([0.5, 3.3])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([1.5])
    assert crossings(time, values, 0.1, "rise") == pytest.approx([0.1, 2.5])
    assert crossings(time, values, 2.0, "rise").size == 0


def test_crossings_accept_a_level_per_sample():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 1.0])
    assert crossings(time, values - np.array([0.5, 0.5, 1.5]), 0.0, "fall") == pytest.approx([1.5])


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 1.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([1.0])


def test_average_of_piecewise_linear():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert average(time, values, 0.0, 4.0) == pytest.approx(5.0 / 4.0)
    assert average(time, values, 0.5, 1.5) == pytest.approx((0.5 * 1.5 + 0.5 * 2.0) / 1.0)
    with pytest.raises(WaveformError, match="outside the run"):
        average(time, values, 1.0, 5.0)


def test_settled_from_takes_the_last_excursion():
    assert settled_from(np.array([5.0, 0.0, 3.0, 0.0, 0.0]), 1.0) == 3
    assert settled_from(np.array([3.0, 0.0, 5.0, 0.0, 0.0]), 1.0) == 3
    assert settled_from(np.array([0.5, 0.0, 0.0]), 1.0) == 0
