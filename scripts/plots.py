"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

# Run from anywhere, as python3 scripts/plots.py or python3 -m scripts.plots
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from extract import model, residue, settling, startup  # noqa: E402
from extract.loop import crossover  # noqa: E402
from extract.runs import netlist_kind, run_folder, sample_figures  # noqa: E402
from extract.wave import WaveformError, read_wrdata  # noqa: E402

RUNS = ["build/signoff/firmdac/spec"]

# The specification's residue limit, drawn on the error plots
RESIDUE_LIMIT = 0.6e-3


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {out}")


def plot_residue(run, corner, out):
    wave = read_wrdata(run / "residue.txt", residue.COLUMNS)
    result = residue.extract(wave)
    start = result.conversions[0].time - 150e-9
    inside = wave.time >= start
    time_ns = wave.time[inside] * 1e9

    # Draw the output and its error at each p2e edge
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time_ns, wave["vres"][inside] * 1e3, linewidth=0.8, label="residue")
    upper.plot(time_ns, wave["vin"][inside] * 1e3, linewidth=0.8, label="input")
    edges = [conversion.time * 1e9 for conversion in result.conversions]
    upper.plot(edges, [conversion.residue * 1e3 for conversion in result.conversions], "k.", label="taken at p2e")
    upper.set_ylabel("differential (mV)")
    upper.legend(loc="lower right", fontsize=7)
    lower.bar(edges, [(conversion.error - result.offset) * 1e3 for conversion in result.conversions], width=30)
    lower.axhline(RESIDUE_LIMIT * 1e3, color="r", linewidth=0.8)
    lower.axhline(-RESIDUE_LIMIT * 1e3, color="r", linewidth=0.8)
    lower.set_ylabel("error less offset (mV)")
    lower.set_xlabel("time (ns)")
    figure.suptitle(
        f"Residue, residue bench at {corner}, {netlist_kind(run)}: worst error {result.error * 1e3:.3f} mV",
        fontsize=10,
    )
    save(figure, out)


def plot_settling(run, corner, out):
    wave = read_wrdata(run / "residue.txt", settling.COLUMNS)
    result = residue.extract(wave)
    index = settling.largest_step(wave, result.conversions)
    conversion = result.conversions[index]
    window = settling.amplify_phase(wave, conversion, result.offset, RESIDUE_LIMIT)
    time_ns = window.time * 1e9

    # Draw the residue and its error from p2's rise to the read
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time_ns, window.residue * 1e3, linewidth=0.8, label="residue")
    upper.axhline((conversion.ideal + result.offset) * 1e3, color="k", linewidth=0.8, linestyle=":",
                  label="2Vin - D*Vref + offset")
    upper.set_ylabel("differential (mV)")
    upper.legend(loc="lower right", fontsize=7)
    lower.semilogy(time_ns, np.maximum(np.abs(window.error), 1e-9) * 1e3, linewidth=0.8)
    lower.axhline(RESIDUE_LIMIT * 1e3, color="r", linewidth=0.8)
    lower.axvline(window.settle * 1e9, color="k", linewidth=0.8, linestyle=":")
    lower.set_ylim(1e-3, 1e3)
    lower.set_ylabel("|error| (mV)")
    lower.set_xlabel("time from p2 rising (ns)")
    figure.suptitle(
        f"Amplify phase, residue bench at {corner}, {netlist_kind(run)}\n"
        f"Vin {conversion.vin * 1e3:.1f} mV, within {RESIDUE_LIMIT * 1e3:g} mV "
        f"{window.settle * 1e9:.1f} ns after p2 rises",
        fontsize=9,
    )
    save(figure, out)


