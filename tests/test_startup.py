"""Start-up extraction tests"""

import re

import numpy as np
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



def bias_wave(early=22, late=19, ripple=1, tail=None):
    """ibias_probe in uA steps: off until 250 ns, early to 300 ns, late to 500 ns, then 20.

    From 410 ns each period carries a +ripple pulse at 10 ns and a -ripple pulse at
    60 ns, 1 ns wide, which average to zero over a clock period. tail, if given,
    replaces the last 200 ns by a ramp between its two levels.
    """
    base = [(0.0, 0.0), (250 * NS, 0.0), (251 * NS, early * UA), (300 * NS, early * UA),
            (301 * NS, late * UA), (500 * NS, late * UA), (501 * NS, 20 * UA)]
    if tail:
        base += [(STOP - 200 * NS, tail[0] * UA), (STOP, tail[1] * UA)]
    else:
        base.append((STOP, 20 * UA))
    spikes = []
    for start in np.arange(400, 1400, 100) * NS:
        for offset, level in ((10 * NS, ripple * UA), (60 * NS, -ripple * UA)):
            edge = start + offset
            spikes += [(edge, 0.0), (edge + 0.1 * NS, level), (edge + 1.1 * NS, level), (edge + 1.2 * NS, 0.0)]
    times = np.unique([time for time, _ in base + spikes])
    base_times, base_values = zip(*base)
    spike_times, spike_values = zip(*([(0.0, 0.0)] + spikes + [(STOP, 0.0)]))
    values = np.interp(times, base_times, base_values) + np.interp(times, spike_times, spike_values)
    return list(zip(times, values))


# The average over a period enters 1% of 20 uA at 580.5 ns, 430.45 ns after en
BIAS = bias_wave()
BIAS_NS = 430.45


def run(residue=RESIDUE, vocm=VOCM, bias=BIAS, **options):
    build = startup_bench(residue, vocm, bias, **options)
    return startup.extract(parse_wrdata(build.text(ORDER)))


def test_known_times():
    result = run()
    assert result.enable == pytest.approx(150.05 * NS, abs=1e-15)
    assert result.ready == pytest.approx(750 * NS, abs=1e-15)
    assert result.wake == pytest.approx(945 * NS, abs=1e-15)
    assert result.common_mode == pytest.approx(545 * NS, abs=1e-15)
    assert result.bad_after_ready == 1
    assert result.bias == pytest.approx(BIAS_NS * NS, abs=1e-15)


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


def test_wake_waits_for_ready():
    # Settled from 445 ns, but the first residue after ready falls at 845 ns
    residue = RESIDUE[:]
    residue[9] = 0.2 * MV
    result = run(residue=residue)
    assert result.settle == pytest.approx(445 * NS, abs=1e-15)
    assert result.wake == pytest.approx(845 * NS, abs=1e-15)
    assert result.bad_after_ready == 0


def test_no_residue_after_ready_fails():
    with pytest.raises(WaveformError, match="no p2e falling edge after ready rises"):
        run(ready_at=1399 * NS)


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


@pytest.mark.parametrize("early, late", [(22, 19), (18, 21)])
def test_bias_takes_the_last_excursion(early, late):
    result = run(bias=bias_wave(early, late))
    assert result.bias == pytest.approx(BIAS_NS * NS, abs=1e-15)


def test_bias_band_is_one_percent():
    # A 1.5% low plateau enters 1% at 533.83 ns, a 0.5% one never leaves it
    entry = (1980 - 1819.85) / 0.3 - 150.05
    assert run(bias=bias_wave(20, 19.7)).bias == pytest.approx(entry * NS, abs=1e-15)
    assert run(bias=bias_wave(20, 19.9)).bias < 300 * NS


def test_bias_ripple_within_a_period_is_averaged():
    assert run(bias=bias_wave(ripple=5)).bias == pytest.approx(BIAS_NS * NS, abs=1e-15)


def test_bias_already_settled():
    result = run(bias=[(0.0, 20 * UA), (STOP, 20 * UA)])
    assert result.bias == 0.0


def test_bias_still_moving_at_the_end_fails():
    with pytest.raises(WaveformError, match="ibias_probe still moves by more than 1%"):
        run(bias=bias_wave(tail=(19, 21)))


def test_bias_ending_at_zero_fails():
    with pytest.raises(WaveformError, match="ibias_probe ends at zero"):
        run(bias=[(0.0, 0.0), (STOP, 0.0)])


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
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines[-6:])
    assert list(figures) == ["settle_ns", "wake_ns", "ready_ns", "bad_after_ready", "bias_ns", "cm_ns"]
    assert float(figures["wake_ns"]) == pytest.approx(945, abs=1e-3)
    assert float(figures["ready_ns"]) == pytest.approx(750, abs=1e-3)
    assert figures["bad_after_ready"] == "1"
    assert float(figures["cm_ns"]) == pytest.approx(545, abs=1e-3)
    assert len(lines) == 1 + 13 + 6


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
