"""ngspice runs of the command benches"""

import math
import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of a log that void a run
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters|transient op started",
    re.IGNORECASE,
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """A run failed or printed too little to use."""


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    values: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def corner_files():
    """Header and netlist that the sign-off hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SpiceError(f"{name} is not set to a file")
        paths.append(Path(value))
    return paths


def inline(path, root=ROOT, seen=()):
    """Deck lines with each .include of a project file replaced by its text.

    A path is taken from the project root, as the sign-off does. An include that
    names no project file is kept, for files the run folder supplies.
    """
    path = Path(path)
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = root / words[1].strip("\"'")
            if target.is_file():
                lines += inline(target, root, seen + (path,))
                continue
        if words and words[0].lower() == ".end":
            continue
        lines.append(line)
    return lines


def startup_lines():
    """Lines of the run folder's .spiceinit: one thread and the kit's compact models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compact models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return lines + [f"osdi '{model}'" for model in models]


def write_deck(template, folder, files=None, extra=()):
    """Write run.sp in folder: title, corner header and netlist, then the bench body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = files or corner_files()
    body = inline(ROOT / template)
    lines = [body[0], f".include {header}", f".include {netlist}", *extra, *body[1:], ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(startup_lines()) + "\n")
    return folder / "run.sp"


def parse_values(text):
    """Figures printed as 'name = number', the last of each name."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def check_log(text, required, source):
    """Raise on an error line, or on a required figure missing or not finite."""
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SpiceError(f"{source}: {bad[0]}")
    values = parse_values(text)
    missing = [name for name in required if name not in values]
    if missing:
        raise SpiceError(f"{source}: no figure {' '.join(missing)}")
    broken = [name for name in required if not math.isfinite(values[name])]
    if broken:
        raise SpiceError(f"{source}: figure {broken[0]} is {values[broken[0]]}")
    return values


def run(name, template, folder, required=(), files=None, extra=(), minutes=30):
    """Run one bench deck in its own folder and return its figures and CPU time."""
    folder = Path(folder)
    deck = write_deck(template, folder, files, extra)
    print(f"{name}: running {template}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        process = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=60 * minutes,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: no result within {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    (folder / "run.log").write_text(log)
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with status {process.returncode}")
    values = check_log(log, required, name)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result = Run(name, folder, log, values, cpu, time.monotonic() - start)
    print(f"{name}: done in {cpu:.1f} CPU-seconds", flush=True)
    return result