def plot_loop_pair(path, columns, labels, title, out):
    """Gain and phase of two loops from one wrdata file of an AC run."""
    wave = read_wrdata(path, ("frequency",) + sum(columns, ()), scale="frequency")
    frequency = wave.scale
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    margins = []
    for (gain, phase), label in zip(columns, labels):
        unity, margin = crossover(frequency, wave[gain], wave[phase])
        margins.append(margin)
        upper.semilogx(frequency, wave[gain], linewidth=0.8, label=f"{label}, {unity / 1e6:.1f} MHz")
        lower.semilogx(frequency, wave[phase], linewidth=0.8, label=f"{label}, {margin:.1f} deg margin")
        lower.plot(unity, margin - 180, "k.")
    upper.axhline(0, color="k", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(loc="lower left", fontsize=7)
    lower.axhline(-180, color="r", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.legend(loc="lower left", fontsize=7)
    figure.suptitle(title, fontsize=10)
    save(figure, out)
    return margins


def plot_loop(run, corner, out):
    plot_loop_pair(
        run / "loop.txt",
        [("dm_db", "dm_ph"), ("cm_db", "cm_ph")],
        ["differential", "common mode"],
        f"Amplify-phase loop gain, loop bench at {corner}, {netlist_kind(run)}",
        out,
    )


def plot_replica(run, corner, out):
    plot_loop_pair(
        run / "replica.txt",
        [("amplify_db", "amplify_ph"), ("sampling_db", "sampling_ph")],
        ["amplify phase", "sampling phase"],
        f"vbcm replica loop gain, replica bench at {corner}, {netlist_kind(run)}",
        out,
    )


def plot_startup(run, corner, out):
    wave = read_wrdata(run / "startup.txt", startup.COLUMNS)
    result = startup.extract(wave)
    time_ns = wave.time * 1e9

    # Draw the wake-up, en pulses included
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time_ns, wave["en"], linewidth=0.8, label="en")
    upper.plot(time_ns, wave["ready"], linewidth=0.8, label="ready")
    upper.plot(time_ns, wave["ibias_probe"] / 20e-6, linewidth=0.8, label="ibias / 20 uA")
    upper.set_ylabel("V, or ratio")
    upper.legend(loc="upper left", fontsize=7)
    lower.plot(time_ns, wave["vres"], linewidth=0.8, label="residue (V)")
    lower.plot(time_ns, wave["vocm"], linewidth=0.8, label="output common mode (V)")
    lower.axvline((result.enable + result.wake) * 1e9, color="k", linewidth=0.8, linestyle=":")
    lower.set_ylim(-0.2, 1.2)
    lower.set_xlabel("time (ns)")
    lower.legend(loc="upper left", fontsize=7)
    figure.suptitle(
        f"Start-up, startup bench at {corner}, {netlist_kind(run)}: wake {result.wake * 1e9:.0f} ns after en",
        fontsize=10,
    )
    save(figure, out)


def plot_transfer(run, corner, out):
    log = run / "command.log"
    try:
        rows = model.parse_table(log.read_text())
    except OSError as error:
        raise WaveformError(f"{log}: cannot read ({error.strerror})") from None
    except model.AgreementError as error:
        raise WaveformError(f"{log}: {error}") from None
    vin = np.array([row.vin for row in rows]) * 1e3
    worst = max(abs(row.difference) for row in rows)

    # Draw both residues against the input, and their difference
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ideal = np.linspace(-500, 500, 401)
    decision = np.where(ideal > 125, 1, np.where(ideal < -125, -1, 0))
    upper.plot(ideal, 2 * ideal - decision * 500, color="0.7", linewidth=0.8, label="2Vin - D*Vref")
    upper.plot(vin, [row.stage_residue * 1e3 for row in rows], "o", markersize=4, label="transistors")
    upper.plot(vin, [row.model_residue * 1e3 for row in rows], "k+", label="model")
    upper.set_ylabel("residue (mV)")
    upper.legend(loc="upper left", fontsize=7)
    lower.bar(vin, [row.difference * 1e6 for row in rows], width=25)
    lower.set_ylabel("model - transistors (uV)")
    lower.set_xlabel("input (mV)")
    figure.suptitle(
        f"Residue against input, model bench at {corner}, {netlist_kind(run)}\n"
        f"largest difference {worst * 1e3:.4f} mV",
        fontsize=9,
    )
    save(figure, out)


def plot_offset(runs, corner, out):
    offsets = np.array(sample_figures(runs, "offset", corner, "offset_mv"))
    kind = netlist_kind(run_folder(runs, "offset", f"{corner}_sample_1"))
    sigma = float(np.std(offsets, ddof=1))

    # Draw the samples with the normal curve of their mean and sigma
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.hist(offsets, bins=np.arange(-4.0, 4.25, 0.5), edgecolor="k", linewidth=0.5)
    span = np.linspace(-4, 4, 200)
    density = np.exp(-0.5 * ((span - offsets.mean()) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    axes.plot(span, density * offsets.size * 0.5, "k", linewidth=0.8)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    figure.suptitle(
        f"OTA input offset, offset bench at {corner}, {kind}: "
        f"sigma {sigma:.2f} mV over {offsets.size} samples",
        fontsize=10,
    )
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py", description="Write the datasheet plots")
    parser.add_argument("--runs", nargs="+", default=RUNS,
                        help="spec folders of sign-off runs, searched for each bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs = [Path(folder) for folder in arguments.runs]
    corner = arguments.corner
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw every plot, and fail on the first one that cannot be drawn
    plots = [
        ("residue", plot_residue, "residue"),
        ("residue", plot_settling, "settling"),
        ("loop", plot_loop, "loop"),
        ("replica", plot_replica, "replica"),
        ("startup", plot_startup, "startup"),
        ("model", plot_transfer, "transfer"),
    ]
    try:
        for bench, plot, name in plots:
            plot(run_folder(runs, bench, corner), corner, out / f"{name}_{corner}.png")
        plot_offset(runs, corner, out / f"offset_{corner}.png")
    except WaveformError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
