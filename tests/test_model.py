"""Model agreement tests"""

import pytest

from extract import model, model_run, parameters
from extract.model import AgreementError
from extract.model_run import ModelError, Reading
from extract.residue import Conversion

NS = 1e-9
LEVELS = (-0.4, 0.0, 0.3)


def conversions(residues, levels=LEVELS, start=905 * NS):
    rows = []
    for index, (level, residue) in enumerate(zip(levels, residues)):
        decision = 1 if level > 0.125 else (-1 if level < -0.125 else 0)
        ideal = 2 * level - decision * 0.5
        rows.append(Conversion(start + index * 100 * NS, level, 0.5, decision, residue, ideal,
                               residue - ideal, True))
    return rows


def readings(residues, start=905 * NS, decisions=(-1, 0, 1), ready=True):
    return [Reading(start + index * 100 * NS, residue, decision, ready)
            for index, (residue, decision) in enumerate(zip(residues, decisions))]


def test_known_differences():
    stage = conversions([0.3, 0.0, 0.1])
    rows, worst = model.agreement(stage, readings([0.3001, -0.00005, 0.1]), LEVELS)
    assert [row.difference for row in rows] == pytest.approx([1e-4, -5e-5, 0.0], abs=1e-12)
    assert worst == pytest.approx(1e-4, abs=1e-12)


@pytest.mark.parametrize("order", [(0.2e-3, -0.1e-3, 0.0), (0.0, -0.1e-3, -0.2e-3)])
def test_worst_in_either_order(order):
    stage = conversions([0.3, 0.0, 0.1])
    model_residues = [residue + shift for residue, shift in zip([0.3, 0.0, 0.1], order)]
    _, worst = model.agreement(stage, readings(model_residues), LEVELS)
    assert worst == pytest.approx(0.2e-3, abs=1e-12)


def test_decision_mismatch_shows_in_the_rows():
    stage = conversions([0.3, 0.0, 0.1])
    rows, _ = model.agreement(stage, readings([0.3, 0.0, 0.1], decisions=(-1, 1, 1)), LEVELS)
    assert [row.stage_decision != row.model_decision for row in rows] == [False, True, False]


def test_reads_at_other_instants_fail():
    stage = conversions([0.3, 0.0, 0.1])
    with pytest.raises(AgreementError):
        model.agreement(stage, readings([0.3, 0.0, 0.1], start=905.01 * NS), LEVELS)


def test_model_not_ready_fails():
    stage = conversions([0.3, 0.0, 0.1])
    with pytest.raises(AgreementError):
        model.agreement(stage, readings([0.3, 0.0, 0.1], ready=False), LEVELS)


def test_missing_reading_fails():
    stage = conversions([0.3, 0.0, 0.1])
    with pytest.raises(AgreementError):
        model.agreement(stage, readings([0.3, 0.0]), LEVELS)


def test_stage_conversions_after_the_first_level():
    early = conversions([0.0], levels=(0.0,), start=805 * NS)
    stage = early + conversions([0.3, 0.0, 0.1])
    chosen = model.stage_conversions(stage, LEVELS, first=810)
    assert [conversion.vin for conversion in chosen] == list(LEVELS)


def test_stage_conversion_at_the_wrong_level_fails():
    with pytest.raises(AgreementError):
        model.stage_conversions(conversions([0.3, 0.0, 0.1], levels=(-0.4, 0.01, 0.3)), LEVELS, first=810)


def test_stage_conversion_missing_fails():
    with pytest.raises(AgreementError):
        model.stage_conversions(conversions([0.3, 0.0]), LEVELS, first=810)


def test_sixteen_levels_clear_the_thresholds():
    assert len(model.LEVELS) == 16
    assert model.LEVELS[0] == pytest.approx(-0.46875)
    assert model.LEVELS[-1] == pytest.approx(0.46875)
    assert min(abs(abs(level) - 0.125) for level in model.LEVELS) == pytest.approx(0.03125)


def test_level_source_holds_each_level():
    text = model.level_source((-0.46875, 0.03125))
    assert "{t0+0*tper+tedge} -0.46875 {t0+1*tper} -0.46875" in text
    assert "{t0+1*tper+tedge} 0.03125 {t0+2*tper} 0.03125)" in text
    assert ".csparam tstop={t0+2*tper}" in text


def test_model_levels_change_mid_ramp():
    times, values = zip(*model.model_levels((0.1, 0.2)))
    assert times == pytest.approx((810.05 * NS, 910.05 * NS))
    assert values == (0.1, 0.2)


