"""Loop-gain crossover"""

import numpy as np

from extract.wave import WaveformError


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first fall through 0 dB.

    Both are interpolated on a log frequency axis, and the margin is 180 degrees
    plus the loop phase there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if not frequency.size == gain_db.size == phase_deg.size:
        raise WaveformError("frequency, gain and phase differ in length")
    if gain_db.size < 2:
        raise WaveformError("fewer than two frequencies")
    if gain_db[0] <= 0:
        raise WaveformError(f"the loop gain starts at {gain_db[0]:.3g} dB, not above 0 dB")

    # Find the first fall through 0 dB
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise WaveformError(f"the loop gain stays above 0 dB up to {frequency[-1]:.4g} Hz")
    index = falls[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    logs = np.log10(frequency[index:index + 2])
    unity = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return float(unity), float(180 + phase)
