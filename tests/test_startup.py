"""Start-up extraction tests"""

import re

import numpy as np
import pytest

from extract import startup
from extract.wave import WaveformError, parse_wrdata
from waveforms import NS, wake_run

MV = 1e-3
MA = 1e-3
UA = 1e-6
STOP = 2500 * NS
NETS = ("xdut.xcore.vbcm", "xdut.vcmi")
ORDER = list(startup.COLUMNS) + list(NETS)

# en crosses half of vdd 40 ps ahead of the clk edges at 510.05 and 1510.05 ns,
# which it misses, so clk_gated starts at 610.05 and 1610.05 ns. p2e reaches
# 99% of vdd falling at k * 100 + 105.001 ns.
POS = 510.01 * NS
NEG = 1510.01 * NS


def shape(enable, off, plateaus, fall=None):
    """(time, value) corners: off until 200 ns after en, then each (level, until ns) plateau.

    Each step takes 1 ns, the last plateau holds, and the value returns to off
    in 1 ns from fall.
    """
    corners = []
    start = enable + 200 * NS
    level = off
    for new_level, until in plateaus:
        corners += [(start, level), (start + 1 * NS, new_level)]
        level = new_level
        if until is not None:
            start = enable + until * NS
    if fall is not None:
        corners += [(fall, level), (fall + 1 * NS, off)]
    return corners


def join(*pieces, off=0.0):
    corners = [(0.0, off)] + [corner for piece in pieces for corner in piece]
    last = corners[-1][1]
    return corners + [(STOP, last)]


def ripple(level):
    """Pulses of +level at 10 ns and -level at 60 ns of each period, 1 ns wide."""
    corners = [(0.0, 0.0)]
    for start in np.arange(0, 2400, 100) * NS:
        for offset, value in ((10 * NS, level), (60 * NS, -level)):
            edge = start + offset
            corners += [(edge, 0.0), (edge + 0.1 * NS, value), (edge + 1.1 * NS, value), (edge + 1.2 * NS, 0.0)]
    return corners + [(STOP, 0.0)]


def add(first, second):
    times = np.unique([time for time, _ in first + second])
    values = np.interp(times, *zip(*first)) + np.interp(times, *zip(*second))
    return list(zip(times, values))


# The supply current enters 1% of 1 mA at 380.5 ns (pos) and 410.5 ns (neg)
# after en, vbcm enters 1 mV of 0.7 V at 400.5 and 380.5 ns, vcmi 1 mV of 0.5 V
# at 337.167 and 337.167 ns, and ibias 1% of 20 uA at 299.5 ns
def supply(enable, late_until=300, late=0.95, early=1.1, fall=None):
    return shape(enable, 2 * UA, [(early * MA, 250), (late * MA, late_until), (1 * MA, None)], fall)


def vbcm(enable, high_until=320, high=5 * MV, fall=None):
    return shape(enable, 0.0, [(0.7 + high, high_until), (0.7, None)], fall)


def vcmi(enable, low_until=270, low=3 * MV, fall=None):
    return shape(enable, 0.0, [(0.5 - low, low_until), (0.5, None)], fall)


def ibias(enable, fall=None):
    return shape(enable, 0.0, [(20 * UA, None)], fall)


FALL = 1400.05 * NS


def bias(pos=None, neg=None):
    """Bias columns of both wakes, with keyword changes to each wake's shapes."""
    pos = dict(pos or {})
    neg = dict(neg or {})
    idd = join(
        supply(POS, **pos.pop("supply", {}), fall=FALL),
        supply(NEG, **neg.pop("supply", {"late_until": 330})),
        off=2 * UA,
    )
    nets = {
        NETS[0]: join(vbcm(POS, **pos.pop("vbcm", {}), fall=FALL),
                      vbcm(NEG, **neg.pop("vbcm", {"high_until": 300}))),
        NETS[1]: join(vcmi(POS, **pos.pop("vcmi", {}), fall=FALL), vcmi(NEG, **neg.pop("vcmi", {}))),
    }
    return idd, join(ibias(POS, fall=FALL), ibias(NEG)), nets


