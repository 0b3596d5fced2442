"""10-bit converter from the model stage and an ideal back end"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from extract import model, model_run, parameters, spectrum, spice_run

# Coherent record: a prime count of cycles near 1 MHz at 10 MS/s
SAMPLES = 4096
CYCLES = 409
RATE = 1e7
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)

BACK_END_BITS = 9
VREF = 0.5

# Read instant in each period, where the stage's p2e has fallen to 99% (ns)
READ_AT = 95.003


class ConverterError(Exception):
    """The converter record cannot be formed."""


def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """Input at each sampling instant, in V."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def back_end(residues, bits=BACK_END_BITS, vref=VREF):
    """Ideal back-end code of each residue over +-vref."""
    residues = np.asarray(residues, dtype=float)
    levels = 2**bits
    return np.clip(np.floor((residues + vref) / (2 * vref) * levels), 0, levels - 1).astype(int)


def correct(decisions, codes, bits=BACK_END_BITS):
    """Output code from the stage decision and the back end's code, one bit of overlap."""
    decisions = np.asarray(decisions, dtype=int)
    if np.any(np.abs(decisions) > 1):
        raise ConverterError("a decision lies outside -1, 0 and +1")
    half = 2 ** (bits - 1)
    return np.clip(np.asarray(codes, dtype=int) + half * (decisions + 1), 0, 2 ** (bits + 1) - 1)


def schedule(values, first=model.FIRST_LEVEL, period=model_run.PERIOD):
    """(time, level) changes for the model bench, and the read times, in s."""
    levels = model.model_levels([float(value) for value in values], first, period)
    reads = [(first + index * period + READ_AT) * 1e-9 for index in range(len(values))]
    return levels, reads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extract.converter", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("converter: error: no run folder; set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)

    try:
        # Measure the stage's parameters at this corner
        runs = []
        measured = parameters.measure(folder / "blocks", runs=runs)
        print("converter: parameters measured", flush=True)

        # Convert the sine with the model stage
        inputs = sine()
        levels, reads = schedule(inputs)
        readings, model_cpu = model_run.run(folder / "model", measured.overrides(), levels, reads)
        if not all(reading.ready for reading in readings):
            raise ConverterError("model not ready through the record")

        # Resolve the residues and correct
        decisions = [reading.decision for reading in readings]
        codes = correct(decisions, back_end([reading.residue for reading in readings]))
        sndr_db = spectrum.sndr(codes, CYCLES)
    except (spice_run.SpiceError, parameters.ParameterError, model_run.ModelError,
            spectrum.SpectrumError, ConverterError) as error:
        print(f"converter: error: {error}", file=sys.stderr)
        return 1

    # Report
    blocks_cpu = sum(run.cpu_seconds for run in runs)
    print("converter: SNDR of the real-number model stage with an ideal back end, a model figure")
    print(measured.report())
    print(f"fin_mhz = {CYCLES / SAMPLES * RATE / 1e6:.6f}")
    print(f"amplitude_v = {AMPLITUDE:.6f}")
    print(f"samples = {SAMPLES}")
    print(f"cycles = {CYCLES}")
    print(f"codes_min = {int(codes.min())}")
    print(f"codes_max = {int(codes.max())}")
    print(f"cpu_blocks_s = {blocks_cpu:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"enob = {spectrum.enob(sndr_db):.3f}")
    print(f"sndr_db = {sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
