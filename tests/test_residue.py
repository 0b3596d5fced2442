"""Residue extraction tests"""

import re

import numpy as np
import pytest

from extract import residue
from extract.wave import WaveformError, parse_wrdata
from waveforms import NS, residue_bench

ORDER = residue.COLUMNS
LEVELS = [0.0, 0.1, -0.5, -0.3125, 0.0, 0.3125, 0.5]
ERRORS = [2e-3, -3e-3, 0.4e-3, -0.2e-3, 0.1e-3, 0.7e-3, 0.0]


def run(levels=LEVELS, errors=ERRORS, **options):
    build, expected = residue_bench(levels, errors, **options)
    return residue.extract(parse_wrdata(build.text(ORDER))), expected


def test_known_residues():
    result, expected = run()
    conversions = result.conversions
    assert len(conversions) == 5
    assert [c.time for c in conversions] == pytest.approx(expected["times"], abs=1e-15)
    assert [c.vin for c in conversions] == pytest.approx(expected["vin"], abs=1e-9)
    assert [c.decision for c in conversions] == [-1, -1, 0, 1, 1]
    assert [c.residue for c in conversions] == pytest.approx(expected["residues"], abs=1e-9)
    assert [c.ideal for c in conversions] == pytest.approx([-0.5, -0.125, 0.0, 0.125, 0.5], abs=1e-9)
    assert [c.error for c in conversions] == pytest.approx(expected["errors"], abs=1e-9)


def test_offset_and_worst_error():
    result, _ = run()
    offset = np.mean(ERRORS[2:])
    assert result.offset == pytest.approx(offset, abs=1e-9)
    assert result.error == pytest.approx(0.7e-3 - offset, abs=1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_error_in_either_order(worst_first):
    errors = [0.0, 0.0, -0.9e-3, 0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3]
    if not worst_first:
        errors = errors[:2] + errors[2:][::-1]
    result, _ = run(errors=errors)
    offset = np.mean(errors[2:])
    assert result.error == pytest.approx(abs(-0.9e-3 - offset), abs=1e-9)


def test_power_over_judged_periods():
    result, expected = run()
    assert result.power == pytest.approx(expected["power"], rel=1e-6)


def test_power_follows_vdd():
    result, expected = run(vdd=1.14)
    assert result.power == pytest.approx(1.14 * 1.92e-3, rel=1e-6)
    assert [c.decision for c in result.conversions] == [-1, -1, 0, 1, 1]


def test_vref_scales_the_ideal():
    result, _ = run(levels=[0.0, 0.0, 0.4, -0.4], errors=[0.0] * 4, vref=0.4)
    assert [c.ideal for c in result.conversions] == pytest.approx([0.4, -0.4], abs=1e-9)
    assert result.error == pytest.approx(0.0, abs=1e-9)


def test_either_decision_near_a_threshold():
    levels = [0.0, 0.0, 0.16, 0.16, -0.09, -0.09]
    for decisions in ([0, 0, 0, 1, 0, -1], [0, 0, 1, 0, -1, 0]):
        result, _ = run(levels=levels, errors=[0.0] * 6, decisions=decisions)
        assert [c.decision for c in result.conversions] == decisions[2:]


@pytest.mark.parametrize("vin, decision", [(0.2, 0), (0.05, 1), (-0.2, 0), (0.3, -1)])
def test_wrong_decision_is_counted(vin, decision):
    levels = [0.0, 0.0, 0.0, vin, 0.0]
    result, _ = run(levels=levels, errors=[0.0] * 5, decisions=[0, 0, 0, decision, 0])
    assert [c.legal for c in result.conversions] == [True, False, True]
    assert result.illegal == 1
    assert "illegal decision" in residue.report(result).splitlines()[2]
    assert "illegal_decisions = 1" in residue.report(result)


def test_every_wrong_decision_is_counted():
    levels = [0.0, 0.0, 0.5, 0.0, -0.5, 0.1]
    result, _ = run(levels=levels, errors=[0.0] * 6, decisions=[0, 0, 0, 1, 1, 0])
    assert result.illegal == 3


def test_legal_decisions_count_zero():
    result, _ = run()
    assert result.illegal == 0
    assert "illegal_decisions = 0" in residue.report(result)


@pytest.mark.parametrize("kick", [0.2e-3, -0.2e-3])
def test_residue_read_before_the_kick(kick):
    result, expected = run(kick=kick)
    assert [c.time for c in result.conversions] == pytest.approx(expected["times"], abs=1e-15)
    assert [c.error for c in result.conversions] == pytest.approx(expected["errors"], abs=1e-9)
    assert result.error == pytest.approx(0.7e-3 - np.mean(ERRORS[2:]), abs=1e-9)


@pytest.mark.parametrize("kick", [0.2e-3, -0.2e-3])
def test_half_level_read_would_take_the_kick(kick):
    build, expected = residue_bench(LEVELS, ERRORS, kick=kick)
    wave = parse_wrdata(build.text(ORDER))
    late = wave.edges("p2e", "fall")
    taken = wave.at("vres", late[2:]) - np.array(expected["residues"])
    assert taken == pytest.approx([kick] * 5, abs=1e-9)


def test_pair_difference():
    levels = [0.0, 0.0, 0.5, 0.5, -0.3125, -0.3125, 0.0]
    errors = [0.0, 0.0, 0.1e-3, 0.13e-3, -0.2e-3, -0.28e-3, 0.0]
    result, _ = run(levels=levels, errors=errors)
    assert [index for index, _ in result.pairs] == [1, 3]
    assert [difference for _, difference in result.pairs] == pytest.approx([0.03e-3, -0.08e-3], abs=1e-9)
    figures = dict(line.split(" = ") for line in residue.report(result).splitlines() if " = " in line)
    assert float(figures["pair_mv"]) == pytest.approx(0.08, abs=1e-4)
    assert figures["pairs"] == "2"


@pytest.mark.parametrize("larger_first", [True, False])
def test_pair_difference_takes_the_worst_in_either_order(larger_first):
    small, large = [0.2e-3, 0.21e-3], [-0.1e-3, 0.15e-3]
    first, second = (large, small) if larger_first else (small, large)
    levels = [0.0, 0.0, 0.5, 0.5, -0.5, -0.5]
    errors = [0.0, 0.0] + first + second
    result, _ = run(levels=levels, errors=errors)
    figures = dict(line.split(" = ") for line in residue.report(result).splitlines() if " = " in line)
    assert float(figures["pair_mv"]) == pytest.approx(0.25, abs=1e-4)


def test_pair_needs_one_decision():
    levels = [0.0, 0.0, 0.15, 0.15, 0.0]
    result, _ = run(levels=levels, errors=[0.0] * 5, decisions=[0, 0, 0, 1, 0])
    assert result.pairs == []
    assert result.illegal == 0


def test_no_pairs_print_no_pair_figure():
    result, _ = run()
    assert result.pairs == []
    assert "pair_mv" not in residue.report(result)


def test_high_without_low_fails():
    build, _ = residue_bench([0.0, 0.0, 0.5, 0.5], [0.0] * 4)
    build.add("dlo", [(0.0, 0.0), (build.stop, 0.0)])
    with pytest.raises(WaveformError, match="dhi high with dlo low"):
        residue.extract(parse_wrdata(build.text(ORDER)))


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError, match="1 conversion"):
        run(levels=[0.0, 0.0, 0.5], errors=[0.0] * 3)


