"""Loop-gain crossover tests"""

import numpy as np
import pytest

from extract.loop import crossover
from extract.wave import WaveformError, parse_wrdata


def two_pole(gain, first, second, frequency):
    """Gain (dB) and continuous phase (deg) of gain / ((1 + s/first)(1 + s/second))."""
    response = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def exact(gain, first, second):
    """Unity-gain frequency and margin of the same loop, from |T|^2 = 1 solved in f^2."""
    a, b = 1 / first**2, 1 / second**2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    unity = np.sqrt(square)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


@pytest.mark.parametrize("second", [50e6, 100e6, 400e6])
def test_two_pole_loop(second):
    frequency = np.logspace(3, 10, 141)
    gain_db, phase = two_pole(1e4, 3e3, second, frequency)
    unity, margin = crossover(frequency, gain_db, phase)
    expected_unity, expected_margin = exact(1e4, 3e3, second)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_falls_with_a_lower_second_pole():
    frequency = np.logspace(3, 10, 141)
    margins = [crossover(frequency, *two_pole(1e4, 3e3, second, frequency))[1] for second in (30e6, 300e6)]
    assert margins[0] == pytest.approx(exact(1e4, 3e3, 30e6)[1], abs=0.5)
    assert margins[1] == pytest.approx(exact(1e4, 3e3, 300e6)[1], abs=0.5)
    assert margins[0] < 60 < margins[1]


def test_first_crossing_is_taken():
    frequency = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    unity, margin = crossover(frequency, [20, -20, 10, -10, -30], [-90, -100, -110, -170, -200])
    assert unity == pytest.approx(10**6.5)
    assert margin == pytest.approx(85)


@pytest.mark.parametrize(
    "gain, message",
    [
        ([-1, -2, -3], "starts at -1 dB"),
        ([3, 2, 1], "stays above 0 dB up to 1e\\+08 Hz"),
    ],
)
def test_rejects_loops_without_a_crossing(gain, message):
    with pytest.raises(WaveformError, match=message):
        crossover([1e6, 1e7, 1e8], gain, [0, -10, -20])


def test_rejects_unequal_lengths():
    with pytest.raises(WaveformError, match="differ in length"):
        crossover([1e6, 1e7], [10, -10], [0])


def test_reads_an_ac_file():
    # Laid out as ngspice 45 wrdata writes the loop bench's output
    text = (
        " frequency         dm_db             dm_ph            \n"
        " 1.0000000000e+06  2.0000000000e+01 -9.0000000000e+01 \n"
        " 1.0000000000e+07  0.0000000000e+00 -1.2000000000e+02 \n"
        " 1.0000000000e+08 -2.0000000000e+01 -1.5000000000e+02 \n"
    )
    wave = parse_wrdata(text, scale="frequency")
    unity, margin = crossover(wave.scale, wave["dm_db"], wave["dm_ph"])
    assert unity == pytest.approx(1e7)
    assert margin == pytest.approx(60)
    with pytest.raises(WaveformError, match="expected 'time'"):
        parse_wrdata(text)