RESIDUE_POS = [v * MV for v in (40, 30, 5, 0.5, 3, 0.2, -0.4, 0)]
RESIDUE_NEG = [v * MV for v in (60, 50, 20, 2, 0.3, 0.1, 0.05, 0, 0)]
VOCM_POS = [v * MV for v in (-90, -50, -5, -2, 0.8, -1.1, 0.2, 0)]
VOCM_NEG = [v * MV for v in (-60, -20, -3, 0.5, 0.2, 0.1, 0, 0, 0)]


def wakes(**changes):
    """Wake at +0.5 V from 510.01 ns and at -0.5 V from 1510.01 ns.

    cm_rst falls at 450 ns after en in both, ready rises at 600 ns (pos) and
    700 ns (neg) after en.
    """
    pos = dict(rise=POS - 0.05 * NS, fall=1400 * NS, vin=0.5, release=POS + 449.95 * NS,
               ready=POS + 599.95 * NS, residues=RESIDUE_POS, vocm=VOCM_POS)
    neg = dict(rise=NEG - 0.05 * NS, fall=None, vin=-0.5, release=NEG + 449.95 * NS,
               ready=NEG + 699.95 * NS, residues=RESIDUE_NEG, vocm=VOCM_NEG)
    pos.update(changes.get("pos", {}))
    neg.update(changes.get("neg", {}))
    return [pos, neg]


def build(wake_list=None, bias_columns=None, **options):
    idd, probe, nets = bias_columns or bias()
    return wake_run(
        wake_list or wakes(), STOP, nets, idd, probe, runts=[(20 * NS, 20.2 * NS), (130 * NS, 430 * NS)],
        **options,
    )


def run(wake_list=None, bias_columns=None, order=ORDER, **options):
    return startup.extract(parse_wrdata(build(wake_list, bias_columns, **options).text(order)))


def times(result, name):
    return [getattr(wake, name) for wake in result.wakes]


def test_wakes_found_by_sign_and_timed_from_their_own_edge():
    result = run()
    assert [wake.sign for wake in result.wakes] == ["pos", "neg"]
    assert times(result, "enable") == pytest.approx([POS, NEG], abs=1e-15)
    assert times(result, "lead") == pytest.approx([0.04 * NS] * 2, abs=1e-15)
    assert times(result, "first_count") == pytest.approx([100.04 * NS] * 2, abs=1e-15)
    assert times(result, "ready") == pytest.approx([600 * NS, 700 * NS], abs=1e-15)
    assert times(result, "release") == pytest.approx([450 * NS] * 2, abs=1e-15)


def test_residues_read_at_p2e_after_en():
    pos, neg = run().wakes
    assert pos.edges[0] == pytest.approx(605.001 * NS, abs=1e-15)
    assert len(pos.edges) == 8 and len(neg.edges) == 9
    assert list(pos.residues) == pytest.approx([0.125 + d for d in RESIDUE_POS], abs=1e-9)
    assert list(neg.common_modes) == pytest.approx([0.6 + d for d in VOCM_NEG], abs=1e-9)
    assert list(pos.ready_high) == [False] * 6 + [True] * 2


def test_known_times():
    result = run()
    assert times(result, "settle") == pytest.approx([594.991 * NS, 494.991 * NS], abs=1e-15)
    assert times(result, "wake") == pytest.approx([694.991 * NS, 794.991 * NS], abs=1e-15)
    assert times(result, "common_mode") == pytest.approx([694.991 * NS, 394.991 * NS], abs=1e-15)
    assert times(result, "bad_after_ready") == [0, 0]
    assert result.wake == pytest.approx(794.991 * NS, abs=1e-15)
    assert result.enable == pytest.approx(NEG, abs=1e-15)
    assert result.common_mode == pytest.approx(694.991 * NS, abs=1e-15)


def test_known_bias_times():
    pos, neg = run().wakes
    assert pos.bias_parts == pytest.approx({"idd_core": 380.5 * NS, "vbcm": 400.5 * NS, "vcmi": 337.5 * NS - NS / 3},
                                           abs=1e-14)
    assert neg.bias_parts == pytest.approx({"idd_core": 410.5 * NS, "vbcm": 380.5 * NS, "vcmi": 337.5 * NS - NS / 3},
                                           abs=1e-14)
    assert (pos.bias, neg.bias) == pytest.approx((400.5 * NS, 410.5 * NS), abs=1e-14)
    assert (pos.ibias, neg.ibias) == pytest.approx((299.5 * NS, 299.5 * NS), abs=1e-14)
    assert (pos.margin, neg.margin) == pytest.approx((49.5 * NS, 39.5 * NS), abs=1e-14)


