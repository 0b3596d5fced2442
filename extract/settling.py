"""Amplify-phase settling"""

from dataclasses import dataclass

import numpy as np

from extract import residue
from extract.wave import WaveformError

COLUMNS = residue.COLUMNS + ("p2",)


@dataclass
class Settling:
    start: float
    time: np.ndarray
    residue: np.ndarray
    error: np.ndarray
    settle: float


def amplify_start(wave, read_time):
    """Last rising edge of p2 before a read instant."""
    rises = wave.edges("p2", "rise")
    before = rises[rises < read_time]
    if before.size == 0:
        raise WaveformError(f"{wave.source}: p2 does not rise before the read at {read_time * 1e9:.3f} ns")
    return float(before[-1])


def settle_time(time, error, band):
    """Time from which |error| stays within band up to the last sample.

    The entry into the band is interpolated between the last sample outside it and
    the next one.
    """
    magnitude = np.abs(np.asarray(error, dtype=float))
    outside = np.nonzero(magnitude > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == magnitude.size - 1:
        raise WaveformError(f"the error ends {magnitude[-1] * 1e3:.4g} mV away, outside {band * 1e3:g} mV")
    fraction = (magnitude[last] - band) / (magnitude[last] - magnitude[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def amplify_phase(wave, conversion, offset, band):
    """Residue and its error from p2's rise to the read instant of one conversion.

    The error is taken against 2Vin - D*Vref plus the common offset, as the residue
    row judges it, and the settle time counts from p2's rise.
    """
    wave.require(COLUMNS)
    start = amplify_start(wave, conversion.time)

    # Sample the window, both ends included
    inside = (wave.time > start) & (wave.time < conversion.time)
    time = np.concatenate(([start], wave.time[inside], [conversion.time]))
    values = wave.at("vres", time)
    error = values - conversion.ideal - offset
    elapsed = time - start
    return Settling(start, elapsed, values, error, settle_time(elapsed, error, band))


def largest_step(wave, conversions):
    """Index of the conversion whose output moves furthest from p2's rise to its read."""
    if not conversions:
        raise WaveformError(f"{wave.source}: no conversions")
    steps = [
        abs(conversion.residue - float(wave.at("vres", amplify_start(wave, conversion.time))))
        for conversion in conversions
    ]
    return int(np.argmax(steps))
