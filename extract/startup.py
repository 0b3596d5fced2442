"""Start-up extraction"""

import sys
from dataclasses import dataclass

import numpy as np

from extract.wave import WaveformError, command_line, settled_from

COLUMNS = (
    "time", "en", "ready", "p2e", "vres", "vocm", "vin", "vdd", "clk", "clk_gated", "cm_rst",
    "ibias_probe", "idd_core",
)

RESIDUE_BAND = 1e-3
COMMON_MODE_BAND = 1e-3
CURRENT_BAND = 0.01
NET_BAND = 1e-3

# Residues are read where p2e has fallen to 99% of vdd, as in the residue bench
READ_FRACTION = 0.99

# A wake is named by the sign of its input, and the run needs one of each
SIGNS = ("pos", "neg")
LEAST_INPUT = 0.1

# A gated clock pulse narrower than this share of the period is a runt
LEAST_PULSE = 0.4


@dataclass
class Wake:
    sign: str
    enable: float
    edges: np.ndarray
    residues: np.ndarray
    common_modes: np.ndarray
    ready_high: np.ndarray
    lead: float
    first_count: float
    settle: float
    wake: float
    ready: float
    bad_after_ready: int
    common_mode: float
    bias_parts: dict
    bias: float
    ibias: float
    release: float
    margin: float


@dataclass
class Result:
    wakes: list
    enable: float
    wake: float
    common_mode: float
    bias: float
    ibias: float
    margin: float
    bad_after_ready: int


