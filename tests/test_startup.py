"""Start-up extraction tests"""

import re

import pytest

from extract import startup
from extract.wave import WaveformError, parse_wrdata
from waveforms import NS, startup_bench

ORDER = startup.COLUMNS
MV = 1e-3
UA = 1e-6
STOP = 1400 * NS

# en rises at 150.05 ns and ready at 900.05 ns, p2e falls at k * 100 + 95.05 ns
RESIDUE = [v * MV for v in (40, 80, 30, 0.5, 3, 0.2, -0.4, 0.9, 0.6, -1.5, -0.2, 0.1, 0.05, 0)]
VOCM = [v * MV for v in (-90, -50, -5, -0.5, 0.8, -1.1, 0.2, 0.1, 0.3, 0.0, 0.1, 0.0, -0.1, 0)]

# Bias overshoots, dips below 19.6 uA at 400 ns and ends on a ramp averaging 20.025 uA
BIAS = [
    (0.0, 0.0), (150 * NS, 0.0), (250 * NS, 22 * UA), (300 * NS, 20 * UA),
    (400 * NS, 19.6 * UA), (401 * NS, 20 * UA), (STOP - 10 * NS, 20 * UA),
    (STOP - 5 * NS, 20.1 * UA), (STOP, 19.9 * UA),
]


def run(residue=RESIDUE, vocm=VOCM, bias=BIAS, **options):
    build = startup_bench(residue, vocm, bias, **options)
    return startup.extract(parse_wrdata(build.text(ORDER)))


def bias_entry(final, start):
    """Time the ramp from start to 20 uA after 400 ns enters the 1% band."""
    edge = final - 0.01 * final if start < final else final + 0.01 * final
    return 400 * NS + (edge - start) / (20 * UA - start) * NS


def test_known_times():
    result = run()
    assert result.enable == pytest.approx(150.05 * NS, abs=1e-15)
    assert result.ready == pytest.approx(750 * NS, abs=1e-15)
    assert result.wake == pytest.approx(945 * NS, abs=1e-15)
    assert result.common_mode == pytest.approx(545 * NS, abs=1e-15)
    assert result.bad_after_ready == 1
    assert result.bias == pytest.approx(bias_entry(20.025 * UA, 19.6 * UA) - 150.05 * NS, abs=1e-15)


def test_residues_at_p2e_falling_edges():
    result = run()
    assert result.edges[0] == pytest.approx(195.05 * NS, abs=1e-15)
    assert list(result.residues) == pytest.approx([0.125 + d for d in RESIDUE[1:]], abs=1e-9)
    assert list(result.common_modes) == pytest.approx([0.6 + d for d in VOCM[1:]], abs=1e-9)


def test_later_excursion_sets_wake():
    residue = RESIDUE[:]
    residue[4], residue[9] = -1.5 * MV, 3 * MV
    result = run(residue=residue)
    assert result.wake == pytest.approx(945 * NS, abs=1e-15)
    assert result.bad_after_ready == 1


def test_wake_before_ready():
    residue = RESIDUE[:]
    residue[9] = 0.2 * MV
    result = run(residue=residue)
    assert result.wake == pytest.approx(445 * NS, abs=1e-15)
    assert result.bad_after_ready == 0


def test_bad_residues_after_ready_are_counted():
    residue = RESIDUE[:]
    residue[10], residue[11] = 1.2 * MV, -2 * MV
    result = run(residue=residue)
    assert result.bad_after_ready == 3
    assert result.wake == pytest.approx(1145 * NS, abs=1e-15)


def test_wake_measured_from_enable():
    result = run(enable_at=250 * NS)
    assert result.enable == pytest.approx(250.05 * NS, abs=1e-15)
    assert result.wake == pytest.approx(845 * NS, abs=1e-15)
    assert result.ready == pytest.approx(650 * NS, abs=1e-15)


def test_runt_enable_pulse_restarts_from_last_edge():
    result = run(
        enable_changes=[(150 * NS, 1.2), (600 * NS, 0.0), (600.2 * NS, 1.2)],
        ready_changes=[(500 * NS, 1.2), (600 * NS, 0.0), (900 * NS, 1.2)],
    )
    assert result.enable == pytest.approx(600.25 * NS, abs=1e-15)
    assert result.ready == pytest.approx(299.8 * NS, abs=1e-15)
    assert result.wake == pytest.approx(494.8 * NS, abs=1e-15)
    assert list(result.ready_high) == [False] * 3 + [True] * 5
    assert result.bad_after_ready == 1


@pytest.mark.parametrize("early, late", [(22, 19.6), (19.0, 20.3)])
def test_bias_takes_the_last_excursion(early, late):
    bias = BIAS[:]
    bias[2], bias[4] = (250 * NS, early * UA), (400 * NS, late * UA)
    result = run(bias=bias)
    assert result.bias == pytest.approx(bias_entry(20.025 * UA, late * UA) - 150.05 * NS, abs=1e-15)


def test_bias_already_settled():
    result = run(bias=[(0.0, 20 * UA), (STOP, 20 * UA)])
    assert result.bias == 0.0


def test_bias_that_never_settles_fails():
    bias = BIAS[:-1] + [(STOP, 19 * UA)]
    with pytest.raises(WaveformError, match="ibias_probe is outside 1% of its final value at the end"):
        run(bias=bias)


def test_residue_settling_only_at_the_end_fails():
    residue = RESIDUE[:]
    residue[-2] = 2 * MV
    with pytest.raises(WaveformError, match="the residue does not settle"):
        run(residue=residue)


def test_vocm_settling_only_at_the_end_fails():
    vocm = VOCM[:]
    vocm[-2] = -2 * MV
    with pytest.raises(WaveformError, match="vocm does not settle"):
        run(vocm=vocm)


def test_ready_never_rising_fails():
    with pytest.raises(WaveformError, match="ready never rises"):
        run(ready_at=100 * NS)


def test_enable_never_rising_fails():
    build = startup_bench(RESIDUE, VOCM, BIAS)
    build.constant("en", 1.2)
    with pytest.raises(WaveformError, match="en never rises"):
        startup.extract(parse_wrdata(build.text(ORDER)))


def test_missing_column_fails():
    build = startup_bench(RESIDUE, VOCM, BIAS)
    with pytest.raises(WaveformError, match=r"missing column\(s\) vocm"):
        startup.extract(parse_wrdata(build.text([name for name in ORDER if name != "vocm"])))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    path.write_text(startup_bench(RESIDUE, VOCM, BIAS).text(ORDER))
    assert startup.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines[-5:])
    assert list(figures) == ["wake_ns", "ready_ns", "bad_after_ready", "bias_ns", "cm_ns"]
    assert float(figures["wake_ns"]) == pytest.approx(945, abs=1e-3)
    assert float(figures["ready_ns"]) == pytest.approx(750, abs=1e-3)
    assert figures["bad_after_ready"] == "1"
    assert float(figures["cm_ns"]) == pytest.approx(545, abs=1e-3)
    assert len(lines) == 1 + 13 + 5


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        (" time en\n 0 0\n 1e-9 1.2V\n", "is not a number"),
        (" time en\n 0 0 0\n 1e-9 1.2\n", "has 3 fields"),
        (" time en\n 0 -nan\n 1e-9 1.2\n", "not a finite number"),
        (" time en ready\n 0 0 0\n 1e-9 1.2 0\n", "missing column"),
    ],
)
def test_command_line_fails_on_bad_input(tmp_path, capsys, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    assert startup.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("startup: error: ")
    assert message in captured.err
