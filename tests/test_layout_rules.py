"""Substrate-tie distance and wide-metal spacing script"""

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "layout_rules").glob("*.txt"))


def read_case(path):
    shapes, expected, absent, status = [], {}, [], None
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "rect":
            layer, datatype = (int(part) for part in words[1].split("/"))
            shapes.append((layer, datatype, *(float(value) for value in words[2:6])))
        elif words[:2] == ["expect", "exit"]:
            status = int(words[2])
        elif words[0] == "expect":
            expected[words[1]] = float(words[2])
        elif words[0] == "absent":
            absent.append(words[1])
        else:
            raise ValueError(f"{path.name}: unknown line {line!r}")
    return shapes, expected, absent, status


def write_gds(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (-?[0-9.]+)$", result.stdout, re.MULTILINE)}
    return result, figures


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    shapes, expected, absent, status = read_case(case)
    gds = tmp_path / f"{case.stem}.gds"
    write_gds(shapes, gds)
    result, figures = run(gds)
    print(result.stdout, result.stderr)
    assert result.returncode == status
    for name, value in expected.items():
        assert name in figures, f"{name} not printed"
        assert figures[name] == pytest.approx(value, abs=0.01)
    for name in absent:
        assert name not in figures


def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no layout" in result.stderr
    assert not figures


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a layout\n" * 40)
    result, figures = run(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_truncated_file(tmp_path):
    shapes, _, _, _ = read_case(CASES[0])
    gds = tmp_path / "whole.gds"
    write_gds(shapes, gds)
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(gds.read_bytes()[:60])
    result, figures = run(cut)
    assert result.returncode == 2
    assert not figures
