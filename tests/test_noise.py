"""Held-charge noise tests"""

import math

import pytest

from extract.noise import held_noise, main, parse_raw, subcircuit_devices
from extract.wave import WaveformError

# An extracted core in miniature: one finger per device, some drawn source first
NETLIST = """\
* ota_core, extracted
.subckt ota_core inp inn outp outn senp senn vcm vcmi ibias bias_en cm_rst p1 p1b p2 p2b vdd vss
X0 xota_xa inp xota_tail vss sg13_lv_nmos ad=1p w=6u l=0.5u
X1 xota_tail inn xota_xb vss sg13_lv_nmos w=6u l=0.5u
X2 xota_ya vcmfb vdd vdd sg13_lv_pmos w=8u l=0.5u
X3 vdd vcmfb xota_yb vdd sg13_lv_pmos w=8u l=0.5u
X4 outp xota_o1a vdd vdd sg13_lv_pmos w=5u
+ l=0.75u
X5 outn xota_o1b vdd vdd sg13_lv_pmos w=5u l=0.75u
X6 outp vbn2 vss vss sg13_lv_nmos w=6u l=2u
X7 xota_o1a vbnc xota_xa vss sg13_lv_nmos w=6u l=0.75u
X8 xota_o1a vbpc xota_ya vdd sg13_lv_pmos w=8u l=0.3u
X9 xota_tail vbn vss vss sg13_lv_nmos w=10u l=1u
X10 vcmfb vcmfb vdd vdd sg13_lv_pmos w=8u l=0.5u
X11 xota_xa outp cap_cmim l=22u w=22u
C0 outp vss 1f
.ends
"""

# Integrated noise of each device in uV: (vector, terms or a lone value)
DEVICES = {
    "n.xdut.x0.nsg13_lv_nmos": {"idid": 30.0, "flicker": 40.0},
    "n.xdut.x1.nsg13_lv_nmos": {"idid": 50.0},
    "n.xdut.x2.nsg13_lv_pmos": {"idid": 60.0, "igig": 80.0},
    "n.xdut.x3.nsg13_lv_pmos": {"idid": 100.0},
    "n.xdut.x4.nsg13_lv_pmos": {"idid": 20.0},
    "n.xdut.x5.nsg13_lv_pmos": {"idid": 0.0},
    "n.xdut.x6.nsg13_lv_nmos": {"idid": 10.0},
    "n.xdut.x7.nsg13_lv_nmos": {"idid": 30.0},
    "n.xdut.x8.nsg13_lv_pmos": {"idid": 10.0},
    "n.xdut.x9.nsg13_lv_nmos": {"idid": 0.0},
    "n.xdut.x10.nsg13_lv_pmos": {"idid": 10.0},
    "r.xdut.x11.r1": 0.0,
    "n.xnet.xsfpn.nsg13_lv_nmos": {"idid": 20.0},
    "r.xnet.xcfp.r1": 0.0,
    "n.xnext.xst_pn.nsg13_lv_nmos": {"idid": 90.0, "rgate": 120.0},
    "rvcm": {"thermal": 0.0, "1overf": 0.0},
    "n.xpoly.nr1": {"end 1 resistance thermal noise": 0.0},
}


def noise_pairs(devices=DEVICES, beta=0.4, cf_ktc=80e-6, switch=1.09, poly=1.0, total=None):
    """Integrated-noise vectors as the bench writes them, device totals garbled as OSDI leaves them."""
    pairs = [("frequency", 0.0), ("beta", beta), ("cf_ktc", cf_ktc)]
    power = 0.0
    for device, terms in devices.items():
        if isinstance(terms, dict):
            pairs.append((f"onoise_total_{device}", 4775.15))
            for term, value in terms.items():
                pairs.append((f"onoise_total_{device}_{term}", value * 1e-6))
                power += (value * 1e-6) ** 2
        else:
            pairs.append((f"onoise_total_{device}", terms * 1e-6))
            power += (terms * 1e-6) ** 2
    pairs.append(("onoise_total", math.sqrt(power) if total is None else total))
    pairs += [("switch_noise_ratio", switch), ("poly_noise_ratio", poly)]
    return pairs


