"""Piecewise-linear test waveforms in wrdata format"""

import numpy as np

NS = 1e-9
EDGE = 0.1 * NS
PERIOD = 100 * NS


class Builder:
    """Signals given as (time, value) corners on a shared time grid."""

    def __init__(self, stop):
        self.stop = stop
        self.signals = {}

    def add(self, name, corners):
        times, values = zip(*sorted(corners, key=lambda corner: corner[0]))
        self.signals[name] = (np.array(times), np.array(values))

    def constant(self, name, value):
        self.add(name, [(0.0, value), (self.stop, value)])

    def pulses(self, name, high, windows):
        """Logic pulses of level high over (rise, fall) windows with 0.1 ns edges."""
        corners = [(0.0, 0.0)]
        for rise, fall in windows:
            corners += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
        corners.append((self.stop, 0.0))
        self.add(name, corners)

    def steps(self, name, changes, initial=0.0):
        """Levels switched with 0.1 ns edges at the given (time, level) changes."""
        corners = [(0.0, initial)]
        level = initial
        for time, new_level in changes:
            corners += [(time, level), (time + EDGE, new_level)]
            level = new_level
        corners.append((self.stop, level))
        self.add(name, corners)

    def columns(self, order):
        # Merge corners that differ by rounding only, which would print as one time
        grid = np.unique(np.round(np.concatenate([times for times, _ in self.signals.values()]), 15))
        grid = grid[(grid >= 0) & (grid <= self.stop)]
        data = {"time": grid}
        for name in order:
            if name != "time":
                times, values = self.signals[name]
                data[name] = np.interp(grid, times, values)
        return data

    def text(self, order):
        """The signals laid out exactly as ngspice 45 wrdata writes them."""
        data = self.columns(order)
        lines = ["".join(f" {name:<15}" for name in order)]
        for row in zip(*(data[name] for name in order)):
            lines.append("".join(f"{value: .8e} " for value in row))
        return "\n".join(lines) + "\n"


def decision(vin, vref):
    return 1 if vin > vref / 4 else (-1 if vin < -vref / 4 else 0)


def residue_bench(levels, errors, decisions=None, vref=0.5, vdd=1.2, ready_at=240 * NS, kick=0.0):
    """A residue run at 10 MS/s with known residue errors.

    Each period k samples levels[k] at p1e falling (k * 100 + 45.05 ns) and
    reads vres where p2e has fallen to 99% of vdd (k * 100 + 95.001 ns). vin
    holds other values at every other edge, and vres is zero outside p2, so a
    wrong edge reads a wrong value. From 95.002 ns vres ramps by kick, reached
    at the 50% point of p2e (95.05 ns), as a next stage's switch would push it.
    idd is 5 mA before ready and 1 mA with 3 mA during p2 after, a mean of
    1.92 mA over whole periods.
    """
    count = len(levels)
    if decisions is None:
        decisions = [decision(vin, vref) for vin in levels]
    stop = count * PERIOD
    build = Builder(stop)
    starts = [k * PERIOD for k in range(count)]

    build.pulses("p1e", vdd, [(start, start + 45 * NS) for start in starts])
    build.pulses("p2e", vdd, [(start + 49 * NS, start + 95 * NS) for start in starts])
    build.steps("ready", [(ready_at, vdd)])
    build.constant("vref", vref)
    build.constant("vdd", vdd)

    # Input slewing 1 mV/ns through its level at 45.05 ns, 37.1 mV away outside 20 to 60 ns
    corners = [(0.0, levels[0] - 0.0371)]
    for start, vin in zip(starts, levels):
        corners += [
            (start + 20 * NS, vin - 0.0371),
            (start + 20.1 * NS, vin - 24.95e-3),
            (start + 60 * NS, vin + 14.95e-3),
            (start + 60.1 * NS, vin - 0.0371),
        ]
    corners.append((stop, levels[-1] - 0.0371))
    build.add("vin", corners)

    # Residue only during p2, decisions latched from 46 ns to 100 ns
    residues = []
    vres_changes, high_changes, low_changes = [], [], []
    for start, vin, error, d in zip(starts, levels, errors, decisions):
        residue = 2 * vin - d * vref + error
        residues.append(residue)
        vres_changes += [(start + 49.1 * NS, residue), (start + 99.9 * NS, 0.0)]
        high_changes += [(start + 46 * NS, vdd if d == 1 else 0.0), (start + 99.9 * NS, 0.0)]
        low_changes += [(start + 46 * NS, vdd if d >= 0 else 0.0), (start + 99.9 * NS, 0.0)]
    if kick:
        corners = [(0.0, 0.0)]
        for start, residue in zip(starts, residues):
            corners += [
                (start + 49 * NS, 0.0),
                (start + 49.1 * NS, residue),
                (start + 95.002 * NS, residue),
                (start + 95.05 * NS, residue + kick),
                (start + 99.9 * NS, residue + kick),
                (start + 100 * NS, 0.0),
            ]
        build.add("vres", corners)
    else:
        build.steps("vres", vres_changes)
    build.steps("dhi", high_changes)
    build.steps("dlo", low_changes)

    # Supply current, higher in p2
    idd_changes = [(ready_at, 1e-3)]
    for start in starts:
        if start + 49 * NS > ready_at:
            idd_changes += [(start + 49 * NS, 3e-3), (start + 95 * NS, 1e-3)]
    build.steps("idd", idd_changes, initial=5e-3)

    judged = [k for k in range(count) if starts[k] + 95.001 * NS > ready_at + 0.05 * NS]
    expected = {
        "times": [starts[k] + 95.001 * NS for k in judged],
        "vin": [levels[k] for k in judged],
        "decisions": [decisions[k] for k in judged],
        "residues": [residues[k] for k in judged],
        "ideal": [residues[k] - errors[k] for k in judged],
        "errors": [errors[k] for k in judged],
        "power": vdd * 1.92e-3,
    }
    return build, expected


