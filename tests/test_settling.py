"""Amplify-phase settling tests"""

import numpy as np
import pytest

from extract import residue, settling
from extract.wave import WaveformError, parse_wrdata
from waveforms import NS, residue_bench

ORDER = settling.COLUMNS
TAU = 3 * NS


def exponential_run(levels, errors, start_levels):
    """A residue run whose output settles from start_levels with time constant TAU during p2."""
    build, expected = residue_bench(levels, errors)
    vdd = 1.2
    starts = [k * 100 * NS for k in range(len(levels))]
    build.pulses("p2", vdd, [(start + 49 * NS, start + 96 * NS) for start in starts])

    # Settle exponentially from p2's rise, which is at 49 ns + half the 0.1 ns edge
    corners = [(0.0, 0.0)]
    for start, final, initial in zip(starts, expected_finals(levels, errors), start_levels):
        rise = start + 49.05 * NS
        corners.append((start + 49.0 * NS, 0.0))
        for elapsed in np.linspace(0, 50 * NS, 501):
            corners.append((rise + elapsed, final + (initial - final) * np.exp(-elapsed / TAU)))
        corners.append((start + 99.9 * NS, 0.0))
    build.add("vres", corners)
    return parse_wrdata(build.text(ORDER))


def expected_finals(levels, errors):
    return [2 * vin - residue.ideal_decision(vin, 0.5) * 0.5 + error for vin, error in zip(levels, errors)]


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 50 * NS, 5001)
    error = 0.4 * np.exp(-time / TAU)
    assert settling.settle_time(time, error, 0.6e-3) == pytest.approx(TAU * np.log(0.4 / 0.6e-3), rel=1e-4)
    assert settling.settle_time(time, -error, 0.6e-3) == pytest.approx(TAU * np.log(0.4 / 0.6e-3), rel=1e-4)


def test_settle_time_takes_the_last_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert settling.settle_time(time, [2.0, 0.5, 3.0, 0.0, 0.0], 1.0) == pytest.approx(2 + 2 / 3)
    assert settling.settle_time(time, [0.5, 0.2, 0.1, 0.0, 0.0], 1.0) == 0.0


def test_settle_time_fails_outside_the_band():
    with pytest.raises(WaveformError, match="outside 0.6 mV"):
        settling.settle_time(np.array([0.0, 1.0]), [1.0, 1e-3], 0.6e-3)


def test_amplify_phase_of_a_known_run():
    levels = [0.0, 0.0, 0.0, 0.5, -0.3125]
    errors = [0.0, 0.0, 0.0, 0.2e-3, -0.1e-3]
    wave = exponential_run(levels, errors, [0.0, 0.0, 0.0, 0.1, -0.1])
    result = residue.extract(wave)
    conversion = result.conversions[1]
    assert conversion.vin == pytest.approx(0.5, abs=1e-9)
    assert result.offset == pytest.approx(0.1e-3 / 3, abs=1e-7)

    window = settling.amplify_phase(wave, conversion, result.offset, 0.6e-3)
    assert window.start == pytest.approx(349.05 * NS, abs=1e-12)
    assert window.time[0] == 0.0
    assert window.time[-1] == pytest.approx(45.951 * NS, abs=1e-12)
    assert window.residue[0] == pytest.approx(0.1, abs=1e-6)
    assert window.error[-1] == pytest.approx(0.2e-3 - result.offset, abs=1e-6)

    # The output rises 0.4002 V onto a static error of the other sign, so the error
    # enters 0.6 mV once the exponential has fallen to 0.6 mV plus that error
    final_error = 0.2e-3 - result.offset
    expected = TAU * np.log(0.4002 / (0.6e-3 + final_error))
    assert window.settle == pytest.approx(expected, rel=2e-3)


def test_largest_step_either_order():
    levels = [0.0, 0.0, 0.0, 0.5, -0.3125]
    errors = [0.0] * 5
    # Judged conversions are those of 0, 0.5 and -0.3125 V, stepping by 0.4 and 0.425 V
    forward = exponential_run(levels, errors, [0.0, 0.0, 0.0, 0.1, 0.3])
    assert settling.largest_step(forward, residue.extract(forward).conversions) == 2

    # Stepping by 0.4 and 0.025 V
    backward = exponential_run(levels, errors, [0.0, 0.0, 0.0, 0.1, -0.1])
    assert settling.largest_step(backward, residue.extract(backward).conversions) == 1


def test_amplify_phase_needs_p2():
    build, _ = residue_bench([0.0, 0.0, 0.0, 0.5], [0.0] * 4)
    wave = parse_wrdata(build.text(residue.COLUMNS))
    result = residue.extract(wave)
    with pytest.raises(WaveformError, match="missing column"):
        settling.amplify_phase(wave, result.conversions[0], result.offset, 0.6e-3)


def test_amplify_phase_needs_a_p2_edge():
    build, _ = residue_bench([0.0, 0.0, 0.0, 0.5], [0.0] * 4)
    build.constant("p2", 0.0)
    wave = parse_wrdata(build.text(ORDER))
    result = residue.extract(wave)
    with pytest.raises(WaveformError, match="p2 does not rise"):
        settling.amplify_phase(wave, result.conversions[0], result.offset, 0.6e-3)
