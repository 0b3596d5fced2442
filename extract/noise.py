"""Noise held by the next stage"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from extract.wave import WaveformError

PREFIX = "onoise_total_"

# OTA devices by the two nets that their channel joins, either way round
CORE_CHANNELS = {
    "m1": ({"xota_xa", "xota_tail"}, {"xota_xb", "xota_tail"}),
    "m3": ({"xota_o1a", "xota_xa"}, {"xota_o1b", "xota_xb"}),
    "m5": ({"xota_o1a", "xota_ya"}, {"xota_o1b", "xota_yb"}),
    "m7": ({"xota_ya", "vdd"}, {"xota_yb", "vdd"}),
    "m9": ({"outp", "vdd"}, {"outn", "vdd"}),
    "m11": ({"outp", "vss"}, {"outn", "vss"}),
    "m0": ({"xota_tail", "vss"},),
}

# Every other core device, the off power-down and reset switches included
CORE_REST = "bias_cmfb"

# Top-level instances of the bench
INSTANCE_GROUPS = {"xnet": "flip_network", "xnext": "next_stage"}
BENCH = "bench"

STAGE_GROUPS = tuple(CORE_CHANNELS) + (CORE_REST, "flip_network", BENCH)
NEXT_STAGE = "next_stage"

# Device powers must add up to the run's total within this fraction
TOTAL_TOLERANCE = 1e-3

# Kit checks: a fully-on switch and a poly resistor on 1 pF against an ideal resistor
SWITCH_RATIO = (0.9, 1.5)
POLY_RATIO = (0.9, 1.1)


@dataclass
class Result:
    beta: float
    cf_ktc: float
    held: float
    next_stage: float
    amplify: float
    sampling: float
    output: float
    shares: dict


def parse_raw(text, source="raw"):
    """Names and values of an ngspice ASCII raw file of one point, in file order.

    Names keep their order and repeats, and v(...) around a name is removed.
    """
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise WaveformError(f"{source}: no 'Variables:' line")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{source}: no number of variables or points in the header") from None
    if points != 1:
        raise WaveformError(f"{source}: {points} points, expected 1")

    # Read the names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise WaveformError(f"{source}: variable line '{line}' is not 'number name type'")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise WaveformError(f"{source}: {len(names)} of {count} variables, then no 'Values:' line")

    # Read the values
    fields = [line.split() for line in lines[index + 1:] if line.strip()]
    if len(fields) != count or fields[0][0] != "0" or len(fields[0]) != 2:
        raise WaveformError(f"{source}: {len(fields)} value lines for {count} variables")
    try:
        values = [float(field[-1]) for field in fields]
    except ValueError as error:
        raise WaveformError(f"{source}: {error}") from None
    return list(zip(names, values))


def scalar(pairs, name, source="raw"):
    """The one finite value of a name."""
    found = [value for key, value in pairs if key == name]
    if len(found) != 1:
        raise WaveformError(f"{source}: {name} appears {len(found)} times, expected once")
    if not math.isfinite(found[0]):
        raise WaveformError(f"{source}: {name} = {found[0]} is not a finite number")
    return found[0]


def device_powers(pairs, source="raw"):
    """Integrated noise power of each device, the sum of its own terms.

    ngspice writes each device's total beside its terms (flicker, idid and so on for
    a MOS, thermal and 1overf for a resistor). The totals of OSDI devices are not
    their terms' sum, so only the terms are added, and a name without terms counts
    as a term of its own.
    """
    names = [name[len(PREFIX):] for name, _ in pairs if name.startswith(PREFIX)]
    known = set(names)

    # Find each name's device, the shortest name that it extends by '_'
    def device(name):
        for position, character in enumerate(name):
            if character == "_" and name[:position] in known:
                return name[:position]
        return name

    devices = {name: device(name) for name in known}
    has_terms = {owner for name, owner in devices.items() if owner != name}
    powers = {}
    for name, value in pairs:
        if not name.startswith(PREFIX):
            continue
        name = name[len(PREFIX):]
        if name in has_terms:
            continue
        if not math.isfinite(value) or value < 0:
            raise WaveformError(f"{source}: noise of {name} is {value}, a negative or failed term")
        owner = devices[name]
        powers[owner] = powers.get(owner, 0.0) + value * value
    if not powers:
        raise WaveformError(f"{source}: no {PREFIX}* vectors")

    # Check the sum against the run's own total
    total = scalar(pairs, "onoise_total", source)
    added = math.sqrt(sum(powers.values()))
    if abs(added - total) > TOTAL_TOLERANCE * total:
        raise WaveformError(
            f"{source}: device terms add up to {added:.6g} V, the total is {total:.6g} V"
        )
    return powers


def subcircuit_devices(text, name, source="netlist"):
    """Instances of one subcircuit: {instance: (model, nodes)}, all in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    found = False
    devices = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = found = True
            continue
        if inside and fields[0] == ".ends":
            inside = False
            continue
        if not inside or fields[0].startswith("."):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if fields[0].startswith("x"):
            if len(words) < 2:
                raise WaveformError(f"{source}: instance line '{line}' has no nodes and model")
            devices[fields[0]] = (words[-1], words[:-1])
        else:
            devices[fields[0]] = (fields[0][0], words[:2])
    if not found:
        raise WaveformError(f"{source}: no subcircuit {name}")
    if inside:
        raise WaveformError(f"{source}: subcircuit {name} has no .ends")
    return devices