def test_worst_of_both_signs_either_way():
    # Swap which sign is slower in every figure
    first = run()
    swapped = run(
        wakes(pos=dict(residues=RESIDUE_NEG[:8], vocm=VOCM_NEG[:8], ready=POS + 699.95 * NS),
              neg=dict(residues=RESIDUE_POS + [0], vocm=VOCM_POS + [0], ready=NEG + 599.95 * NS)),
        bias(pos={"supply": {"late_until": 330}, "vbcm": {"high_until": 300}},
             neg={"supply": {}, "vbcm": {}}),
    )
    for result in (first, swapped):
        assert result.wake == pytest.approx(794.991 * NS, abs=1e-15)
        assert result.common_mode == pytest.approx(694.991 * NS, abs=1e-15)
        assert result.bias == pytest.approx(410.5 * NS, abs=1e-14)
        assert result.margin == pytest.approx(39.5 * NS, abs=1e-14)
    assert swapped.enable == pytest.approx(POS, abs=1e-15)
    assert swapped.wakes[1].common_mode == pytest.approx(694.991 * NS, abs=1e-15)
    assert swapped.wakes[0].bias == pytest.approx(410.5 * NS, abs=1e-14)


@pytest.mark.parametrize(
    "changes, part, expected",
    [
        ({"supply": {"late_until": 350}}, "idd_core", 430.5),
        ({"vbcm": {"high_until": 350}}, "vbcm", 430.5),
        ({"vcmi": {"low_until": 400}}, "vcmi", 467.5 - 1 / 3),
    ],
)
def test_bias_takes_the_latest_part(changes, part, expected):
    pos = run(bias_columns=bias(pos=changes)).wakes[0]
    assert pos.bias_parts[part] == pytest.approx(expected * NS, abs=1e-14)
    assert pos.bias == pytest.approx(expected * NS, abs=1e-14)


def test_current_band_is_one_percent():
    # A 1.5% low plateau enters 1% at 333.833 ns, a 0.5% one never leaves it
    low = run(bias_columns=bias(pos={"supply": {"late": 0.985, "early": 0.985}})).wakes[0]
    assert low.bias_parts["idd_core"] == pytest.approx((400.5 - 200 / 3) * NS, abs=1e-14)
    near = run(bias_columns=bias(pos={"supply": {"late": 0.995, "early": 0.995}})).wakes[0]
    assert near.bias_parts["idd_core"] < 305 * NS


def test_net_band_is_one_millivolt():
    # A 1.5 mV high plateau enters 1 mV at 353.833 ns, a 0.5 mV one never leaves it
    high = run(bias_columns=bias(pos={"vbcm": {"high": 1.5 * MV}})).wakes[0]
    assert high.bias_parts["vbcm"] == pytest.approx((420.5 - 200 / 3) * NS, abs=1e-14)
    low = run(bias_columns=bias(pos={"vbcm": {"high": 0.5 * MV}})).wakes[0]
    assert low.bias_parts["vbcm"] < 305 * NS


def test_supply_ripple_within_a_period_is_averaged():
    idd, probe, nets = bias()
    result = run(bias_columns=(add(idd, ripple(0.5 * MA)), probe, nets))
    assert result.wakes[0].bias_parts["idd_core"] == pytest.approx(380.5 * NS, abs=1e-14)


def test_every_extra_column_is_a_bias_net():
    idd, probe, nets = bias()
    nets["xdut.xcore.vbnc"] = join(vcmi(POS, low_until=380, fall=FALL), vcmi(NEG))
    order = ORDER + ["xdut.xcore.vbnc"]
    pos = run(bias_columns=(idd, probe, nets), order=order).wakes[0]
    assert list(pos.bias_parts) == ["idd_core", "vbcm", "vcmi", "vbnc"]
    assert pos.bias == pytest.approx((447.5 - 1 / 3) * NS, abs=1e-14)


def test_no_bias_net_fails():
    with pytest.raises(WaveformError, match="no bias net columns"):
        run(order=list(startup.COLUMNS))


