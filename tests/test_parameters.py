"""Model parameter extraction tests"""

import math

import numpy as np
import pytest

from extract import parameters
from extract.parameters import ParameterError

NS = 1e-9


def held_input(vout, gain_zero, gain_full, offset):
    """Input that holds vout for 1/A = 1/A0 + b v^2, with A at 0.5 V equal to gain_full."""
    curvature = (1 / gain_full - 1 / gain_zero) / 0.25
    return offset + vout * (1 / gain_zero + curvature * vout**2)


def points(gain_zero=10000.0, gain_full=8000.0, offset=0.3e-3, order=parameters.GAIN_LEVELS):
    return [(level, level, held_input(level, gain_zero, gain_full, offset)) for level in order]


def log_of(triples):
    return "".join(f"gain_point {t:g} {v:.9g} {i:.9g}\n" for t, v, i in triples)


def test_gain_points_are_read():
    triples = points()
    read = parameters.gain_points("Circuit: x\n" + log_of(triples) + "done\n")
    assert len(read) == len(triples)
    for got, want in zip(read, triples):
        assert got == pytest.approx(want, rel=1e-8)


def test_garbled_gain_point_fails():
    with pytest.raises(ParameterError):
        parameters.gain_points("gain_point 0.25 0.25 abc\n")


