"""Model against the transistor stage at sixteen input levels"""

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

from extract import model_run, parameters, residue, spice_run
from extract.runs import EXTRACTED
from extract.wave import WaveformError, read_wrdata

# (k + 0.5)/16 - 0.5 V for k = 0 to 15, each at least 31 mV from a threshold
LEVELS = tuple((k + 0.5) / 16 - 0.5 for k in range(16))

# First level starts after ready, as in the residue bench
FIRST_LEVEL = model_run.DELAY + 6 * model_run.PERIOD

# Inputs this close to a level are taken as that level
LEVEL_TOLERANCE = 1e-3

# The model reads on a 1 ps grid
READ_TOLERANCE = 2e-12

# The model must account for all but a fifth of the stage's error against the
# ideal residue. The ratio is never taken against less than 30 uV, so a stage that
# close to the ideal leaves the model 6 uV, about what the stage residues move by
# when reltol is divided by ten.
RATIO_LIMIT = 0.2
ERROR_FLOOR = 30e-6

# Parameters and stage conversions of a model run, kept for a replay
RECORD_FILE = "record.txt"


class AgreementError(Exception):
    """The two runs cannot be compared."""


@dataclass
class Row:
    vin: float
    stage_decision: int
    model_decision: int
    stage_residue: float
    model_residue: float

    @property
    def difference(self):
        return self.model_residue - self.stage_residue


def level_source(levels, first=FIRST_LEVEL, period=model_run.PERIOD, edge=model_run.EDGE):
    """vin_src for the stage bench, one level a period from first (ns)."""
    points = ["0 0 {t0} 0"]
    for index, level in enumerate(levels):
        points.append(f"{{t0+{index}*tper+tedge}} {level:.9g} {{t0+{index + 1}*tper}} {level:.9g}")
    lines = ["vin vin_src 0 pwl(" + points[0], *("+ " + point for point in points[1:])]
    lines[-1] += ")"
    return "\n".join(lines + [f".csparam tstop={{t0+{len(levels)}*tper}}", ""])


def model_levels(levels, first=FIRST_LEVEL, period=model_run.PERIOD, edge=model_run.EDGE):
    """(time, level) of each model input change, at the middle of the bench's ramp, in s."""
    return [((first + index * period + edge / 2) * 1e-9, level) for index, level in enumerate(levels)]


def stage_conversions(conversions, levels, first=FIRST_LEVEL):
    """The conversions of the level run, one a level in order."""
    chosen = [conversion for conversion in conversions if conversion.time > first * 1e-9]
    if len(chosen) != len(levels):
        raise AgreementError(f"stage gave {len(chosen)} conversions after ready for {len(levels)} levels")
    for conversion, level in zip(chosen, levels):
        if abs(conversion.vin - level) > LEVEL_TOLERANCE:
            raise AgreementError(
                f"stage sampled {conversion.vin * 1e3:.3f} mV at {conversion.time * 1e9:.2f} ns "
                f"for the level {level * 1e3:.3f} mV"
            )
    return chosen


def agreement(conversions, readings, levels):
    """Rows of both residues at each level, and the largest difference in V."""
    if len(readings) != len(conversions) or len(conversions) != len(levels):
        raise AgreementError(
            f"{len(conversions)} stage conversions, {len(readings)} model readings, {len(levels)} levels"
        )
    rows = []
    for conversion, reading, level in zip(conversions, readings, levels):
        if abs(reading.time - conversion.time) > READ_TOLERANCE:
            raise AgreementError(
                f"model read at {reading.time * 1e9:.4f} ns, stage at {conversion.time * 1e9:.4f} ns"
            )
        if not reading.ready:
            raise AgreementError(f"model not ready at {reading.time * 1e9:.2f} ns")
        rows.append(Row(level, conversion.decision, reading.decision, conversion.residue, reading.residue))
    worst = max(abs(row.difference) for row in rows)
    return rows, worst


