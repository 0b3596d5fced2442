"""Replica devices of the ota_gain bench against the netlisted OTA core"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota_gain.sp"
NETLIST = ROOT / "build" / "cells" / "ota_core.spice"

# Nets of the core as the replicas see them, through the bench's copies
RAILS = {"vss": "0"}


def devices(text, prefix, suffix="", mos_only=False):
    """Name, nodes, model and sizes of each MOS line whose name has the prefix and suffix.

    A line without a MOS model is an error, unless mos_only passes over it.
    """
    found = {}
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(prefix) or not fields[0].endswith(suffix):
            continue
        name = fields[0][len(prefix):len(fields[0]) - len(suffix)]
        model = next((field for field in fields if field.startswith("sg13_lv_")), None)
        if model is None and mos_only:
            continue
        if model is None:
            raise ValueError(f"no MOS model on line: {line}")
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        found[name] = (fields[1:5], model, {key: sizes.get(key) for key in ("w", "l", "ng")})
    return found


def copied(node):
    """The bench net that copies a core net."""
    if node in RAILS:
        return RAILS[node]
    return "copy_" + node.removeprefix("xota_")


def mismatches(bench_text, netlist_text):
    """Every difference between the bench's replicas and the core's amplifier devices."""
    replicas = devices(bench_text, "xreplica_")

    # Leave out the power-down clamps and the o1 reset switch, which are off while amplifying
    originals = {
        name: device
        for name, device in devices(netlist_text, "x", "_xota", mos_only=True).items()
        if not name.startswith(("mk", "ro1"))
    }
    if not originals:
        raise ValueError("no OTA devices in the netlist")
    problems = []
    for name in sorted(set(originals) | set(replicas)):
        if name not in replicas:
            problems.append(f"{name}: no replica")
            continue
        if name not in originals:
            problems.append(f"{name}: replica of no device")
            continue
        nodes, model, sizes = originals[name]
        replica_nodes, replica_model, replica_sizes = replicas[name]
        if [copied(node) for node in nodes] != replica_nodes:
            problems.append(f"{name}: nodes {replica_nodes}, expected {[copied(node) for node in nodes]}")
        if (model, sizes) != (replica_model, replica_sizes):
            problems.append(f"{name}: {replica_model} {replica_sizes}, expected {model} {sizes}")
    return problems


@pytest.fixture(scope="module")
def texts():
    print(f"reading {BENCH.name} and {NETLIST}")
    return BENCH.read_text(), NETLIST.read_text()


def test_replicas_match_the_core(texts):
    assert mismatches(*texts) == []


def test_every_margin_device_has_a_replica(texts):
    names = set(devices(texts[0], "xreplica_"))
    assert names == {"m0", "m1a", "m1b", "m3a", "m3b", "m5a", "m5b", "m7a", "m7b", "m9a", "m9b", "m11a", "m11b"}


def test_changed_width_is_caught(texts):
    bench, netlist = texts
    changed = netlist.replace("xm9a_xota outp xota_o1a vdd vdd  sg13_lv_pmos w=220u", "xm9a_xota outp xota_o1a vdd vdd  sg13_lv_pmos w=110u")
    assert changed != netlist
    assert [problem.split(":")[0] for problem in mismatches(bench, changed)] == ["m9a"]


def test_swapped_nodes_are_caught(texts):
    bench, netlist = texts
    changed = bench.replace("xreplica_m3b copy_o1b copy_vbnc copy_xb", "xreplica_m3b copy_xb copy_vbnc copy_o1b")
    assert changed != bench
    assert [problem.split(":")[0] for problem in mismatches(changed, netlist)] == ["m3b"]


def test_missing_replica_is_caught(texts):
    bench, netlist = texts
    changed = "\n".join(line for line in bench.splitlines() if not line.startswith("xreplica_m0 "))
    assert mismatches(changed, netlist) == ["m0: no replica"]


def test_empty_netlist_fails(texts):
    with pytest.raises(ValueError):
        mismatches(texts[0], "* empty\n")