def startup_bench(residue_deviations, vocm_deviations, bias_corners, vdd=1.2,
                  enable_at=150 * NS, ready_at=900 * NS, final=0.125, vocm=0.6,
                  enable_changes=None, ready_changes=None):
    """A start-up run with the residue and vocm given at each p2e falling edge.

    The deviations (V) are listed for every period, the first being the one
    whose p2e falls at 95.05 ns. bias_corners gives ibias_probe as (time, A).
    en and ready rise once unless their (time, level) changes are given.
    """
    count = len(residue_deviations)
    stop = count * PERIOD
    build = Builder(stop)
    starts = [k * PERIOD for k in range(count)]

    build.steps("en", enable_changes or [(enable_at, vdd)])
    build.steps("ready", ready_changes or [(ready_at, vdd)])
    build.pulses("p2e", vdd, [(start + 49 * NS, start + 95 * NS) for start in starts])
    build.constant("vdd", vdd)
    build.add("ibias_probe", bias_corners)

    # Hold each sample from 50 ns to 99.9 ns of its period
    for name, base, deviations in (("vres", final, residue_deviations), ("vocm", vocm, vocm_deviations)):
        changes = []
        for start, deviation in zip(starts, deviations):
            changes += [(start + 50 * NS, base + deviation), (start + 99.9 * NS, base)]
        build.steps(name, changes, initial=base)
    return build


def wake_run(wakes, stop, nets, idd_core, ibias_probe, vdd=1.2, runts=(), gated_runts=()):
    """A start-up run with whole wakes and en pulses that never reach ready.

    clk rises at k * 100 + 10 ns and falls at k * 100 + 60 ns, and p2e falls at
    k * 100 + 105 ns, reaching 99% of vdd 1 ps later. Each wake is a dict with
    the times at which en rises and falls (fall None for the end of the run),
    ready rises (None for never) and cm_rst falls, its input vin, and its residue and vocm
    deviations (V) at every p2e falling edge after en, from 0.125 V and 0.6 V.
    clk_gated passes every clk pulse from the second clk edge after en (the first
    with caught set) until en falls. runts lists (rise, fall) pulses of en, and
    gated_runts (time, level, width) pulses of clk_gated. nets maps each bias
    net column to (time, V) corners, and idd_core and ibias_probe are (time, A)
    corners.
    """
    build = Builder(stop)
    clock_rises = np.arange(10, stop / NS, 100) * NS
    build.pulses("clk", vdd, [(rise, rise + 50 * NS) for rise in clock_rises])
    build.pulses("p2e", vdd, [(rise + 49 * NS, rise + 95 * NS) for rise in clock_rises if rise + 95 * NS < stop])
    build.constant("vdd", vdd)

    # Logic of each wake
    en_windows = list(runts)
    ready_windows, reset_changes, gated_windows = [], [], []
    vin_changes = []
    for wake in wakes:
        fall = wake["fall"] if wake["fall"] is not None else stop
        en_windows.append((wake["rise"], fall))
        if wake["ready"] is not None:
            ready_windows.append((wake["ready"], fall))
        reset_changes += [(wake["release"], 0.0), (fall, vdd)]
        later = clock_rises[clock_rises > wake["rise"]]
        first = later[0] if wake.get("caught") else later[1]
        gated_windows += [(rise, rise + 50 * NS) for rise in later if first <= rise < fall]
        vin_changes.append((wake["rise"] - 50 * NS, wake["vin"]))
    build.pulses("en", vdd, sorted(en_windows))
    build.pulses("ready", vdd, ready_windows)
    build.steps("cm_rst", sorted(reset_changes), initial=vdd)
    build.steps("vin", vin_changes[1:], initial=wakes[0]["vin"])

    # Gated clock with any runt pulses
    corners = [(0.0, 0.0)]
    pulses = [(rise, vdd, fall - rise) for rise, fall in gated_windows] + list(gated_runts)
    for rise, level, width in sorted(pulses):
        corners += [(rise, 0.0), (rise + EDGE, level), (rise + width, level), (rise + width + EDGE, 0.0)]
    corners.append((stop, 0.0))
    build.add("clk_gated", corners)

    # Residue and vocm held from 50 ns before each p2e falling edge
    for name, base, key in (("vres", 0.125, "residues"), ("vocm", 0.6, "vocm")):
        changes = []
        for wake in wakes:
            fall = wake["fall"] if wake["fall"] is not None else stop
            edges = [rise + 95 * NS for rise in clock_rises if wake["rise"] < rise + 95 * NS < fall]
            deviations = list(wake[key]) + [0.0] * (len(edges) - len(wake[key]))
            for edge, deviation in zip(edges, deviations):
                changes += [(edge - 45 * NS, base + deviation), (edge + 4.9 * NS, base)]
        build.steps(name, changes, initial=base)

    # Bias currents and nets
    build.add("idd_core", idd_core)
    build.add("ibias_probe", ibias_probe)
    for name, corners in nets.items():
        build.add(name, corners)
    return build
