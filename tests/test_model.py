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
    assert times == pytest.approx((610.05 * NS, 710.05 * NS))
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
    reads = [(705 + 100 * index + 0.003) * NS for index in range(len(levels))]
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


def test_model_sampling_curve_by_hand(tmp_path):
    # At -0.4 V the gain error is 200 - 800 * 0.64 = -312 ppm, at zero 200 ppm
    rows = model_residues(tmp_path, {"SAMPLE_GAIN_PPM": 200.0, "SAMPLE_CURVE_PPM": -800.0})
    assert rows[0].residue == pytest.approx(-0.3 + 0.8 * 312e-6, abs=1e-9)
    assert rows[1].residue == pytest.approx(0.0, abs=1e-9)
    assert rows[2].residue == pytest.approx(0.1 + 0.6 * (200 - 800 * 0.36) * 1e-6, abs=1e-9)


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


def test_stage_error_is_the_largest_distance_from_the_ideal():
    stage = conversions([-0.2998, 0.00005, 0.0999])
    assert model.stage_error(stage) == pytest.approx(2e-4, abs=1e-12)


@pytest.mark.parametrize("shifts", [(2e-4, -1e-4, 0.0), (0.0, -1e-4, -2e-4)])
def test_stage_error_in_either_order(shifts):
    ideal = [-0.3, 0.0, 0.1]
    stage = conversions([value + shift for value, shift in zip(ideal, shifts)])
    assert model.stage_error(stage) == pytest.approx(2e-4, abs=1e-12)


def test_stage_error_without_conversions_fails():
    with pytest.raises(AgreementError):
        model.stage_error([])


def test_stage_error_of_no_number_fails():
    with pytest.raises(AgreementError):
        model.stage_error(conversions([-0.3, float("nan"), 0.1]))


def test_known_ratios():
    # 20 uV against 100 uV, and 6 uV against the 30 uV floor
    assert model.agreement_ratio(20e-6, 100e-6) == pytest.approx(0.2)
    assert model.agreement_ratio(6e-6, 10e-6) == pytest.approx(0.2)
    assert model.agreement_ratio(12e-6, 60e-6) == pytest.approx(0.2)
    assert model.agreement_ratio(40e-6, 100e-6) == pytest.approx(0.4)


def test_ratio_parts_are_not_swapped():
    assert model.agreement_ratio(10e-6, 200e-6) == pytest.approx(0.05)
    assert model.agreement_ratio(200e-6, 10e-6) == pytest.approx(200 / 30)


@pytest.mark.parametrize("worst, error", [(float("nan"), 1e-4), (1e-5, float("inf")), (-1e-5, 1e-4), (1e-5, -1e-4)])
def test_garbled_ratio_parts_fail(worst, error):
    with pytest.raises(AgreementError):
        model.agreement_ratio(worst, error)


def record_text(skip=None, extra=""):
    """A record of a stage at the ideal residue on the sixteen levels, less lines that start with skip."""
    measured = parameters.Parameters(81.4, 81.0, 0.415, 55.7, 0.095, 0.0, 104.0, 0.003, -76.0, 124.7, -124.1, -50.0)
    rows = []
    for index, level in enumerate(model.LEVELS):
        decision = 1 if level > 0.125 else (-1 if level < -0.125 else 0)
        ideal = 2 * level - decision * 0.5
        rows.append(Conversion((905 + 100 * index + 0.003) * NS, level, 0.5, decision, ideal, ideal, 0.0, True))
    text = model.record(measured, rows, "corner tt, nokit test")
    lines = [line for line in text.splitlines() if skip is None or not line.startswith(skip)]
    return "\n".join(lines) + "\n" + extra


def test_record_reads_back():
    measured, stage = model.read_record(record_text())
    assert measured.sample_curve_ppm == -50.0
    assert measured.gain_db == 81.4
    assert [conversion.vin for conversion in stage] == list(model.LEVELS)
    assert stage[0].decision == -1 and stage[-1].decision == 1
    assert model.stage_error(stage) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "skip, extra, message",
    [
        ("gain_db", "", "no gain_db"),
        (None, "gain_db = 80.0\n", "garbled"),
        (None, "conversion 1e-6 0.1 0.5 2 0.1\n", "garbled"),
        (None, "conversion 1e-6 0.1 0.5 0\n", "garbled"),
        (None, "beta = x\n", "garbled"),
        (None, "loop bandwidth 55\n", "garbled"),
        ("conversion 1.50", "", "15 conversions"),
    ],
)
def test_garbled_record_fails(skip, extra, message):
    with pytest.raises(AgreementError, match=message):
        model.read_record(record_text(skip=skip, extra=extra))


def test_replay_of_the_ideal_stage(tmp_path):
    # A stage at the ideal residue leaves the model's own error against the 30 uV floor
    path = tmp_path / "record.txt"
    path.write_text(record_text())
    rows, worst, error = model.replay(path, tmp_path / "model")
    assert error == pytest.approx(0.0, abs=1e-12)
    assert worst == pytest.approx(max(abs(row.model_residue - row.stage_residue) for row in rows))
    assert worst > 50e-6
    assert model.main(["--replay", str(path), "--folder", str(tmp_path / "again")]) == 1


def test_replay_of_the_recorded_tt_run(tmp_path):
    record_path = model_run.ROOT / "tests" / "cases" / "model" / "tt_record.txt"
    rows, worst, error = model.replay(record_path, tmp_path)
    assert [row.stage_decision for row in rows] == [row.model_decision for row in rows]
    assert error > model.ERROR_FLOOR
    assert model.agreement_ratio(worst, error) <= model.RATIO_LIMIT