def test_bad_residues_after_ready_are_counted():
    # ready at 500 ns after en lets through a residue 1.2 mV off at 694.991 ns
    residues = RESIDUE_NEG[:]
    residues[6] = 1.2 * MV
    result = run(wakes(neg=dict(residues=residues, ready=NEG + 499.95 * NS)))
    assert times(result, "bad_after_ready") == [0, 1]
    assert result.bad_after_ready == 1
    assert result.wakes[1].wake == pytest.approx(794.991 * NS, abs=1e-15)


def test_wake_that_caught_its_clock_edge_fails():
    with pytest.raises(WaveformError, match="caught the clk edge 0.040 ns after it"):
        run(wakes(neg=dict(caught=True)))


@pytest.mark.parametrize(
    "runt, message",
    [((780 * NS, 0.6, 5 * NS), "below 90% of vdd"), ((1780 * NS, 1.2, 2 * NS), "2.000 ns wide")],
)
def test_runt_on_the_gated_clock_fails(runt, message):
    with pytest.raises(WaveformError, match=message):
        run(gated_runts=[runt])


def test_missing_sign_fails():
    with pytest.raises(WaveformError, match="no wake at neg input"):
        run(wakes(neg=dict(ready=None)))


def test_two_wakes_of_one_sign_fail():
    with pytest.raises(WaveformError, match="two wakes at pos input"):
        run(wakes(neg=dict(vin=0.5)))


def test_input_without_sign_fails():
    with pytest.raises(WaveformError, match="gives it no sign"):
        run(wakes(pos=dict(vin=0.05)))


def test_cm_rst_never_released_fails():
    with pytest.raises(WaveformError, match="cm_rst is never released"):
        run(wakes(pos=dict(release=1500 * NS)))


def test_residue_settling_only_at_the_end_fails():
    residues = RESIDUE_POS[:]
    residues[-2] = 2 * MV
    with pytest.raises(WaveformError, match="the residue of the wake at 510.010 ns does not settle"):
        run(wakes(pos=dict(residues=residues)))


def test_vocm_settling_only_at_the_end_fails():
    vocm = VOCM_NEG[:]
    vocm[-2] = -2 * MV
    with pytest.raises(WaveformError, match="vocm of the wake at 1510.010 ns does not settle"):
        run(wakes(neg=dict(vocm=vocm)))


def test_bias_still_moving_at_the_end_fails():
    idd, probe, nets = bias()
    nets[NETS[1]] = join(vcmi(POS, fall=FALL), vcmi(NEG), [(2300 * NS, 0.5), (STOP, 0.51)])
    with pytest.raises(WaveformError, match="xdut.vcmi still moves"):
        run(bias_columns=(idd, probe, nets))


def test_supply_ending_at_zero_fails():
    _, probe, nets = bias()
    with pytest.raises(WaveformError, match="idd_core ends at zero"):
        run(bias_columns=([(0.0, 0.0), (STOP, 0.0)], probe, nets))


def test_enable_never_rising_fails():
    text = build().text(ORDER)
    wave = parse_wrdata(text)
    wave.columns["en"] = np.full_like(wave.time, 1.2)
    with pytest.raises(WaveformError, match="en never rises"):
        startup.extract(wave)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match=r"missing column\(s\) cm_rst"):
        run(order=[name for name in ORDER if name != "cm_rst"])


def test_command_line(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    path.write_text(build().text(ORDER))
    assert startup.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines if " = " in line)
    assert [name for name in figures if name.endswith("_pos_ns")] == [
        "en_lead_pos_ns", "first_count_pos_ns", "settle_pos_ns", "wake_pos_ns", "ready_pos_ns", "cm_pos_ns",
        "bias_idd_core_pos_ns", "bias_vbcm_pos_ns", "bias_vcmi_pos_ns", "bias_pos_ns", "ibias_pos_ns",
        "cm_release_pos_ns", "bias_margin_pos_ns",
    ]
    assert float(figures["wake_ns"]) == pytest.approx(794.991, abs=1e-3)
    assert float(figures["cm_ns"]) == pytest.approx(694.991, abs=1e-3)
    assert float(figures["bias_ns"]) == pytest.approx(410.5, abs=1e-3)
    assert float(figures["bias_margin_ns"]) == pytest.approx(39.5, abs=1e-3)
    assert float(figures["ibias_ns"]) == pytest.approx(299.5, abs=1e-3)
    assert figures["bad_after_ready"] == "0"
    assert float(figures["bias_vbcm_neg_ns"]) == pytest.approx(380.5, abs=1e-3)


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
