"""Sign-off run folders"""

import re
from pathlib import Path

from extract.wave import WaveformError

EXTRACTED = re.compile(r"^\*\s*ota_core, extracted\b", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_folder(spec_folders, bench, corner):
    """The one folder among spec folders that holds the run of a bench at a corner."""
    found = [Path(folder) / bench / corner for folder in spec_folders if (Path(folder) / bench / corner).is_dir()]
    if not found:
        searched = ", ".join(str(folder) for folder in spec_folders)
        raise WaveformError(f"no run of {bench} at {corner} in {searched}")
    if len(found) > 1:
        raise WaveformError(f"runs of {bench} at {corner} in more than one folder: {found[0]}, {found[1]}")
    return found[0]


def netlist_kind(run):
    """'extracted OTA core' or 'schematic', from the cells that a run simulated."""
    path = Path(run) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if ".subckt ota_core" not in text.lower():
        raise WaveformError(f"{path}: holds no ota_core")
    return "extracted OTA core" if EXTRACTED.search(text) else "schematic"


def printed_figure(log, name):
    """The one value printed as 'name = number' in a run log."""
    path = Path(log)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not lines:
        raise WaveformError(f"{path}: prints no {name}")
    if len(lines) > 1:
        raise WaveformError(f"{path}: prints {name} {len(lines)} times")
    if not re.fullmatch(NUMBER, lines[0]):
        raise WaveformError(f"{path}: {name} = '{lines[0]}' is not a number")
    return float(lines[0])


def sample_figures(spec_folders, bench, corner, name):
    """A figure of every mismatch sample of a bench at a corner, in sample order.

    Sign-off runs sample N in BENCH/CORNER_sample_N, numbered from 1.
    """
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for folder in spec_folders:
        bench_folder = Path(folder) / bench
        if not bench_folder.is_dir():
            continue
        for run in bench_folder.iterdir():
            match = pattern.fullmatch(run.name)
            if match and run.is_dir():
                number = int(match.group(1))
                if number in found:
                    raise WaveformError(f"sample {number} of {bench} at {corner} appears twice")
                found[number] = run
    if not found:
        raise WaveformError(f"no mismatch samples of {bench} at {corner}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise WaveformError(f"samples {', '.join(map(str, missing))} of {bench} at {corner} are missing")
    return [printed_figure(found[number] / "run.log", name) for number in sorted(found)]
