"""Residue bench level lists against their generator"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("residue_levels", ROOT / "benches" / "residue_levels.py")
levels = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(levels)


@pytest.mark.parametrize("name", ["residue_levels.spice", "residue_mismatch_levels.spice"])
def test_committed_file_matches_generator(name):
    sequence, title = levels.outputs()[name]
    assert (ROOT / "benches" / name).read_text() == levels.deck_lines(sequence, title)


def test_every_level_converted_twice_in_a_row():
    sequence = levels.sequence()
    for level in set(sequence):
        assert any(a == b == level for a, b in zip(sequence, sequence[1:])), level


def test_full_scale_steps_both_ways():
    steps = list(zip(levels.sequence(), levels.sequence()[1:]))
    assert (0.5, -0.5) in steps
    assert (-0.5, 0.5) in steps


def test_drawn_levels_clear_the_thresholds():
    drawn = levels.drawn_levels(levels.RANDOM_COUNT, levels.SEED)
    assert len(drawn) == levels.RANDOM_COUNT
    assert all(-0.5 <= level <= 0.5 for level in drawn)
    assert all(abs(abs(level) - 0.125) >= 0.06 for level in drawn)
    assert drawn == levels.drawn_levels(levels.RANDOM_COUNT, levels.SEED)


def test_stop_time_covers_every_level():
    text = levels.deck_lines([0.5, -0.5, 0.0], "title")
    assert "{t0+2*tper+tedge} 0 {t0+3*tper} 0)" in text
    assert ".csparam tstop={t0+3*tper}" in text
