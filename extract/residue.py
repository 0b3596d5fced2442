"""Residue extraction"""

import sys
from dataclasses import dataclass

import numpy as np

from extract.wave import WaveformError, average, command_line

COLUMNS = ("time", "vin", "vres", "vref", "p1e", "p2e", "dhi", "dlo", "ready", "vdd", "idd")

# Either decision is accepted this close to a comparator threshold
DECISION_MARGIN = 0.05

# Read the residue where p2e has fallen to 99% of vdd.
# The next stage's top-plate switch starts to give up its channel charge as soon
# as p2e leaves vdd, and that kick on the output is the next stage's own error.
READ_FRACTION = 0.99

# Inputs this close together count as one level
LEVEL_TOLERANCE = 1e-6


@dataclass
class Conversion:
    time: float
    vin: float
    vref: float
    decision: int
    residue: float
    ideal: float
    error: float
    legal: bool


@dataclass
class Result:
    conversions: list
    offset: float
    error: float
    power: float
    illegal: int
    pairs: list


def ideal_decision(vin, vref):
    """Decision of ideal comparators at +-vref/4."""
    if vin > vref / 4:
        return 1
    if vin < -vref / 4:
        return -1
    return 0


def decision_is_legal(decision, vin, vref):
    lowest = ideal_decision(vin - DECISION_MARGIN, vref)
    highest = ideal_decision(vin + DECISION_MARGIN, vref)
    return lowest <= decision <= highest


def common_offset(errors):
    """Mean error over the judged conversions."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise WaveformError("no conversions to take an offset from")
    return float(errors.mean())


def level_errors(vin, errors, tolerance=1e-3):
    """Common offset and the mean error, offset removed, at each input level.

    Conversions whose inputs lie within tolerance of each other share a level.
    Returns (offset, {level: error}) with each level the mean of its inputs.
    """
    vin = np.asarray(vin, dtype=float)
    errors = np.asarray(errors, dtype=float)
    offset = common_offset(errors)
    order = np.argsort(vin, kind="stable")
    groups = []
    for index in order:
        if groups and vin[index] - vin[groups[-1][-1]] <= tolerance:
            groups[-1].append(index)
        else:
            groups.append([index])
    return offset, {
        float(vin[group].mean()): float(errors[group].mean() - offset) for group in groups
    }


def pair_differences(conversions):
    """Residue of each conversion less the one before it, where both had one input and decision.

    Returns a list of (index, difference) with index that of the later conversion.
    """
    pairs = []
    for index in range(1, len(conversions)):
        first, second = conversions[index - 1], conversions[index]
        if abs(second.vin - first.vin) <= LEVEL_TOLERANCE and second.decision == first.decision:
            pairs.append((index, second.residue - first.residue))
    return pairs


def read_instants(wave):
    """Times where p2e falls through READ_FRACTION of vdd."""
    return wave.edges("p2e", "fall", READ_FRACTION)


def extract(wave):
    """Judge every conversion read while ready is high."""
    wave.require(COLUMNS)

    # Find the read instants and sampling edges
    residue_edges = read_instants(wave)
    if residue_edges.size == 0:
        raise WaveformError(f"{wave.source}: p2e never falls")
    sample_edges = wave.edges("p1e", "fall")
    judged = residue_edges[wave.high("ready", residue_edges)]
    if judged.size < 2:
        raise WaveformError(
            f"{wave.source}: {judged.size} conversion(s) with ready high as p2e "
            "falls, need at least 2"
        )

    # Judge each conversion
    conversions = []
    for residue_time in judged:
        previous = residue_edges[residue_edges < residue_time]
        window_start = previous[-1] if previous.size else wave.time[0]
        candidates = sample_edges[(sample_edges > window_start) & (sample_edges < residue_time)]
        if candidates.size == 0:
            raise WaveformError(
                f"{wave.source}: no p1e falling edge before the p2e falling edge "
                f"at {residue_time * 1e9:.3f} ns"
            )
        sample_time = candidates[-1]

        high = wave.high("dhi", residue_time)
        low = wave.high("dlo", residue_time)
        if high and not low:
            raise WaveformError(
                f"{wave.source}: dhi high with dlo low at {residue_time * 1e9:.3f} ns"
            )
        decision = 1 if high else (0 if low else -1)

        vin = float(wave.at("vin", sample_time))
        vref = float(wave.at("vref", residue_time))
        residue = float(wave.at("vres", residue_time))
        ideal = 2 * vin - decision * vref
        conversions.append(
            Conversion(
                float(residue_time), vin, vref, decision, residue, ideal, residue - ideal,
                decision_is_legal(decision, vin, vref),
            )
        )

    # Remove the common offset
    errors = np.array([conversion.error for conversion in conversions])
    offset = common_offset(errors)
    worst = float(np.max(np.abs(errors - offset)))

    # Average the supply power over the judged periods
    power = average(wave.time, wave["vdd"] * wave["idd"], judged[0], judged[-1])

    illegal = sum(not conversion.legal for conversion in conversions)
    return Result(conversions, offset, worst, power, illegal, pair_differences(conversions))


def report(result):
    steps = dict(result.pairs)
    lines = [
        f"{'time_ns':>10} {'vin_mv':>10} {'d':>3} {'residue_mv':>11} {'ideal_mv':>10} "
        f"{'error_mv':>9} {'pair_uv':>8}"
    ]
    for index, conversion in enumerate(result.conversions):
        pair = f"{steps[index] * 1e6:8.2f}" if index in steps else f"{'':>8}"
        flag = "" if conversion.legal else "  illegal decision"
        lines.append(
            f"{conversion.time * 1e9:10.3f} {conversion.vin * 1e3:10.4f} {conversion.decision:+3d} "
            f"{conversion.residue * 1e3:11.4f} {conversion.ideal * 1e3:10.4f} "
            f"{conversion.error * 1e3:9.4f} {pair}{flag}"
        )
    lines += [
        f"error_mv = {result.error * 1e3:.4f}",
        f"offset_mv = {result.offset * 1e3:.4f}",
        f"power_mw = {result.power * 1e3:.4f}",
        f"conversions = {len(result.conversions)}",
        f"illegal_decisions = {result.illegal}",
    ]
    # A run without back-to-back levels prints no pair figure, so a row on it fails
    if result.pairs:
        worst = max(abs(difference) for _, difference in result.pairs)
        lines += [f"pair_mv = {worst * 1e3:.4f}", f"pairs = {len(result.pairs)}"]
    return "\n".join(lines)


def main(argv=None):
    description = "Residue error, pair difference and power from an ngspice wrdata file"
    return command_line(argv, "residue", description, COLUMNS, extract, report)


if __name__ == "__main__":
    sys.exit(main())
