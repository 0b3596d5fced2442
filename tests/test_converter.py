"""Converter and SNDR tests"""

import math

import numpy as np
import pytest

from extract import converter, spectrum
from extract.converter import ConverterError
from extract.spectrum import SpectrumError

COUNT = 4096
CYCLES = 409


def tone(amplitude=0.4, cycles=CYCLES, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def test_noise_of_known_rms():
    noise = np.random.default_rng(7).normal(0, 1e-3, COUNT)
    expected = 20 * math.log10(0.4 / math.sqrt(2) / noise.std())
    assert spectrum.sndr(tone() + noise, CYCLES) == pytest.approx(expected, abs=0.05)


def test_noise_doubled_costs_six_db():
    noise = np.random.default_rng(7).normal(0, 1e-3, COUNT)
    once = spectrum.sndr(tone() + noise, CYCLES)
    twice = spectrum.sndr(tone() + 2 * noise, CYCLES)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.02)


def test_harmonic_counts_as_distortion():
    noise = np.random.default_rng(3).normal(0, 1e-5, COUNT)
    third = 0.4 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    assert spectrum.sndr(tone() + third + noise, CYCLES) == pytest.approx(50.0, abs=0.1)


def test_harmonic_folded_past_nyquist_counts_too():
    # The fifth harmonic of bin 409 folds to bin 2045
    noise = np.random.default_rng(3).normal(0, 1e-5, COUNT)
    fifth = 0.4 * 10 ** (-40 / 20) * np.sin(2 * np.pi * 5 * CYCLES * np.arange(COUNT) / COUNT)
    assert spectrum.sndr(tone() + fifth + noise, CYCLES) == pytest.approx(40.0, abs=0.1)


def test_ideal_ten_bit_quantiser():
    codes = np.floor((tone(0.5 * 10 ** (-0.5 / 20)) + 0.5) * 1024)
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB of backing off
    assert spectrum.sndr(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_dc_is_left_out():
    noise = np.random.default_rng(7).normal(0, 1e-3, COUNT)
    assert spectrum.sndr(tone() + noise + 0.3, CYCLES) == pytest.approx(spectrum.sndr(tone() + noise, CYCLES))


def test_wrong_bin_reads_low():
    noise = np.random.default_rng(7).normal(0, 1e-3, COUNT)
    assert spectrum.sndr(tone() + noise, CYCLES + 2) < 0


@pytest.mark.parametrize("cycles", [410, 0, 2048, 408.5])
def test_incoherent_or_impossible_cycles_fail(cycles):
    with pytest.raises(SpectrumError):
        spectrum.sndr(tone(cycles=409), cycles)


def test_garbled_record_fails():
    samples = tone()
    samples[100] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.sndr(samples, CYCLES)


def test_empty_record_fails():
    with pytest.raises(SpectrumError):
        spectrum.sndr([], CYCLES)


def test_enob():
    assert spectrum.enob(61.96) == pytest.approx(10.0, abs=1e-3)


def ideal_stage(vin, high=0.125, low=-0.125):
    decisions = np.where(vin > high, 1, np.where(vin < low, -1, 0))
    return decisions, 2 * vin - decisions * 0.5


def test_correction_gives_the_ideal_ten_bit_code():
    vin = np.linspace(-0.4999, 0.4999, 20001)
    decisions, residues = ideal_stage(vin)
    codes = converter.correct(decisions, converter.back_end(residues))
    assert np.array_equal(codes, np.floor((vin + 0.5) * 1024).astype(int))


@pytest.mark.parametrize("shift", [-0.06, 0.06])
def test_correction_absorbs_threshold_errors(shift):
    vin = np.linspace(-0.4999, 0.4999, 20001)
    decisions, residues = ideal_stage(vin, 0.125 + shift, -0.125 + shift)
    codes = converter.correct(decisions, converter.back_end(residues))
    # Floating-point ties at code edges can move a code by one
    assert np.abs(codes - np.floor((vin + 0.5) * 1024)).max() <= 1
    assert np.mean(codes == np.floor((vin + 0.5) * 1024)) > 0.999


def test_swapped_decision_is_caught():
    vin = np.linspace(-0.4999, 0.4999, 2001)
    decisions, residues = ideal_stage(vin)
    codes = converter.correct(-decisions, converter.back_end(residues))
    assert not np.array_equal(codes, np.floor((vin + 0.5) * 1024).astype(int))


def test_back_end_range():
    assert list(converter.back_end([-0.6, -0.5, -0.5 + 1 / 1024, 0.0, 0.4999, 0.6])) == [0, 0, 0, 256, 511, 511]


def test_illegal_decision_fails():
    with pytest.raises(ConverterError):
        converter.correct([2], [0])


def test_record_is_coherent_near_one_megahertz():
    assert converter.CYCLES / converter.SAMPLES * converter.RATE == pytest.approx(1e6, rel=2e-3)
    assert all(converter.CYCLES % divisor for divisor in range(2, int(converter.CYCLES ** 0.5) + 1))


def test_schedule_samples_each_period():
    levels, reads = converter.schedule([0.1, -0.2])
    assert [time for time, _ in levels] == pytest.approx([610.05e-9, 710.05e-9])
    assert reads == pytest.approx([705.003e-9, 805.003e-9])