def test_known_gain_and_offset():
    gain_db, gain_full_db, offset_mv = parameters.gain_fit(points())
    assert gain_db == pytest.approx(80.0, abs=1e-6)
    assert gain_full_db == pytest.approx(20 * math.log10(8000.0), abs=1e-6)
    assert offset_mv == pytest.approx(0.3, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    _, _, offset_mv = parameters.gain_fit(points(offset=-0.2e-3))
    assert offset_mv == pytest.approx(-0.2, abs=1e-9)


def test_gain_halved_is_caught():
    gain_db, _, _ = parameters.gain_fit(points(gain_zero=5000.0, gain_full=4000.0))
    assert gain_db == pytest.approx(80.0 - 20 * math.log10(2), abs=1e-6)


def test_gain_in_either_order():
    forward = parameters.gain_fit(points())
    backward = parameters.gain_fit(points(order=parameters.GAIN_LEVELS[::-1]))
    assert backward == pytest.approx(forward, abs=1e-9)


def test_unequal_sides_give_the_secant():
    # The + side holds with 1.5 times the input of the - side, offset removed
    triples = points(offset=0.0)
    uneven = [(t, v, i * (1.5 if t > 0 else 1.0)) for t, v, i in triples]
    _, gain_full_db, _ = parameters.gain_fit(uneven)
    secant = (held_input(0.5, 1e4, 8e3, 0) * 1.5 - held_input(-0.5, 1e4, 8e3, 0)) / 1.0
    assert gain_full_db == pytest.approx(-20 * math.log10(secant), abs=1e-6)


def test_inverted_gain_fails():
    with pytest.raises(ParameterError):
        parameters.gain_fit([(t, v, -i) for t, v, i in points(offset=0.0)])


def test_missing_level_fails():
    with pytest.raises(ParameterError):
        parameters.gain_fit(points()[:-1])


def test_missed_target_fails():
    triples = points()
    triples[2] = (0.5, 0.49, triples[2][2])
    with pytest.raises(ParameterError):
        parameters.gain_fit(triples)


def ramp(slope, final=0.5, start=2 * NS, stop=60 * NS, kick=0.0):
    """A step from zero at slope (V/ns) to final, optionally kicked the other way first."""
    time = np.arange(0, stop, 10e-12)
    values = np.clip((time - start) / NS * slope * np.sign(final), -abs(final), abs(final))
    values = np.where(time < start, 0.0, values)
    if kick:
        values = values + np.where((time > start - 1 * NS) & (time < start), -kick * np.sign(final), 0.0)
    return time, values


def test_slew_of_a_ramp():
    assert parameters.slew_rate(*ramp(0.1)) == pytest.approx(0.1, rel=1e-3)


def test_slew_doubled_is_caught():
    assert parameters.slew_rate(*ramp(0.2)) == pytest.approx(0.2, rel=1e-3)


def test_falling_step_reads_positive():
    assert parameters.slew_rate(*ramp(0.1, final=-0.5)) == pytest.approx(0.1, rel=1e-3)


def test_kick_before_the_step_is_left_out():
    time, values = ramp(0.1, kick=0.2)
    assert parameters.slew_rate(time, values) == pytest.approx(0.1, rel=1e-3)


def test_exponential_step_reads_its_fastest_part():
    tau = 3 * NS
    time = np.arange(0, 60 * NS, 10e-12)
    values = 0.5 * (1 - np.exp(-time / tau))
    # The fastest window starts at 10%, where the slope is 0.45 V / tau
    window = parameters.SLEW_WINDOW
    expected = 0.45 * (1 - math.exp(-window / tau)) / window * 1e-9
    assert parameters.slew_rate(time, values) == pytest.approx(expected, rel=2e-3)


def test_step_too_small_fails():
    time = np.arange(0, 60 * NS, 10e-12)
    with pytest.raises(ParameterError):
        parameters.slew_rate(time, np.where(time > 30 * NS, 1e-4, 0.0))


def test_step_without_a_start_fails():
    time = np.arange(0, 60 * NS, 10e-12)
    with pytest.raises(ParameterError):
        parameters.slew_rate(time, np.full(time.size, 0.5))


def test_threshold_is_the_middle():
    assert parameters.threshold(0.124414, 0.125) == pytest.approx(124.707, abs=1e-3)


def test_threshold_at_the_search_edge_fails():
    with pytest.raises(ParameterError):
        parameters.threshold(0.199414, 0.2)
    with pytest.raises(ParameterError):
        parameters.threshold(0.05, 0.050586)


def test_threshold_from_a_swapped_interval_fails():
    with pytest.raises(ParameterError):
        parameters.threshold(0.125, 0.124414)


def test_overrides_use_model_names():
    measured = parameters.Parameters(80, 79, 0.41, 55, 0.1, 0.01, 120, -0.002, -70, 124.7, -124.1)
    assert measured.overrides() == {
        "GAIN_DB": 80, "GAIN_FULL_DB": 79, "BETA": 0.41, "LOOP_BW_MHZ": 55,
        "SLEW_V_PER_NS": 0.1, "OFFSET_MV": 0.01, "SAMPLE_GAIN_PPM": 120,
        "SAMPLE_OFFSET_MV": -0.002, "REF_GAIN_PPM": -70, "THR_HI_MV": 124.7, "THR_LO_MV": -124.1,
        "SAMPLE_CURVE_PPM": 0.0,
    }


STATIC = (80.0, 78.0, 0.4, 0.05)


def model_residue(level, decision, sample_gain_ppm=0.0, sample_offset_mv=0.0, ref_gain_ppm=0.0, vref=0.5):
    held = (1 + sample_gain_ppm * 1e-6) * level + sample_offset_mv * 1e-3
    return parameters.closed_loop(2 * held - decision * vref * (1 + ref_gain_ppm * 1e-6), *STATIC)


def test_closed_loop_by_hand():
    # 80 dB flat and no offset: v = 0.5 / (1 + 1 / (1e4 * 0.4))
    assert parameters.closed_loop(0.5, 80.0, 80.0, 0.4, 0.0) == pytest.approx(0.5 / 1.00025, abs=1e-10)
    assert parameters.closed_loop(0.0, 80.0, 80.0, 0.4, 0.1) == pytest.approx(-0.1e-3 / 0.4 / 1.00025, abs=1e-10)


@pytest.mark.parametrize("gain_ppm, offset_mv", [(120.0, 0.003), (-140.0, -0.004)])
def test_sampling_error_is_recovered(gain_ppm, offset_mv):
    steps = [(level, model_residue(level, 0, gain_ppm, offset_mv)) for level in (0.25, -0.25)]
    found_ppm, found_mv = parameters.sampling_error(steps, *STATIC)
    assert found_ppm == pytest.approx(gain_ppm, abs=0.5)
    assert found_mv == pytest.approx(offset_mv, abs=1e-5)


def test_sampling_error_in_either_order():
    steps = [(level, model_residue(level, 0, 120.0, 0.003)) for level in (0.25, -0.25)]
    assert parameters.sampling_error(steps[::-1], *STATIC) == pytest.approx(
        parameters.sampling_error(steps, *STATIC), abs=1e-9
    )


def test_sampling_error_needs_two_distinct_levels():
    with pytest.raises(ParameterError):
        parameters.sampling_error([(0.25, 0.5)], *STATIC)
    with pytest.raises(ParameterError):
        parameters.sampling_error([(0.25, 0.5), (0.24, 0.48)], *STATIC)


@pytest.mark.parametrize("ref_ppm", [-72.0, 150.0])
def test_reference_error_is_recovered(ref_ppm):
    residue = model_residue(0.375, 1, 110.0, 0.002, ref_ppm)
    found = parameters.reference_error(0.375, 0.5, residue, *STATIC, 110.0, 0.002)
    assert found == pytest.approx(ref_ppm, abs=0.5)


def test_reference_error_follows_the_bench_reference():
    residue = model_residue(0.375, 1, ref_gain_ppm=0.0, vref=0.49)
    assert parameters.reference_error(0.375, 0.49, residue, *STATIC, 0.0, 0.0) == pytest.approx(0.0, abs=0.5)
    assert parameters.reference_error(0.375, 0.5, residue, *STATIC, 0.0, 0.0) == pytest.approx(-2e4, rel=1e-3)


def curved_residue(level, decision, gain_ppm, curve_ppm, offset_mv, ref_ppm=0.0):
    held = parameters.held_input(level, gain_ppm, offset_mv, curve_ppm)
    return parameters.closed_loop(2 * held - decision * 0.5 * (1 + ref_ppm * 1e-6), *STATIC)


def test_held_input_by_hand():
    # 100 ppm at zero, 300 ppm more at 0.5 V: 0.25 V gains 175 ppm
    assert parameters.held_input(0.25, 100.0, 0.002, 300.0) == pytest.approx(0.25 * 1.000175 + 2e-6, abs=1e-12)
    assert parameters.held_input(-0.5, 100.0, 0.0, 300.0) == pytest.approx(-0.5 * 1.0004, abs=1e-12)
    assert parameters.held_input(0.25, 100.0, 0.0) == pytest.approx(0.25 * 1.0001, abs=1e-12)


@pytest.mark.parametrize("gain_ppm, curve_ppm, offset_mv", [(240.0, -190.0, 0.0015), (-30.0, 80.0, -0.004)])
def test_sampling_curve_is_recovered(gain_ppm, curve_ppm, offset_mv):
    steps = [(level, curved_residue(level, 0, gain_ppm, curve_ppm, offset_mv)) for level in (0.25, -0.25)]
    pair = [(level, curved_residue(level, 1, gain_ppm, curve_ppm, offset_mv, -80.0)) for level in (0.46875, 0.15625)]
    found_gain, found_curve, found_offset = parameters.sampling_curve(steps, pair, *STATIC)
    assert found_gain == pytest.approx(gain_ppm, abs=0.5)
    assert found_curve == pytest.approx(curve_ppm, abs=1.0)
    assert found_offset == pytest.approx(offset_mv, abs=1e-5)


def test_sampling_curve_in_either_order():
    steps = [(level, curved_residue(level, 0, 240.0, -190.0, 0.0015)) for level in (0.25, -0.25)]
    pair = [(level, curved_residue(level, 1, 240.0, -190.0, 0.0015)) for level in (0.46875, 0.15625)]
    forward = parameters.sampling_curve(steps, pair, *STATIC)
    backward = parameters.sampling_curve(steps[::-1], pair[::-1], *STATIC)
    assert backward == pytest.approx(forward, abs=1e-6)


def test_sampling_curve_of_a_straight_line_is_zero():
    # The two-point fit and the curve fit agree where the held input is linear
    steps = [(level, model_residue(level, 0, 120.0, 0.003)) for level in (0.25, -0.25)]
    pair = [(level, model_residue(level, 1, 120.0, 0.003)) for level in (0.46875, 0.15625)]
    gain_ppm, curve_ppm, offset_mv = parameters.sampling_curve(steps, pair, *STATIC)
    assert curve_ppm == pytest.approx(0.0, abs=0.5)
    assert (gain_ppm, offset_mv) == pytest.approx(parameters.sampling_error(steps, *STATIC), abs=0.5)


def test_reference_error_with_a_curve():
    residue = curved_residue(0.46875, 1, 240.0, -190.0, 0.0015, -80.0)
    found = parameters.reference_error(0.46875, 0.5, residue, *STATIC, 240.0, 0.0015, -190.0)
    assert found == pytest.approx(-80.0, abs=0.5)
    unbent = parameters.reference_error(0.46875, 0.5, residue, *STATIC, 240.0, 0.0015)
    # Left out, the curve's 78 uV on the held input reads as 313 ppm of reference
    assert unbent == pytest.approx(-80.0 + 2 * 190.0 * (0.46875 / 0.5) ** 2 * 0.46875 / 0.5, abs=0.5)


@pytest.mark.parametrize(
    "steps, pair",
    [
        ([(0.25, 0.5)], [(0.46875, 0.4375), (0.15625, -0.1875)]),
        ([(0.25, 0.5), (0.2, 0.4)], [(0.46875, 0.4375), (0.15625, -0.1875)]),
        ([(0.25, 0.5), (-0.25, -0.5)], [(0.46875, 0.4375), (0.42, 0.34)]),
        ([(0.25, 0.5), (-0.25, -0.5)], [(0.46875, 0.4375)]),
    ],
)
def test_sampling_curve_needs_its_four_conversions(steps, pair):
    with pytest.raises(ParameterError):
        parameters.sampling_curve(steps, pair, *STATIC)


def step_wave(vin=0.25, final=0.5, slope=0.1, with_p2=True):
    """A step run: vin held through p1e's fall at 49 ns, then a ramp from p2's rise at 53 ns.

    vin jumps after p1e falls and vres jumps 50 ns after p2 rises, so reading
    either at another edge gives another value.
    """
    from waveforms import Builder

    build = Builder(110 * NS)
    build.pulses("p1e", 1.2, [(4 * NS, 49 * NS)])
    build.pulses("p2", 1.2, [(53 * NS, 120 * NS)] if with_p2 else [])
    build.constant("vdd", 1.2)
    build.steps("vin", [(50 * NS, vin + 0.1)], initial=vin)
    start = 53.05 * NS
    rise = abs(final) / slope * NS
    corners = [(0.0, 0.0), (start, 0.0), (start + rise, final), (start + 50 * NS, final),
               (start + 50.1 * NS, final + 0.2), (110 * NS, final + 0.2)]
    build.add("vres", corners)
    from extract.wave import parse_wrdata

    return parse_wrdata(build.text(("time", "vres", "vin", "p1e", "p2", "vdd")), "step")


def test_step_reading_takes_each_value_at_its_edge():
    level, residue, slew = parameters.step_reading(step_wave())
    assert level == pytest.approx(0.25, abs=1e-9)
    assert residue == pytest.approx(0.5, abs=1e-9)
    assert slew == pytest.approx(0.1, rel=1e-3)


def test_step_reading_of_a_falling_step():
    level, residue, slew = parameters.step_reading(step_wave(vin=-0.25, final=-0.5, slope=0.2))
    assert (level, residue) == pytest.approx((-0.25, -0.5), abs=1e-9)
    assert slew == pytest.approx(0.2, rel=1e-3)


def test_step_reading_without_p2_fails():
    with pytest.raises(ParameterError):
        parameters.step_reading(step_wave(with_p2=False))
