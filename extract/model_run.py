"""Real-number model runs in Icarus"""

import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from extract.spice_run import ROOT

SOURCES = ("benches/model_stage_tb.sv", "model/mdac_stage.sv", "rtl/sequencer.sv")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOP = "model_stage_tb"

# Bench timing in ns, as in benches/sources.spice
DELAY = 10.0
PERIOD = 100.0
EDGE = 0.1


class ModelError(Exception):
    """The model could not be built or run, or wrote too little."""


@dataclass
class Reading:
    time: float
    residue: float
    decision: int
    ready: bool


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"missing cell models: {' '.join(missing)}")
    return paths


def decision(high, low):
    if high and not low:
        raise ModelError("d_hi high with d_lo low")
    return 1 if high else (0 if low else -1)


def parse_readings(text, source="residues.txt"):
    """Rows of time in ns, residue, d_hi, d_lo and ready."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time_ns", "vres", "d_hi", "d_lo", "ready"]:
        raise ModelError(f"{source}: missing header")
    readings = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 5 or any(bit not in ("0", "1") for bit in fields[2:]):
            raise ModelError(f"{source}: line {number} is garbled: {line!r}")
        try:
            time, residue = float(fields[0]), float(fields[1])
        except ValueError:
            raise ModelError(f"{source}: line {number} is garbled: {line!r}") from None
        high, low, ready = (field == "1" for field in fields[2:])
        readings.append(Reading(time * 1e-9, residue, decision(high, low), ready))
    return readings


def run(folder, parameters, levels, reads, minutes=10):
    """Run the model with parameters (SystemVerilog names) and return its readings.

    levels holds (time in s, differential input in V), applied in order, and reads
    the times in s at which the residue is read. Returns (readings, CPU seconds).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "levels.txt").write_text("".join(f"{time * 1e9:.4f} {level:.9f}\n" for time, level in levels))
    (folder / "reads.txt").write_text("".join(f"{time * 1e9:.4f}\n" for time in reads))
    overrides = [f"-P{TOP}.{name}={value!r}" for name, value in parameters.items()]
    sources = [str(ROOT / source) for source in SOURCES] + [str(path) for path in cell_models()]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: compiling {' '.join(SOURCES)}", flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "model.vvp", "-s", TOP, *overrides, *sources],
        cwd=folder, capture_output=True, text=True, timeout=60 * minutes,
    )
    # The kit's cell models carry specify blocks that Icarus skips with a warning
    messages = [line for line in (build.stdout + build.stderr).splitlines() if "sorry: ifnone" not in line]
    (folder / "build.log").write_text("\n".join(messages) + "\n")
    if build.returncode != 0:
        raise ModelError("iverilog failed: " + " ".join(messages[:3]))
    print(f"model: running {len(reads)} reads", flush=True)
    simulation = subprocess.run(
        ["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True, timeout=60 * minutes
    )
    (folder / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or "FATAL" in simulation.stdout + simulation.stderr:
        raise ModelError(f"vvp failed with status {simulation.returncode}, see {folder / 'run.log'}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = folder / "residues.txt"
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    readings = parse_readings(path.read_text(), str(path))
    if len(readings) != len(reads):
        raise ModelError(f"{path}: {len(readings)} readings for {len(reads)} read times")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return readings, cpu