def test_ready_never_high_fails():
    with pytest.raises(WaveformError, match="0 conversion"):
        run(ready_at=696 * NS)


def test_missing_p2e_edge_fails():
    build, _ = residue_bench(LEVELS, ERRORS)
    build.constant("p2e", 0.0)
    with pytest.raises(WaveformError, match="p2e never falls"):
        residue.extract(parse_wrdata(build.text(ORDER)))


def test_missing_p1e_edge_fails():
    build, _ = residue_bench(LEVELS, ERRORS)
    build.pulses("p1e", 1.2, [(k * 100 * NS, k * 100 * NS + 45 * NS) for k in range(5)])
    with pytest.raises(WaveformError, match="no p1e falling edge before the p2e falling edge at 595.001 ns"):
        residue.extract(parse_wrdata(build.text(ORDER)))


def test_missing_column_fails():
    build, _ = residue_bench(LEVELS, ERRORS)
    with pytest.raises(WaveformError, match=r"missing column\(s\) idd"):
        residue.extract(parse_wrdata(build.text(ORDER[:-1])))


def test_level_errors():
    vin = [0.5, -0.5, 0.5004, 0.0, -0.5]
    errors = [1e-3, 2e-3, 3e-3, 0.0, 4e-3]
    offset, levels = residue.level_errors(vin, errors)
    assert offset == pytest.approx(2e-3)
    assert list(levels) == pytest.approx([-0.5, 0.0, 0.5002])
    assert list(levels.values()) == pytest.approx([1e-3, -2e-3, 0.0])


def test_command_line(tmp_path, capsys):
    build, _ = residue_bench(LEVELS, ERRORS)
    path = tmp_path / "residue.txt"
    path.write_text(build.text(ORDER))
    assert residue.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines[-5:])
    assert list(figures) == ["error_mv", "offset_mv", "power_mw", "conversions", "illegal_decisions"]
    assert float(figures["error_mv"]) == pytest.approx(0.7 - 0.2, abs=1e-4)
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["power_mw"]) == pytest.approx(2.304, rel=1e-5)
    assert figures["conversions"] == "5"
    assert figures["illegal_decisions"] == "0"
    assert len(lines) == 1 + 5 + 5


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("time vin\n0 0\n1e-9 x\n", "is not a number"),
        ("time vin\n0 0\n1e-9\n", "has 1 fields"),
        ("time vin\n0 0\n1e-9 nan\n", "not a finite number"),
        ("time vin\n0 0\n1e-9 0\n", "missing column"),
    ],
)
def test_command_line_fails_on_bad_input(tmp_path, capsys, text, message):
    path = tmp_path / "residue.txt"
    path.write_text(text)
    assert residue.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("residue: error: ")
    assert message in captured.err
