"""SNDR of a coherent sine record"""

import math

import numpy as np


class SpectrumError(Exception):
    """A record that cannot give an SNDR."""


def sndr(samples, cycles):
    """SNDR in dB of a record holding exactly cycles periods of a sine.

    The record must be coherent, cycles and its length sharing no factor, so the
    sine falls in one bin with no window. DC is left out; every other bin but the
    sine's counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16:
        raise SpectrumError(f"record of {count} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a sample that is not a number")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles do not fit a record of {count} samples")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {count} samples")

    # Fold the spectrum to one side; the Nyquist bin of an even record has no twin
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[int(cycles)]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError("no signal in the sine's bin")
    if rest <= 0:
        raise SpectrumError("record holds no noise or distortion to measure against")
    return 10 * math.log10(signal / rest)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02
