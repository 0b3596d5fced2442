"""Model parameters from block runs"""

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from extract import spice_run
from extract.wave import WaveformError, read_wrdata

# Output levels of the gain run, differential volts
GAIN_LEVELS = (0.0, 0.25, 0.5, -0.25, -0.5)
FULL_SCALE = 0.5

# The servo must land this close to each target
TARGET_TOLERANCE = 1e-3

# Window over which the slew rate is read
SLEW_WINDOW = 0.5e-9

# The stage reads its residue this long after p2 rises
AMPLIFY_WINDOW = 46e-9

# Search range of the threshold bisection, differential volts
THRESHOLD_RANGE = (0.05, 0.2)

GAIN_POINT = re.compile(r"^\s*gain_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class ParameterError(Exception):
    """A block run gave no usable parameter."""


@dataclass
class Parameters:
    gain_db: float
    gain_full_db: float
    beta: float
    loop_bw_mhz: float
    slew_v_per_ns: float
    offset_mv: float
    sample_gain_ppm: float
    sample_offset_mv: float
    ref_gain_ppm: float
    thr_hi_mv: float
    thr_lo_mv: float
    sample_curve_ppm: float = 0.0

    def overrides(self):
        """Model parameters by their SystemVerilog names."""
        return {field.name.upper(): getattr(self, field.name) for field in fields(self)}

    def report(self):
        return "\n".join(f"{field.name} = {getattr(self, field.name):.6g}" for field in fields(self))


def gain_points(text):
    """(target, output, input) triples that the gain run printed, in volts."""
    points = []
    for match in GAIN_POINT.finditer(text):
        try:
            points.append(tuple(float(value) for value in match.groups()))
        except ValueError:
            raise ParameterError(f"unreadable gain point: {match[0].strip()}") from None
    return points


def gain_fit(points):
    """Gain at zero output and over the full swing, in dB, and the offset in mV.

    The input that holds output v is taken as offset + v (1/A0 + b v^2), fitted
    to the secants over +-0.25 V and +-0.5 V. The offset is the input at zero.
    """
    by_target = {}
    for target, output, held_by in points:
        if not all(math.isfinite(value) for value in (target, output, held_by)):
            raise ParameterError(f"gain point at {target} V is not a number")
        if abs(output - target) > TARGET_TOLERANCE:
            raise ParameterError(f"gain run reached {output:.6g} V for a target of {target:g} V")
        by_target[round(target, 6)] = (output, held_by)
    missing = [level for level in GAIN_LEVELS if round(level, 6) not in by_target]
    if missing:
        raise ParameterError(f"gain run has no point at {', '.join(f'{level:g}' for level in missing)} V")

    # Take the secant over each symmetric pair
    offset = by_target[0.0][1]
    secants = []
    for level in (0.25, 0.5):
        (high, high_input), (low, low_input) = by_target[level], by_target[-level]
        half_span = (high - low) / 2
        secants.append((half_span, (high_input - low_input) / (high - low)))
    (span_mid, inverse_mid), (span_full, inverse_full) = secants

    # Fit 1/A = a0 + b v^2 through both
    curvature = (inverse_full - inverse_mid) / (span_full**2 - span_mid**2)
    inverse_zero = inverse_mid - curvature * span_mid**2
    inverse_scale = inverse_zero + curvature * FULL_SCALE**2
    if inverse_zero <= 0 or inverse_scale <= 0:
        raise ParameterError(
            f"gain run gives a gain of no sign or the wrong sign (1/A {inverse_zero:.3g} at zero, "
            f"{inverse_scale:.3g} at full scale)"
        )
    return -20 * math.log10(inverse_zero), -20 * math.log10(inverse_scale), offset * 1e3


def closed_loop(ideal, gain_db, gain_full_db, beta, offset_mv):
    """Settled residue for an ideal one, as the model computes it."""
    inverse_zero = 10 ** (-gain_db / 20)
    inverse_full = 10 ** (-gain_full_db / 20)
    value = ideal
    for _ in range(3):
        ratio = value / FULL_SCALE
        held_by = offset_mv * 1e-3 + value * (inverse_zero + (inverse_full - inverse_zero) * ratio**2)
        value = ideal - held_by / beta
    return value


def sampling_error(steps, gain_db, gain_full_db, beta, offset_mv):
    """Gain error in ppm and offset in mV of the held input, from two D = 0 conversions.

    steps holds (input, residue) pairs in volts. Each residue, less what the OTA's
    static error explains, is taken back to the input it stands for.
    """
    if len(steps) != 2:
        raise ParameterError(f"need two conversions for the sampling error, not {len(steps)}")
    (first, first_residue), (second, second_residue) = steps
    if abs(first - second) < 0.1:
        raise ParameterError(f"conversions at {first:g} V and {second:g} V lie too close together")
    held = [
        level + (residue - closed_loop(2 * level, gain_db, gain_full_db, beta, offset_mv)) / 2
        for level, residue in steps
    ]
    slope = (held[0] - held[1]) / (first - second)
    return (slope - 1) * 1e6, (held[0] - slope * first) * 1e3


def held_input(level, sample_gain_ppm, sample_offset_mv, sample_curve_ppm=0.0):
    """Held input for a bench input, as the model computes it."""
    gain_error = (sample_gain_ppm + sample_curve_ppm * (level / FULL_SCALE) ** 2) * 1e-6
    return (1 + gain_error) * level + sample_offset_mv * 1e-3


def without_static_error(residue, gain_db, gain_full_db, beta, offset_mv):
    """Residue less the OTA's static error that the model would add to it."""
    return residue - (closed_loop(residue, gain_db, gain_full_db, beta, offset_mv) - residue)


def sampling_curve(steps, pair, gain_db, gain_full_db, beta, offset_mv):
    """Gain error at zero input, its rise at full scale, both in ppm, and the offset in mV.

    The held input is taken as (1 + (g + c (vin/0.5)^2) 1e-6) vin + offset. steps
    holds two D = 0 conversions on either side of zero, each taken back to its held
    input as sampling_error does. pair holds two conversions at one D at unlike
    inputs, whose residues, less the OTA's static error, differ by twice the
    difference of their held inputs. All are (input, residue) in volts.
    """
    if len(steps) != 2 or len(pair) != 2:
        raise ParameterError(f"need two D = 0 conversions and a pair, not {len(steps)} and {len(pair)}")
    (first, _), (second, _) = steps
    if first * second >= 0 or abs(first - second) < 0.1:
        raise ParameterError(f"D = 0 conversions at {first:g} V and {second:g} V are not on either side of zero")
    (high, high_residue), (low, low_residue) = pair
    if abs(high - low) < 0.1:
        raise ParameterError(f"paired conversions at {high:g} V and {low:g} V lie too close together")
    static = (gain_db, gain_full_db, beta, offset_mv)

    # Rows of (gain error, curve, offset) against the held input less the bench input
    rows, sides = [], []
    for level, residue in steps:
        rows.append((level, level**3 / FULL_SCALE**2, 1.0))
        sides.append((residue - closed_loop(2 * level, *static)) / 2)
    rows.append((high - low, (high**3 - low**3) / FULL_SCALE**2, 0.0))
    spread = without_static_error(high_residue, *static) - without_static_error(low_residue, *static)
    sides.append(spread / 2 - (high - low))
    gain, curve, offset = np.linalg.solve(np.array(rows), np.array(sides))
    return float(gain) * 1e6, float(curve) * 1e6, float(offset) * 1e3


def reference_error(level, vref, residue, gain_db, gain_full_db, beta, offset_mv, sample_gain_ppm,
                    sample_offset_mv, sample_curve_ppm=0.0):
    """Gain error in ppm of the reference that reaches the network, from a D = +1 conversion.

    The residue, less the OTA's static error, is taken back to the DAC level that
    gives it from the held input.
    """
    held = held_input(level, sample_gain_ppm, sample_offset_mv, sample_curve_ppm)
    ideal = without_static_error(residue, gain_db, gain_full_db, beta, offset_mv)
    return ((2 * held - ideal) / vref - 1) * 1e6


def step_reading(wave):
    """Input held as p1e falls, residue AMPLIFY_WINDOW after p2 rises, and the slew rate."""
    sampled = wave.edges("p1e", "fall")
    amplify = wave.edges("p2", "rise")
    if sampled.size != 1 or amplify.size != 1:
        raise ParameterError(f"{wave.source}: {sampled.size} p1e falls and {amplify.size} p2 rises, need one each")
    read = amplify[0] + AMPLIFY_WINDOW
    if read > wave.time[-1] + 1e-12:
        raise ParameterError(f"{wave.source}: run ends before the read at {read * 1e9:.2f} ns")
    window = (wave.time >= amplify[0]) & (wave.time <= read)
    slew = slew_rate(wave.time[window], wave["vres"][window])
    return float(wave.at("vin", sampled[0])), float(wave.at("vres", min(read, wave.time[-1]))), slew


def slew_rate(time, values, window=SLEW_WINDOW):
    """Fastest output change over window between 10% and 90% of a step, in V/ns.

    The step starts from zero and ends at the last sample. A kick before the output
    leaves 10% and the settling after 90% are left out.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final = values[-1]
    if abs(final) < 1e-3:
        raise ParameterError(f"step ends at {final:.3g} V, too small to read a slew rate")
    share = values / final
    last_low = np.nonzero(share < 0.1)[0]
    if last_low.size == 0:
        raise ParameterError("step starts above 10% of its final value")
    start_index = last_low[-1]
    beyond = np.nonzero(share[start_index:] >= 0.9)[0]
    if beyond.size == 0:
        raise ParameterError("step never reaches 90% of its final value")
    start = np.interp(0.1, share[start_index:start_index + 2], time[start_index:start_index + 2])
    index = start_index + beyond[0]
    stop = np.interp(0.9, share[index - 1:index + 1], time[index - 1:index + 1])

    # Read every window that fits inside, on a 10 ps grid
    if stop - start < window:
        return 0.8 * abs(final) / (stop - start) * 1e-9
    grid = np.arange(start, stop - window + 1e-15, 10e-12)
    change = np.interp(grid + window, time, values) - np.interp(grid, time, values)
    return float(np.max(np.abs(change)) / window * 1e-9)


def threshold(low, high, range_=THRESHOLD_RANGE):
    """Middle of a bisected interval, in mV, which must lie inside the search range."""
    low, high = float(low), float(high)
    span = abs(range_[1] - range_[0])
    edges = sorted(abs(edge) for edge in range_)
    if not low < high or high - low > span / 16:
        raise ParameterError(f"bisection left {low:g} to {high:g} V")
    middle = (low + high) / 2
    if not edges[0] + (high - low) < abs(middle) < edges[1] - (high - low):
        raise ParameterError(f"threshold {middle * 1e3:.2f} mV lies at the edge of the search")
    return middle * 1e3


def measure(folder, files=None, runs=None):
    """Run the four block decks in folder and return the parameters.

    runs, when given, collects each spice_run.Run for CPU accounting.
    """
    folder = Path(folder)
    runs = [] if runs is None else runs

    # OTA static error
    run = spice_run.run("model_gain", "benches/model_gain.sp", folder / "gain", files=files)
    runs.append(run)
    gain_db, gain_full_db, offset_mv = gain_fit(gain_points(run.log))

    # Feedback factor and loop bandwidth
    run = spice_run.run(
        "model_loop", "benches/model_loop.sp", folder / "loop", ("beta", "loop_bw_mhz"), files
    )
    runs.append(run)
    beta, loop_bw_mhz = run.values["beta"], run.values["loop_bw_mhz"]
    if not 0 < beta < 1 or loop_bw_mhz <= 0:
        raise ParameterError(f"loop run gives beta {beta:g} and bandwidth {loop_bw_mhz:g} MHz")

    # Slew rate and sampling error from a D = 0 conversion each way and two at D = +1,
    # reference from the higher of those two
    run = spice_run.run("model_step", "benches/model_step.sp", folder / "step", files=files)
    runs.append(run)
    readings = {}
    for case in ("rise", "fall", "reference", "reference_low"):
        try:
            wave = read_wrdata(
                folder / "step" / f"step_{case}.txt", ("time", "vres", "vin", "vref", "p1e", "p2", "vdd")
            )
        except WaveformError as error:
            raise ParameterError(str(error)) from None
        readings[case] = step_reading(wave) + (float(wave["vref"][-1]),)
    slew = min(readings["rise"][2], readings["fall"][2])
    static = (gain_db, gain_full_db, beta, offset_mv)
    sample_gain_ppm, sample_curve_ppm, sample_offset_mv = sampling_curve(
        [readings[case][:2] for case in ("rise", "fall")],
        [readings[case][:2] for case in ("reference", "reference_low")], *static,
    )
    level, residue, _, vref = readings["reference"]
    ref_gain_ppm = reference_error(
        level, vref, residue, *static, sample_gain_ppm, sample_offset_mv, sample_curve_ppm
    )

    # Comparator thresholds
    names = ("thr_hi_low", "thr_hi_high", "thr_lo_low", "thr_lo_high")
    run = spice_run.run("model_thresholds", "benches/model_thresholds.sp", folder / "thresholds", names, files)
    runs.append(run)
    values = run.values
    thr_hi = threshold(values["thr_hi_low"], values["thr_hi_high"])
    thr_lo = -threshold(-values["thr_lo_high"], -values["thr_lo_low"])

    return Parameters(
        gain_db, gain_full_db, beta, loop_bw_mhz, slew, offset_mv, sample_gain_ppm, sample_offset_mv,
        ref_gain_ppm, thr_hi, thr_lo, sample_curve_ppm,
    )