def stage_error(conversions):
    """Largest distance of the stage's residues from 2Vin - D*Vref, in V."""
    if not conversions:
        raise AgreementError("no stage conversions")
    errors = [abs(conversion.residue - conversion.ideal) for conversion in conversions]
    if not all(math.isfinite(error) for error in errors):
        raise AgreementError("a stage residue or its ideal is not a number")
    return max(errors)


def agreement_ratio(worst, error):
    """Largest model-stage difference over the stage's error against the ideal.

    The error is taken as ERROR_FLOOR wherever it is smaller.
    """
    for name, value in (("model-stage difference", worst), ("stage error", error)):
        if not math.isfinite(value) or value < 0:
            raise AgreementError(f"{name} of {value} V")
    return worst / max(error, ERROR_FLOOR)


def table(rows):
    lines = [f"{'vin_mv':>10} {'d_stage':>7} {'d_model':>7} {'stage_mv':>10} {'model_mv':>10} {'diff_uv':>8}"]
    for row in rows:
        lines.append(
            f"{row.vin * 1e3:10.4f} {row.stage_decision:+7d} {row.model_decision:+7d} "
            f"{row.stage_residue * 1e3:10.4f} {row.model_residue * 1e3:10.4f} {row.difference * 1e6:8.2f}"
        )
    return "\n".join(lines)


def parse_table(text):
    """Rows of a table that table() printed, found in a run log."""
    lines = text.splitlines()
    header = table([]).strip()
    starts = [index for index, line in enumerate(lines) if line.strip() == header]
    if len(starts) != 1:
        raise AgreementError(f"{len(starts)} agreement tables in the log, need exactly 1")
    rows = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if len(fields) != 6:
            break
        try:
            vin, stage_residue, model_residue, difference = (float(fields[index]) for index in (0, 3, 4, 5))
            stage_decision, model_decision = int(fields[1]), int(fields[2])
        except ValueError:
            raise AgreementError(f"unreadable table line: {line.strip()}") from None
        row = Row(vin * 1e-3, stage_decision, model_decision, stage_residue * 1e-3, model_residue * 1e-3)
        # Residues are printed to 0.1 uV, so their difference may round 0.1 uV apart
        if abs(row.difference * 1e6 - difference) > 0.11:
            raise AgreementError(f"table line does not add up: {line.strip()}")
        rows.append(row)
    if not rows:
        raise AgreementError("agreement table has no rows")
    return rows


def record(measured, conversions, note):
    """Text of the parameters and stage conversions of a run, for a later replay."""
    lines = [f"# Written by python3 -m extract.model: {note}"]
    lines += [f"{field.name} = {float(getattr(measured, field.name))!r}" for field in fields(measured)]
    lines.append("# conversion time_s vin_v vref_v decision residue_v")
    for conversion in conversions:
        lines.append(
            f"conversion {float(conversion.time)!r} {float(conversion.vin)!r} {float(conversion.vref)!r} "
            f"{conversion.decision:d} {float(conversion.residue)!r}"
        )
    return "\n".join(lines) + "\n"


