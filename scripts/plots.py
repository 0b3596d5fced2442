"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from extract import residue, startup  # noqa: E402
from extract.wave import read_wrdata  # noqa: E402

RUNS = Path("build/signoff/firmdac/spec")


def plot_residue(path, out):
    wave = read_wrdata(path, residue.COLUMNS)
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
    lower.bar(edges, [conversion.error * 1e3 for conversion in result.conversions], width=30)
    lower.axhline(0.6, color="r", linewidth=0.8)
    lower.axhline(-0.6, color="r", linewidth=0.8)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time (ns)")
    figure.suptitle(f"Residue at tt, extracted OTA core: worst error {result.error * 1e3:.3f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plots: wrote {out}")


def plot_startup(path, out):
    wave = read_wrdata(path, startup.COLUMNS)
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
    figure.suptitle(f"Start-up at tt, extracted OTA core: wake {result.wake * 1e9:.0f} ns after en", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scripts.plots", description="Write the datasheet plots")
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    plot_residue(runs / "residue/tt/residue.txt", Path(arguments.out) / "residue_tt.png")
    plot_startup(runs / "startup/tt/startup.txt", Path(arguments.out) / "startup_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