def raw_text(pairs, points=1):
    """ASCII raw file laid out as ngspice 45 writes it."""
    lines = [
        "Title: * run at tt, 1.2 v, 27 c",
        "Plotname: Integrated Noise",
        "Flags: real",
        f"No. Variables: {len(pairs)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, (name, _) in enumerate(pairs):
        kind = "notype" if name in ("beta", "switch_noise_ratio", "poly_noise_ratio") else "voltage"
        shown = name if kind == "notype" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    lines.append("Values:")
    lines.append(f" 0\t{pairs[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in pairs[1:]]
    return "\n".join(lines) + "\n\n"


def test_groups_and_shares():
    print("grouping a miniature extracted core")
    result = held_noise(parse_raw(raw_text(noise_pairs())), NETLIST)

    # Group powers in uV^2: m1 30^2+40^2+50^2, m7 60^2+80^2+100^2, and so on
    expected = {
        "m1": 5000.0, "m3": 900.0, "m5": 100.0, "m7": 20000.0, "m9": 400.0, "m11": 100.0,
        "m0": 0.0, "bias_cmfb": 100.0, "flip_network": 400.0, "bench": 0.0,
    }
    amplify = sum(expected.values())
    for group, power in expected.items():
        assert result.shares[group] == pytest.approx(100 * power / amplify)
    assert result.amplify == pytest.approx(math.sqrt(amplify) * 1e-6)

    # The next stage's own switch is kept out of the stage figure
    assert result.next_stage == pytest.approx(150e-6)
    assert result.held == pytest.approx(math.sqrt(amplify + 150.0**2) * 1e-6)

    # Sampling: kT/(beta Cf) a side, differential
    assert result.sampling == pytest.approx(math.sqrt(2 / 0.4) * 80e-6)
    assert result.output == pytest.approx(math.hypot(math.sqrt(amplify) * 1e-6, result.sampling))


def test_beta_enters_once():
    print("halving beta doubles the sampling power alone")
    wide = held_noise(parse_raw(raw_text(noise_pairs(beta=0.8))), NETLIST)
    narrow = held_noise(parse_raw(raw_text(noise_pairs(beta=0.4))), NETLIST)
    assert narrow.sampling**2 == pytest.approx(2 * wide.sampling**2)
    assert narrow.amplify == pytest.approx(wide.amplify)


def test_order_of_vectors_does_not_matter():
    print("reading the vectors in both orders")
    pairs = noise_pairs()
    forward = held_noise(pairs, NETLIST)
    backward = held_noise(list(reversed(pairs)), NETLIST)
    assert forward.shares == pytest.approx(backward.shares)
    assert forward.output == pytest.approx(backward.output)


def test_larger_load_noise_shows_in_its_share():
    print("moving noise between the loads and the pair")
    devices = dict(DEVICES)
    devices["n.xdut.x3.nsg13_lv_pmos"] = {"idid": 10.0}
    devices["n.xdut.x1.nsg13_lv_nmos"] = {"idid": 100.0}
    result = held_noise(noise_pairs(devices), NETLIST)
    reference = held_noise(noise_pairs(), NETLIST)
    assert result.shares["m1"] > result.shares["m7"]
    assert reference.shares["m7"] > reference.shares["m1"]


def test_schematic_names():
    print("grouping the schematic's named devices")
    netlist = """\
.subckt ota_core inp inn outp outn vdd vss
xm1a_xota xota_xa inp xota_tail vss  sg13_lv_nmos w=72u l=0.5u ng=12 m=1
xm3a_xota xota_o1a vbnc xota_xa vss  sg13_lv_nmos w=192u l=0.75u ng=32 m=1
xm5a_xota xota_o1a vbpc xota_ya vdd  sg13_lv_pmos w=192u l=0.3u ng=24 m=1
xm7a_xota xota_ya vcmfb vdd vdd  sg13_lv_pmos w=128u l=0.5u ng=16 m=1
xm9a_xota outp xota_o1a vdd vdd  sg13_lv_pmos w=220u l=0.75u ng=44 m=1
xm11a_xota outp vbn2 vss vss  sg13_lv_nmos w=96u l=2u ng=16 m=1
xm0_xota xota_tail vbn vss vss  sg13_lv_nmos w=320u l=1u ng=32 m=1
xmka_xota xota_o1a bias_en vdd vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ota_core
"""
    devices = {
        "n.xdut.xm1a_xota.nsg13_lv_nmos": {"idid": 10.0},
        "n.xdut.xm3a_xota.nsg13_lv_nmos": {"idid": 10.0},
        "n.xdut.xm5a_xota.nsg13_lv_pmos": {"idid": 10.0},
        "n.xdut.xm7a_xota.nsg13_lv_pmos": {"idid": 20.0},
        "n.xdut.xm9a_xota.nsg13_lv_pmos": {"idid": 10.0},
        "n.xdut.xm11a_xota.nsg13_lv_nmos": {"idid": 10.0},
        "n.xdut.xm0_xota.nsg13_lv_nmos": {"idid": 10.0},
        "n.xdut.xmka_xota.nsg13_lv_pmos": {"idid": 10.0},
    }
    result = held_noise(noise_pairs(devices), netlist)
    assert result.shares["m7"] == pytest.approx(100 * 400 / 1100)
    assert result.shares["bias_cmfb"] == pytest.approx(100 * 100 / 1100)


def test_subcircuit_lines():
    devices = subcircuit_devices(NETLIST, "ota_core")
    assert devices["x4"] == ("sg13_lv_pmos", ["outp", "xota_o1a", "vdd", "vdd"])
    assert devices["x11"] == ("cap_cmim", ["xota_xa", "outp"])
    assert devices["c0"] == ("c", ["outp", "vss"])


@pytest.mark.parametrize(
    "change, message",
    [
        ({"beta": None}, "beta appears 0 times"),
        ({"beta": 1.2}, "outside 0 to 1"),
        ({"cf_ktc": 0.0}, "not above 0"),
        ({"switch": float("nan")}, "switch_noise_ratio = nan"),
        ({"switch": 0.3}, "switch_noise_ratio = 0.3"),
        ({"poly": 0.0}, "poly_noise_ratio = 0"),
        ({"total": 1e-3}, "add up to"),
    ],
)
def test_rejects_bad_terms(change, message):
    options = {"beta": 0.4, "cf_ktc": 80e-6, "switch": 1.09, "poly": 1.0, "total": None}
    options.update(change)
    pairs = noise_pairs(**{key: value for key, value in options.items() if value is not None})
    if change.get("beta", 0) is None:
        pairs = [(name, value) for name, value in pairs if name != "beta"]
    with pytest.raises(WaveformError, match=message):
        held_noise(pairs, NETLIST)


def test_rejects_negative_noise():
    print("a term of nan, as a negative noise power gives")
    devices = dict(DEVICES)
    devices["n.xnet.xsfpn.nsg13_lv_nmos"] = {"idid": float("nan")}
    with pytest.raises(WaveformError, match="negative or failed"):
        held_noise(noise_pairs(devices), NETLIST)


def test_rejects_unknown_core_device():
    devices = dict(DEVICES)
    devices["n.xdut.x99.nsg13_lv_nmos"] = {"idid": 1.0}
    with pytest.raises(WaveformError, match="x99.nsg13_lv_nmos is no device of ota_core"):
        held_noise(noise_pairs(devices), NETLIST)


def test_rejects_a_netlist_without_loads():
    print("a core whose loads no longer join the nets the groups expect")
    netlist = NETLIST.replace("X2 xota_ya", "X2 ya_moved").replace("X3 vdd vcmfb xota_yb", "X3 vdd vcmfb yb_moved")
    with pytest.raises(WaveformError, match="ota_core has no m7 devices"):
        held_noise(noise_pairs(), netlist)


@pytest.mark.parametrize(
    "netlist, message",
    [
        ("* nothing\n", "no subcircuit ota_core"),
        (NETLIST.replace(".ends", ""), "has no .ends"),
        (NETLIST.replace("X10 vcmfb vcmfb vdd vdd sg13_lv_pmos", "X10 w=8u"), "has no nodes and model"),
    ],
)
def test_rejects_bad_netlists(netlist, message):
    with pytest.raises(WaveformError, match=message):
        held_noise(noise_pairs(), netlist)


def test_rejects_garbled_raw_files():
    text = raw_text(noise_pairs())
    with pytest.raises(WaveformError, match="2 points, expected 1"):
        parse_raw(raw_text(noise_pairs(), points=2))
    with pytest.raises(WaveformError, match="value lines"):
        parse_raw(text.rsplit("\t", 3)[0])
    with pytest.raises(WaveformError, match="no 'Variables:' line"):
        parse_raw(text.replace("Variables:", "Names:"))
    with pytest.raises(WaveformError, match="could not convert"):
        parse_raw(text.replace("\t1.090000000000000e+00", "\tone"))
    with pytest.raises(WaveformError, match="no number of variables"):
        parse_raw(text.replace("No. Points: 1\n", ""))


def test_command_line(tmp_path, capsys):
    raw = tmp_path / "noise_held.raw"
    netlist = tmp_path / "cells.spice"
    raw.write_text(raw_text(noise_pairs()))
    netlist.write_text(NETLIST)
    assert main([str(raw), str(netlist)]) == 0
    printed = capsys.readouterr().out
    assert "share_m7_pct = 74.07" in printed
    assert "output_uv = " in printed

    # A missing file fails
    assert main([str(tmp_path / "none.raw"), str(netlist)]) == 1
    assert "cannot read" in capsys.readouterr().err
