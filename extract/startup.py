"""Start-up extraction"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from extract.wave import WaveformError, average, read_wrdata, settled_from

COLUMNS = ("time", "en", "ready", "p2e", "vres", "ibias_probe", "vocm", "vdd")

RESIDUE_BAND = 1e-3
COMMON_MODE_BAND = 1e-3
BIAS_BAND = 0.01
BIAS_FINAL_WINDOW = 10e-9


@dataclass
class Result:
    enable: float
    edges: np.ndarray
    residues: np.ndarray
    common_modes: np.ndarray
    ready_high: np.ndarray
    wake: float
    ready: float
    bad_after_ready: int
    bias: float
    common_mode: float


def first_settled_edge(edges, samples, band, what, source):
    """Time of the edge from which every later sample stays within band of the last."""
    index = settled_from(samples, band)
    if index >= len(samples) - 1:
        raise WaveformError(
            f"{source}: {what} does not settle within {band * 1e3:g} mV before the last "
            "p2e falling edge; run longer"
        )
    return edges[index]


def bias_settled(wave, enable):
    """Last time the bias current lies outside its band around the final value."""
    time = wave.time
    current = wave["ibias_probe"]
    final = average(time, current, time[-1] - BIAS_FINAL_WINDOW, time[-1])
    band = BIAS_BAND * abs(final)
    if band == 0:
        raise WaveformError(f"{wave.source}: ibias_probe ends at zero")
    deviation = current - final
    outside = np.nonzero((np.abs(deviation) > band) & (time >= enable))[0]
    if outside.size == 0:
        return enable
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError(f"{wave.source}: ibias_probe is outside 1% of its final value at the end")

    # Interpolate where the current enters its band
    edge = final + np.copysign(band, deviation[last])
    start, stop = current[last], current[last + 1]
    fraction = (edge - start) / (stop - start)
    return time[last] + fraction * (time[last + 1] - time[last])


def extract(wave):
    wave.require(COLUMNS)

    # Time everything from en's last rise
    # Earlier rises are runt pulses or aborted wakes, which restart the count.
    enable_edges = wave.edges("en", "rise")
    if enable_edges.size == 0:
        raise WaveformError(f"{wave.source}: en never rises")
    enable = enable_edges[-1]
    edges = wave.edges("p2e", "fall")
    edges = edges[edges > enable]
    if edges.size < 2:
        raise WaveformError(f"{wave.source}: {edges.size} p2e falling edge(s) after en rises, need at least 2")
    ready_edges = wave.edges("ready", "rise")
    ready_edges = ready_edges[ready_edges > enable]
    if ready_edges.size == 0:
        raise WaveformError(f"{wave.source}: ready never rises after en")

    # Judge the residues against the final one
    residues = wave.at("vres", edges)
    common_modes = wave.at("vocm", edges)
    ready_high = wave.high("ready", edges) & (edges > ready_edges[0])
    bad = int(np.count_nonzero(ready_high & (np.abs(residues - residues[-1]) > RESIDUE_BAND)))
    wake = first_settled_edge(edges, residues, RESIDUE_BAND, "the residue", wave.source)
    common_mode = first_settled_edge(edges, common_modes, COMMON_MODE_BAND, "vocm", wave.source)

    return Result(
        enable=enable,
        edges=edges,
        residues=residues,
        common_modes=common_modes,
        ready_high=ready_high,
        wake=wake - enable,
        ready=ready_edges[0] - enable,
        bad_after_ready=bad,
        bias=bias_settled(wave, enable) - enable,
        common_mode=common_mode - enable,
    )


def report(result):
    lines = [f"{'time_ns':>10} {'vres_mv':>10} {'deviation_mv':>12} {'vocm_mv':>10} ready"]
    final = result.residues[-1]
    for time, residue, common_mode, ready in zip(
        result.edges, result.residues, result.common_modes, result.ready_high
    ):
        lines.append(
            f"{(time - result.enable) * 1e9:10.3f} {residue * 1e3:10.4f} "
            f"{(residue - final) * 1e3:12.4f} {common_mode * 1e3:10.4f} {int(ready):5d}"
        )
    lines += [
        f"wake_ns = {result.wake * 1e9:.3f}",
        f"ready_ns = {result.ready * 1e9:.3f}",
        f"bad_after_ready = {result.bad_after_ready}",
        f"bias_ns = {result.bias * 1e9:.3f}",
        f"cm_ns = {result.common_mode * 1e9:.3f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m extract.startup",
        description="Wake-up, bias and common-mode settling times from an ngspice wrdata file",
    )
    parser.add_argument("file", help="wrdata file with columns " + " ".join(COLUMNS))
    arguments = parser.parse_args(argv)
    try:
        result = extract(read_wrdata(arguments.file, COLUMNS))
    except WaveformError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