def core_group(model, nodes):
    """Group of an ota_core device from the nets that its channel joins."""
    if model.startswith("sg13_lv_") and len(nodes) == 4:
        channel = {nodes[0], nodes[2]}
        for group, channels in CORE_CHANNELS.items():
            if channel in channels:
                return group
    return CORE_REST


def instance_path(device):
    """Instance names from the top level down, without the device-type letter."""
    parts = device.split(".")
    return parts[1:] if len(parts) > 1 else parts


def group_powers(powers, core, source="raw", netlist_source="netlist"):
    """Noise power of each group."""

    # Find every OTA group in the netlist, to catch nets that no longer match
    present = {core_group(*device) for device in core.values()}
    missing = [group for group in CORE_CHANNELS if group not in present]
    if missing:
        raise WaveformError(f"{netlist_source}: ota_core has no {', '.join(missing)} devices")

    groups = dict.fromkeys(STAGE_GROUPS + (NEXT_STAGE,), 0.0)
    for device, power in powers.items():
        path = instance_path(device)
        if path[0] == "xdut":
            if len(path) < 2 or path[1] not in core:
                raise WaveformError(f"{source}: {device} is no device of ota_core")
            groups[core_group(*core[path[1]])] += power
        else:
            groups[INSTANCE_GROUPS.get(path[0], BENCH)] += power
    return groups


def check_ratio(pairs, name, bounds, source="raw"):
    value = scalar(pairs, name, source)
    if not bounds[0] <= value <= bounds[1]:
        raise WaveformError(
            f"{source}: {name} = {value:.4g}, outside {bounds[0]} to {bounds[1]}"
        )


def held_noise(pairs, netlist, source="raw", netlist_source="netlist"):
    """Stage noise on the held charge and the share of each group."""
    check_ratio(pairs, "switch_noise_ratio", SWITCH_RATIO, source)
    check_ratio(pairs, "poly_noise_ratio", POLY_RATIO, source)
    beta = scalar(pairs, "beta", source)
    if not 0 < beta < 1:
        raise WaveformError(f"{source}: beta = {beta:.4g}, outside 0 to 1")
    cf_ktc = scalar(pairs, "cf_ktc", source)
    if cf_ktc <= 0:
        raise WaveformError(f"{source}: cf_ktc = {cf_ktc:.4g}, not above 0")

    # Group the amplify-phase noise
    core = subcircuit_devices(netlist, "ota_core", netlist_source)
    groups = group_powers(device_powers(pairs, source), core, source, netlist_source)
    held = math.sqrt(sum(groups.values()))
    amplify_power = sum(groups[group] for group in STAGE_GROUPS)
    shares = {group: 100 * groups[group] / amplify_power for group in STAGE_GROUPS}

    # Sampling leaves kT/(beta Cf) a side at the output
    sampling = math.sqrt(2 / beta) * cf_ktc
    amplify = math.sqrt(amplify_power)
    output = math.hypot(amplify, sampling)
    return Result(
        beta, cf_ktc, held, math.sqrt(groups[NEXT_STAGE]), amplify, sampling, output, shares
    )


def report(result):
    lines = [f"share_{group}_pct = {share:.2f}" for group, share in result.shares.items()]
    lines += [
        f"next_stage_uv = {result.next_stage * 1e6:.2f}",
        f"amplify_uv = {result.amplify * 1e6:.2f}",
        f"sampling_uv = {result.sampling * 1e6:.2f}",
        f"output_uv = {result.output * 1e6:.2f}",
    ]
    return "\n".join(lines)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m extract.noise",
        description="Stage noise on the charge that the next stage holds, and each group's share",
    )
    parser.add_argument("raw", help="ASCII raw file of the integrated noise, with beta and cf_ktc")
    parser.add_argument("netlist", help="netlist that holds the ota_core subcircuit of the run")
    arguments = parser.parse_args(argv)
    try:
        result = held_noise(
            parse_raw(read_text(arguments.raw), arguments.raw),
            read_text(arguments.netlist),
            arguments.raw,
            arguments.netlist,
        )
    except WaveformError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