def test_readings_are_parsed():
    text = "time_ns vres d_hi d_lo ready\n905.0030 -4.375e-01 0 0 1\n1005.0020 1.0e-01 1 1 1\n"
    rows = model_run.parse_readings(text)
    assert [row.time for row in rows] == pytest.approx([905.003 * NS, 1005.002 * NS])
    assert [row.residue for row in rows] == pytest.approx([-0.4375, 0.1])
    assert [(row.decision, row.ready) for row in rows] == [(-1, True), (1, True)]


@pytest.mark.parametrize("text", [
    "905.0 0.1 0 0 1\n",
    "time_ns vres d_hi d_lo ready\n905.0 0.1 0 0\n",
    "time_ns vres d_hi d_lo ready\n905.0 x 0 0 1\n",
    "time_ns vres d_hi d_lo ready\n905.0 0.1 0 z 1\n",
    "time_ns vres d_hi d_lo ready\n905.0 0.1 1 0 1\n",
])
def test_garbled_readings_fail(text):
    with pytest.raises(ModelError):
        model_run.parse_readings(text)


def model_residues(tmp_path, overrides, levels=LEVELS):
    settings = {"GAIN_DB": 200.0, "GAIN_FULL_DB": 200.0, "BETA": 0.4, "LOOP_BW_MHZ": 500.0,
                "SLEW_V_PER_NS": 1.0, "OFFSET_MV": 0.0, "SAMPLE_GAIN_PPM": 0.0,
                "SAMPLE_OFFSET_MV": 0.0}
    settings.update(overrides)
    reads = [(905 + 100 * index + 0.003) * NS for index in range(len(levels))]
    rows, _ = model_run.run(tmp_path, settings, model.model_levels(levels), reads)
    return rows


def test_model_gives_the_ideal_residue(tmp_path):
    rows = model_residues(tmp_path, {})
    assert [row.decision for row in rows] == [-1, 0, 1]
    assert [row.residue for row in rows] == pytest.approx([-0.3, 0.0, 0.1], abs=1e-9)


def test_model_gain_error_matches_its_equation(tmp_path):
    overrides = {"GAIN_DB": 60.0, "GAIN_FULL_DB": 54.0, "OFFSET_MV": 0.2, "SAMPLE_GAIN_PPM": 500.0}
    rows = model_residues(tmp_path, overrides)
    expected = []
    for level, decision in zip(LEVELS, (-1, 0, 1)):
        held = level * (1 + 500e-6)
        expected.append(parameters.closed_loop(2 * held - decision * 0.5, 60.0, 54.0, 0.4, 0.2))
    assert [row.residue for row in rows] == pytest.approx(expected, abs=1e-9)


def test_flat_gain_and_offset_by_hand(tmp_path):
    # v = -0.3 - (0.2 mV + v / 1000) / 0.4 gives v = -0.3005 / 1.0025
    rows = model_residues(tmp_path, {"GAIN_DB": 60.0, "GAIN_FULL_DB": 60.0, "OFFSET_MV": 0.2})
    assert rows[0].residue == pytest.approx(-0.3005 / 1.0025, abs=1e-9)
    rows = model_residues(tmp_path, {"GAIN_DB": 60.0, "GAIN_FULL_DB": 60.0, "OFFSET_MV": -0.2})
    assert rows[0].residue == pytest.approx(-0.2995 / 1.0025, abs=1e-9)


def test_slow_model_has_not_settled(tmp_path):
    rows = model_residues(tmp_path, {"LOOP_BW_MHZ": 5.0}, levels=(0.3,))
    tau = 1e3 / (2 * 3.141592653589793 * 5.0)
    assert rows[0].residue == pytest.approx(0.1 * (1 - 2.718281828 ** (-46.0 / tau)), rel=2e-2)


def test_table_reads_back():
    rows = [model.Row(-0.40625, -1, -1, -0.3124, -0.31251), model.Row(0.21875, 0, 0, 0.4375, 0.43745)]
    text = "model: parameters measured\n" + model.table(rows) + "\nagreement_mv = 0.0500\n"
    read = model.parse_table(text)
    assert [row.vin for row in read] == pytest.approx([-0.40625, 0.21875])
    assert [row.stage_decision for row in read] == [-1, 0]
    assert [row.difference for row in read] == pytest.approx([-1.1e-4, -5e-5], abs=1e-9)


def test_table_missing_fails():
    with pytest.raises(AgreementError):
        model.parse_table("agreement_mv = 0.0100\n")


def test_table_garbled_fails():
    rows = [model.Row(0.1, 0, 0, 0.2, 0.2001)]
    text = model.table(rows).replace("200.1000", "200.1x00")
    with pytest.raises(AgreementError):
        model.parse_table(text)


def test_table_that_does_not_add_up_fails():
    rows = [model.Row(0.1, 0, 0, 0.2, 0.2001)]
    text = model.table(rows).replace("100.00", "200.00")
    with pytest.raises(AgreementError):
        model.parse_table(text)
