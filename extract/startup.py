"""Start-up extraction"""

import sys
from dataclasses import dataclass

import numpy as np

from extract.wave import WaveformError, command_line, settled_from

COLUMNS = ("time", "en", "ready", "p2e", "vres", "ibias_probe", "vocm", "vdd")

RESIDUE_BAND = 1e-3
COMMON_MODE_BAND = 1e-3
BIAS_BAND = 0.01


@dataclass
class Result:
    enable: float
    edges: np.ndarray
    residues: np.ndarray
    common_modes: np.ndarray
    ready_high: np.ndarray
    settle: float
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


def period_average(time, values, period):
    """Trailing average over one period, at each corner and one period after it."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral_at(points):
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
        value = np.interp(points, time, values)
        return integral[index] + (points - time[index]) * (values[index] + value) / 2

    points = np.unique(np.concatenate((time, time + period)))
    points = points[(points >= time[0] + period) & (points <= time[-1])]
    return points, (integral_at(points) - integral_at(points - period)) / period


def bias_settled(wave, enable, period):
    """Last time the period-averaged bias current lies outside its band around the final value.

    The reference current carries clock feedthrough at the switching edges, so it is
    judged on its average over one clock period rather than sample by sample.
    """
    points, means = period_average(wave.time, wave["ibias_probe"], period)
    if points.size == 0 or points[-1] - period < points[0]:
        raise WaveformError(f"{wave.source}: the run is shorter than two clock periods")
    final = means[-1]
    band = BIAS_BAND * abs(final)
    if band == 0:
        raise WaveformError(f"{wave.source}: ibias_probe ends at zero")
    previous = np.interp(points[-1] - period, points, means)
    if abs(previous - final) > band:
        raise WaveformError(
            f"{wave.source}: ibias_probe still moves by more than 1% in the last clock period"
        )
    deviation = means - final
    outside = np.nonzero((np.abs(deviation) > band) & (points >= enable))[0]
    if outside.size == 0:
        return enable
    last = outside[-1]

    # Interpolate where the average enters its band
    edge = final + np.copysign(band, deviation[last])
    start, stop = means[last], means[last + 1]
    fraction = (edge - start) / (stop - start)
    return points[last] + fraction * (points[last + 1] - points[last])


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

    # Clock period from the p2e falling edges
    period = float(np.median(np.diff(edges)))

    # Judge the residues against the final one
    residues = wave.at("vres", edges)
    common_modes = wave.at("vocm", edges)
    after_ready = edges > ready_edges[0]
    ready_high = wave.high("ready", edges) & after_ready
    bad = int(np.count_nonzero(ready_high & (np.abs(residues - residues[-1]) > RESIDUE_BAND)))
    settle = first_settled_edge(edges, residues, RESIDUE_BAND, "the residue", wave.source)

    # Time the wake to the first good residue that a user of ready can take
    taken = edges[after_ready]
    if taken.size == 0:
        raise WaveformError(f"{wave.source}: no p2e falling edge after ready rises")
    wake = max(settle, taken[0])
    common_mode = first_settled_edge(edges, common_modes, COMMON_MODE_BAND, "vocm", wave.source)

    return Result(
        enable=enable,
        edges=edges,
        residues=residues,
        common_modes=common_modes,
        ready_high=ready_high,
        settle=settle - enable,
        wake=wake - enable,
        ready=ready_edges[0] - enable,
        bad_after_ready=bad,
        bias=bias_settled(wave, enable, period) - enable,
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
        f"settle_ns = {result.settle * 1e9:.3f}",
        f"wake_ns = {result.wake * 1e9:.3f}",
        f"ready_ns = {result.ready * 1e9:.3f}",
        f"bad_after_ready = {result.bad_after_ready}",
        f"bias_ns = {result.bias * 1e9:.3f}",
        f"cm_ns = {result.common_mode * 1e9:.3f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    description = "Wake-up, bias and common-mode settling times from an ngspice wrdata file"
    return command_line(argv, "startup", description, COLUMNS, extract, report)


if __name__ == "__main__":
    sys.exit(main())