def read_record(text, source=RECORD_FILE):
    """Parameters and stage conversions from a record, checked against the sixteen levels."""
    names = [field.name for field in fields(parameters.Parameters)]
    values = {}
    conversions = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "conversion" and len(words) == 6:
                time, vin, vref, residue_value = (float(words[index]) for index in (1, 2, 3, 5))
                decision = int(words[4])
                if decision not in (-1, 0, 1):
                    raise ValueError(f"decision {decision}")
                ideal = 2 * vin - decision * vref
                conversions.append(residue.Conversion(
                    time, vin, vref, decision, residue_value, ideal, residue_value - ideal,
                    residue.decision_is_legal(decision, vin, vref),
                ))
            elif len(words) == 3 and words[1] == "=" and words[0] in names and words[0] not in values:
                values[words[0]] = float(words[2])
            else:
                raise ValueError("not a parameter or a conversion")
        except ValueError as error:
            raise AgreementError(f"{source}: line {number} is garbled ({error}): {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise AgreementError(f"{source}: no {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise AgreementError(f"{source}: {bad[0]} is not a number")
    return parameters.Parameters(**values), stage_conversions(conversions, LEVELS)


def replay(path, folder):
    """Model against the recorded stage: (rows, largest difference, stage error)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AgreementError(f"{path}: cannot read ({error.strerror})") from None
    measured, conversions = read_record(text, str(path))
    readings, _ = model_run.run(
        folder, measured.overrides(), model_levels(LEVELS), [conversion.time for conversion in conversions]
    )
    rows, worst = agreement(conversions, readings, LEVELS)
    return rows, worst, stage_error(conversions)


def ratio_report(worst, error):
    return "\n".join([
        f"stage_error_mv = {error * 1e3:.4f}",
        f"agreement_mv = {worst * 1e3:.4f}",
        f"agreement_ratio = {agreement_ratio(worst, error):.4f}",
    ])


def run_stage(folder, levels, files=None):
    """Transistor stage at the levels; returns (conversions, spice_run.Run)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_levels.spice").write_text(level_source(levels))
    run = spice_run.run("model_stage", "benches/model_stage.sp", folder, files=files, minutes=40)
    try:
        wave = read_wrdata(folder / "residue.txt", residue.COLUMNS)
        conversions = residue.extract(wave).conversions
    except WaveformError as error:
        raise AgreementError(str(error)) from None
    return stage_conversions(conversions, levels), run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extract.model", description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument(
        "--replay", metavar="RECORD",
        help="run the model alone against a recorded stage run, and fail above the ratio limit",
    )
    arguments = parser.parse_args(argv)
    if arguments.replay:
        return main_replay(arguments.replay, arguments.folder)
    if not arguments.folder:
        print("model: error: no run folder; set SIGNOFF_DIR or give --folder", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)

    try:
        # Measure the parameters at this corner
        runs = []
        measured = parameters.measure(folder / "blocks", runs=runs)
        print("model: parameters measured", flush=True)

        # Run the transistor stage at the sixteen levels
        conversions, stage_run = run_stage(folder / "stage", LEVELS)

        # Run the model at the same levels and read it at the stage's instants
        readings, model_cpu = model_run.run(
            folder / "model", measured.overrides(), model_levels(LEVELS),
            [conversion.time for conversion in conversions],
        )
        rows, worst = agreement(conversions, readings, LEVELS)
        error = stage_error(conversions)
        (folder / RECORD_FILE).write_text(record(measured, conversions, record_note()))
    except (spice_run.SpiceError, parameters.ParameterError, model_run.ModelError, AgreementError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Report
    blocks_cpu = sum(run.cpu_seconds for run in runs)
    print(table(rows))
    print(measured.report())
    for run in runs:
        print(f"cpu_{run.name}_s = {run.cpu_seconds:.1f}")
    print(f"cpu_blocks_s = {blocks_cpu:.1f}")
    print(f"cpu_stage_s = {stage_run.cpu_seconds:.1f}")
    print(f"cpu_model_s = {model_cpu:.2f}")
    print(f"cpu_total_s = {blocks_cpu + stage_run.cpu_seconds + model_cpu:.1f}")
    print(f"decision_mismatches = {sum(row.stage_decision != row.model_decision for row in rows)}")
    print(ratio_report(worst, error))
    return 0


def record_note():
    """Corner and netlist of the run, for the record's first line."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError):
        return f"corner {corner}, netlist unknown"
    kind = "extracted OTA core" if EXTRACTED.search(text) else "schematic OTA core"
    return f"corner {corner}, {kind}"


def main_replay(path, folder=None):
    """Replay a record and judge the ratio; returns the exit status."""
    try:
        with tempfile.TemporaryDirectory(prefix="model_replay_") as scratch:
            rows, worst, error = replay(path, Path(folder or scratch))
            print(table(rows))
            print(ratio_report(worst, error))
            ratio = agreement_ratio(worst, error)
    except (model_run.ModelError, AgreementError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    if ratio > RATIO_LIMIT:
        print(f"model: replay fails: agreement_ratio {ratio:.4f} above {RATIO_LIMIT}")
        return 1
    print(f"model: replay passes: agreement_ratio {ratio:.4f} within {RATIO_LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
