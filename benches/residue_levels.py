#!/usr/bin/env python3
"""Residue bench input levels"""

import random
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Full-scale steps both ways, then every mid-code level twice in a row
FIXED = [0.5, -0.5, -0.5, 0.5, 0.5, -0.3125, -0.3125, 0.3125, 0.3125, 0.0, 0.0]

# Short run for the mismatch samples
MISMATCH = [0.5, -0.5, 0.3125, -0.3125, 0.0]

SEED = 20251
RANDOM_COUNT = 4

# Keep drawn levels this far from either comparator threshold (V), so that exactly
# one decision is legal and a pair never straddles a threshold.
THRESHOLD = 0.125
CLEARANCE = 0.06


def drawn_levels(count, seed):
    """Fixed-seed levels across the input range, rounded to 0.1 mV, each away from the thresholds."""
    generator = random.Random(seed)
    levels = []
    while len(levels) < count:
        level = round(generator.uniform(-0.5, 0.5), 4)
        if abs(abs(level) - THRESHOLD) >= CLEARANCE:
            levels.append(level)
    return levels


def sequence():
    """Fixed levels, then each drawn level twice in a row."""
    levels = list(FIXED)
    for level in drawn_levels(RANDOM_COUNT, SEED):
        levels += [level, level]
    return levels


def deck_lines(levels, title):
    """vin_src as one level a conversion from t0, and the stop time after the last read."""
    points = ["0 0 {t0} 0"]
    for index, level in enumerate(levels):
        points.append(f"{{t0+{index}*tper+tedge}} {level:g} {{t0+{index + 1}*tper}} {level:g}")
    lines = [f"* {title}", f"* Written by benches/{Path(__file__).name}; rerun it after a change", ""]
    lines.append("vin vin_src 0 pwl(" + points[0])
    lines += ["+ " + point for point in points[1:]]
    lines[-1] += ")"
    lines += ["", f".csparam tstop={{t0+{len(levels)}*tper}}", ""]
    return "\n".join(lines)


def outputs():
    return {
        "residue_levels.spice": (sequence(), "Residue bench input levels"),
        "residue_mismatch_levels.spice": (MISMATCH, "Mismatch residue bench input levels"),
    }


def main():
    for name, (levels, title) in outputs().items():
        print(f"residue_levels: writing {name}, {len(levels)} levels")
        (HERE / name).write_text(deck_lines(levels, title))


if __name__ == "__main__":
    main()