def first_settled_edge(edges, samples, band, what, source):
    """Time of the edge from which every later sample stays within band of the last."""
    index = settled_from(samples, band)
    if index >= len(samples) - 1:
        raise WaveformError(
            f"{source}: {what} does not settle within {band * 1e3:g} mV before the last "
            "p2e falling edge of the wake; run longer"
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


def average_settled(wave, name, start, stop, period, band=None, relative=None):
    """Time after which the period-averaged column stays within its band of the final value.

    The band is absolute, or relative to the final value. Clocked switches kick
    the bias nets and currents at every phase edge, so each is judged on its
    average over one clock period rather than sample by sample.
    """
    keep = (wave.time >= start - period) & (wave.time <= stop)
    points, means = period_average(wave.time[keep], wave[name][keep], period)
    if points.size == 0 or points[-1] - period < points[0]:
        raise WaveformError(f"{wave.source}: the wake at {start * 1e9:.3f} ns is shorter than two clock periods")
    final = means[-1]
    if relative is not None:
        band = relative * abs(final)
        if band == 0:
            raise WaveformError(f"{wave.source}: {name} ends at zero")
    previous = np.interp(points[-1] - period, points, means)
    if abs(previous - final) > band:
        raise WaveformError(
            f"{wave.source}: {name} still moves out of its band in the last clock period "
            f"of the wake at {start * 1e9:.3f} ns"
        )
    deviation = means - final
    outside = np.nonzero((np.abs(deviation) > band) & (points >= start))[0]
    if outside.size == 0:
        return start
    last = outside[-1]

    # Interpolate where the average enters its band
    edge = final + np.copysign(band, deviation[last])
    before, after = means[last], means[last + 1]
    fraction = (edge - before) / (after - before)
    return points[last] + fraction * (points[last + 1] - points[last])


def bias_nets(wave):
    """Columns beyond the fixed ones, each a bias net that the bias time waits for."""
    nets = [name for name in wave.columns if name not in COLUMNS]
    if not nets:
        raise WaveformError(f"{wave.source}: no bias net columns after the fixed ones")
    return nets


def net_label(name):
    return name.rsplit(".", 1)[-1]


def check_gated_clock(wave, start, stop, period):
    """Fail on a gated clock pulse that misses 90% of vdd or is narrower than a runt's limit."""
    low_rises = wave.edges("clk_gated", "rise", 0.1)
    low_falls = wave.edges("clk_gated", "fall", 0.1)
    high_rises = wave.edges("clk_gated", "rise", 0.9)
    rises = wave.edges("clk_gated", "rise")
    falls = wave.edges("clk_gated", "fall")
    for rise in low_rises[(low_rises >= start) & (low_rises <= stop)]:
        later = low_falls[low_falls > rise]
        end = later[0] if later.size else wave.time[-1]
        if not np.any((high_rises > rise) & (high_rises < end)):
            raise WaveformError(
                f"{wave.source}: runt pulse on clk_gated at {rise * 1e9:.3f} ns, below 90% of vdd"
            )
    for rise in rises[(rises >= start) & (rises <= stop)]:
        later = falls[falls > rise]
        if later.size and later[0] <= stop and later[0] - rise < LEAST_PULSE * period:
            raise WaveformError(
                f"{wave.source}: runt pulse on clk_gated at {rise * 1e9:.3f} ns, "
                f"{(later[0] - rise) * 1e9:.3f} ns wide"
            )


def extract_wake(wave, enable, stop, period):
    source = wave.source
    at = f"the wake at {enable * 1e9:.3f} ns"

    # Name the wake by the sign of its input
    inside = (wave.time >= enable) & (wave.time <= stop)
    level = float(np.median(wave["vin"][inside]))
    if abs(level) < LEAST_INPUT:
        raise WaveformError(f"{source}: {at} has an input of {level:.3f} V, which gives it no sign")
    sign = "pos" if level > 0 else "neg"

    # Check that en missed the clk edge next to it, and that every gated pulse is whole
    clock_rises = wave.edges("clk", "rise")
    next_clock = clock_rises[clock_rises > enable]
    gated = wave.edges("clk_gated", "rise")
    gated = gated[(gated > enable) & (gated < stop)]
    if next_clock.size == 0 or gated.size == 0:
        raise WaveformError(f"{source}: no gated clk edge after {at}")
    lead = next_clock[0] - enable
    if gated[0] < next_clock[0] + period / 2:
        raise WaveformError(
            f"{source}: {at} caught the clk edge {lead * 1e9:.3f} ns after it, "
            "so the wake is not at its worst phase"
        )
    check_gated_clock(wave, enable - period / 2, stop, period)

    # Read the residues after en
    edges = wave.edges("p2e", "fall", READ_FRACTION)
    edges = edges[(edges > enable) & (edges < stop)]
    if edges.size < 2:
        raise WaveformError(f"{source}: {edges.size} p2e falling edge(s) in {at}, need at least 2")
    ready_edges = wave.edges("ready", "rise")
    ready = ready_edges[(ready_edges > enable) & (ready_edges < stop)][0]
    residues = wave.at("vres", edges)
    common_modes = wave.at("vocm", edges)

    # Judge the residues after ready against the final one
    after_ready = edges > ready
    ready_high = wave.high("ready", edges) & after_ready
    bad = int(np.count_nonzero(ready_high & (np.abs(residues - residues[-1]) > RESIDUE_BAND)))
    settle = first_settled_edge(edges, residues, RESIDUE_BAND, f"the residue of {at}", source)
    taken = edges[after_ready]
    if taken.size == 0:
        raise WaveformError(f"{source}: no p2e falling edge after ready rises in {at}")
    wake = max(settle, taken[0])
    common_mode = first_settled_edge(edges, common_modes, COMMON_MODE_BAND, f"vocm of {at}", source)

    # Time the bias on the core's supply current and on every bias net
    parts = {"idd_core": average_settled(wave, "idd_core", enable, stop, period, relative=CURRENT_BAND)}
    for name in bias_nets(wave):
        parts[net_label(name)] = average_settled(wave, name, enable, stop, period, band=NET_BAND)
    parts = {name: time - enable for name, time in parts.items()}
    bias = max(parts.values())
    ibias = average_settled(wave, "ibias_probe", enable, stop, period, relative=CURRENT_BAND) - enable

    # Time cm_rst's release
    releases = wave.edges("cm_rst", "fall")
    releases = releases[(releases > enable) & (releases < stop)]
    if releases.size == 0:
        raise WaveformError(f"{source}: cm_rst is never released in {at}")
    release = releases[0] - enable

    return Wake(
        sign=sign,
        enable=enable,
        edges=edges,
        residues=residues,
        common_modes=common_modes,
        ready_high=ready_high,
        lead=lead,
        first_count=gated[0] - enable,
        settle=settle - enable,
        wake=wake - enable,
        ready=ready - enable,
        bad_after_ready=bad,
        common_mode=common_mode - enable,
        bias_parts=parts,
        bias=bias,
        ibias=ibias,
        release=release,
        margin=release - bias,
    )


def extract(wave):
    wave.require(COLUMNS)
    bias_nets(wave)

    # Clock period from the p2e falling edges
    all_edges = wave.edges("p2e", "fall")
    if all_edges.size < 2:
        raise WaveformError(f"{wave.source}: {all_edges.size} p2e falling edge(s), need at least 2")
    period = float(np.median(np.diff(all_edges)))

    # Find the wakes, the en rises that reach ready before en falls again
    # Runt pulses and dropped wakes never reach ready, and each restarts the count.
    rises = wave.edges("en", "rise")
    if rises.size == 0:
        raise WaveformError(f"{wave.source}: en never rises")
    falls = wave.edges("en", "fall")
    ready_rises = wave.edges("ready", "rise")
    wakes = {}
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if later.size else wave.time[-1]
        if not np.any((ready_rises > rise) & (ready_rises < stop)):
            continue
        wake = extract_wake(wave, rise, stop, period)
        if wake.sign in wakes:
            raise WaveformError(f"{wave.source}: two wakes at {wake.sign} input")
        wakes[wake.sign] = wake
    if not wakes:
        raise WaveformError(f"{wave.source}: ready never rises after en")
    missing = [sign for sign in SIGNS if sign not in wakes]
    if missing:
        raise WaveformError(f"{wave.source}: no wake at {' or '.join(missing)} input")
    wakes = [wakes[sign] for sign in SIGNS]

    # Take the worse of the two signs
    latest = max(wakes, key=lambda wake: wake.wake)
    return Result(
        wakes=wakes,
        enable=latest.enable,
        wake=latest.wake,
        common_mode=max(wake.common_mode for wake in wakes),
        bias=max(wake.bias for wake in wakes),
        ibias=max(wake.ibias for wake in wakes),
        margin=min(wake.margin for wake in wakes),
        bad_after_ready=sum(wake.bad_after_ready for wake in wakes),
    )


def report(result):
    lines = []
    figures = []
    for wake in result.wakes:
        sign = wake.sign
        lines.append(f"wake at {sign} input, en at {wake.enable * 1e9:.3f} ns")
        lines.append(f"{'time_ns':>10} {'vres_mv':>10} {'deviation_mv':>12} {'vocm_mv':>10} ready")
        final = wake.residues[-1]
        for time, residue, common_mode, ready in zip(
            wake.edges, wake.residues, wake.common_modes, wake.ready_high
        ):
            lines.append(
                f"{(time - wake.enable) * 1e9:10.3f} {residue * 1e3:10.4f} "
                f"{(residue - final) * 1e3:12.4f} {common_mode * 1e3:10.4f} {int(ready):5d}"
            )
        figures += [
            f"en_lead_{sign}_ns = {wake.lead * 1e9:.3f}",
            f"first_count_{sign}_ns = {wake.first_count * 1e9:.3f}",
            f"settle_{sign}_ns = {wake.settle * 1e9:.3f}",
            f"wake_{sign}_ns = {wake.wake * 1e9:.3f}",
            f"ready_{sign}_ns = {wake.ready * 1e9:.3f}",
            f"bad_after_ready_{sign} = {wake.bad_after_ready}",
            f"cm_{sign}_ns = {wake.common_mode * 1e9:.3f}",
        ]
        figures += [f"bias_{name}_{sign}_ns = {time * 1e9:.3f}" for name, time in wake.bias_parts.items()]
        figures += [
            f"bias_{sign}_ns = {wake.bias * 1e9:.3f}",
            f"ibias_{sign}_ns = {wake.ibias * 1e9:.3f}",
            f"cm_release_{sign}_ns = {wake.release * 1e9:.3f}",
            f"bias_margin_{sign}_ns = {wake.margin * 1e9:.3f}",
        ]
    figures += [
        f"wake_ns = {result.wake * 1e9:.3f}",
        f"bad_after_ready = {result.bad_after_ready}",
        f"bias_ns = {result.bias * 1e9:.3f}",
        f"ibias_ns = {result.ibias * 1e9:.3f}",
        f"bias_margin_ns = {result.margin * 1e9:.3f}",
        f"cm_ns = {result.common_mode * 1e9:.3f}",
    ]
    return "\n".join(lines + figures)


def main(argv=None):
    description = "Wake-up, bias and common-mode settling times of each wake from an ngspice wrdata file"
    return command_line(argv, "startup", description, COLUMNS, extract, report)


if __name__ == "__main__":
    sys.exit(main())
