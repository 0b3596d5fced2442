"""Flow report reading tests"""

import shutil
from pathlib import Path

import pytest

from extract import flow
from extract.flow import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTED = CASES / "routed"
FIRST_ITERATION = CASES / "first_iteration"


def path_report(slacks, path_type="max"):
    """An OpenSTA report_checks report with one path for each slack, in the order given."""
    blocks = []
    for number, slack in enumerate(slacks):
        state = "VIOLATED" if slack < 0 else "MET"
        blocks.append(
            f"Startpoint: count[{number}]$_DFFE_PN0P_\n"
            "            (rising edge-triggered flip-flop clocked by clk)\n"
            "Endpoint: ready (output port clocked by clk)\n"
            "Path Group: clk\n"
            f"Path Type: {path_type}\n"
            "\n"
            "                                     0.249   data required time\n"
            "                                    -0.353   data arrival time\n"
            "---------------------------------------------------------------------------------\n"
            f"{slack:>42.3f}   slack ({state})\n"
            "\n"
        )
    return "".join(blocks)


def route_log(counts, done=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines.append(f"[INFO DRT-0195] Start {iteration}th optimization iteration.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_entries(count):
    return "".join(
        f"violation type: Metal Spacing\n\tsrcs: net_{n} net_{n + 1}\n"
        f"\tbbox = ( 10.0, {n}.0 ) - ( 10.2, {n}.2 ) on Layer Metal2\n"
        for n in range(count)
    )


def write_run(folder, setup=(1.0, 2.0), hold=(0.3, 0.4), counts=(0,), drc=0):
    """Reports for the slow and fast corners, in that order in each pair."""
    for check, pair, path_type in (("setup", setup, "max"), ("hold", hold, "min")):
        for corner, slacks in zip(("slow", "fast"), pair):
            slacks = slacks if isinstance(slacks, tuple) else (slacks,)
            (folder / f"timing_{corner}_{check}.rpt").write_text(path_report(slacks, path_type))
    (folder / "5_2_route.log").write_text(route_log(counts))
    (folder / "5_route_drc.rpt").write_text(drc_entries(drc))
    return folder


def test_routed_run():
    print("reading the reports of a routed run")
    slack, violations = flow.extract(ROUTED, ROUTED)
    assert slack["setup", "slow"] == pytest.approx(14.783, abs=1e-6)
    assert slack["setup", "fast"] == pytest.approx(15.434, abs=1e-6)
    assert slack["hold", "slow"] == pytest.approx(0.389, abs=1e-6)
    assert slack["hold", "fast"] == pytest.approx(0.104, abs=1e-6)
    assert violations == 0


def test_routed_run_command(capsys):
    print("running the reader on a routed run")
    assert flow.main([str(ROUTED), str(ROUTED)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 14.783" in lines
    assert "hold_slack_ns = 0.104" in lines
    assert "violations = 0" in lines


@pytest.mark.parametrize("setup, hold, worst_setup, worst_hold", [
    ((1.5, 3.0), (0.2, 0.45), 1.5, 0.2),
    ((3.0, 1.5), (0.45, 0.2), 1.5, 0.2),
    ((1.5, 3.0), (0.45, 0.2), 1.5, 0.2),
])
def test_worst_corner_either_order(tmp_path, capsys, setup, hold, worst_setup, worst_hold):
    print(f"setup {setup}, hold {hold}")
    write_run(tmp_path, setup=setup, hold=hold)
    assert flow.main([str(tmp_path), str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"setup_slack_ns = {worst_setup:.3f}" in lines
    assert f"hold_slack_ns = {worst_hold:.3f}" in lines


@pytest.mark.parametrize("slacks, worst", [
    ((0.8, -0.25, 0.4), -0.25),
    ((-0.25, 0.8, 0.4), -0.25),
    ((0.4, 0.8, -0.25), -0.25),
    ((0.6, 0.3), 0.3),
    ((0.3, 0.6), 0.3),
])
def test_worst_path_in_a_report(tmp_path, slacks, worst):
    print(f"paths {slacks}")
    report = tmp_path / "timing_slow_setup.rpt"
    report.write_text(path_report(slacks))
    assert flow.worst_slack(report, "max") == pytest.approx(worst, abs=1e-9)


def test_negative_slack_keeps_its_sign(tmp_path):
    print("negative hold slack at the fast corner")
    write_run(tmp_path, hold=(0.2, -0.05))
    slack, _ = flow.extract(tmp_path, tmp_path)
    assert slack["hold", "fast"] == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("counts, drc, expected", [
    ((9, 0), 0, 0),
    ((0, 9), 0, 9),
    ((9, 3), 3, 3),
    ((0,), 2, 2),
])
def test_route_violations(tmp_path, counts, drc, expected):
    print(f"router counts {counts}, {drc} entries in the DRC report")
    write_run(tmp_path, counts=counts, drc=drc)
    _, violations = flow.extract(tmp_path, tmp_path)
    assert violations == expected


def test_setup_report_of_hold_paths_fails(tmp_path):
    print("hold paths in the setup report")
    write_run(tmp_path)
    (tmp_path / "timing_fast_setup.rpt").write_text(path_report((1.0,), "min"))
    with pytest.raises(ReportError, match="path type"):
        flow.extract(tmp_path, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "no timing path"),
    ("No paths found.\n", "no timing path"),
    (path_report((1.0, 2.0)).replace("   slack (MET)", "   slack"), "slack lines"),
    (path_report((-0.5,)).replace("VIOLATED", "MET"), "marked MET"),
    (path_report((0.5,)).replace("MET", "VIOLATED"), "marked VIOLATED"),
])
def test_garbled_timing_report_fails(tmp_path, text, message):
    print(f"garbled report, expecting '{message}'")
    write_run(tmp_path)
    (tmp_path / "timing_slow_hold.rpt").write_text(text.replace("Path Type: max", "Path Type: min"))
    with pytest.raises(ReportError, match=message):
        flow.extract(tmp_path, tmp_path)


@pytest.mark.parametrize("name", [
    "timing_slow_setup.rpt", "timing_fast_hold.rpt", "5_2_route.log", "5_route_drc.rpt",
])
def test_missing_file_fails(tmp_path, capsys, name):
    print(f"{name} missing")
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        flow.extract(tmp_path, tmp_path)
    assert flow.main([str(tmp_path), str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_unfinished_routing_fails(tmp_path):
    print("routing log without its end")
    write_run(tmp_path)
    (tmp_path / "5_2_route.log").write_text(route_log((9, 4), done=False))
    with pytest.raises(ReportError, match="did not complete"):
        flow.extract(tmp_path, tmp_path)


def test_routing_log_without_count_fails(tmp_path):
    print("routing log without a violation count")
    write_run(tmp_path)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="no violation count"):
        flow.extract(tmp_path, tmp_path)


def test_routed_run_copy_with_a_corner_missing(tmp_path):
    print("routed run without its fast hold report")
    for source in ROUTED.iterdir():
        shutil.copy(source, tmp_path)
    (tmp_path / "timing_fast_hold.rpt").unlink()
    with pytest.raises(ReportError, match="timing_fast_hold.rpt"):
        flow.extract(tmp_path, tmp_path)


def test_first_iteration_run(tmp_path):
    print("reading a run stopped after the router's first iteration")
    for source in (*ROUTED.iterdir(), *FIRST_ITERATION.iterdir()):
        shutil.copy(source, tmp_path)
    _, violations = flow.extract(tmp_path, tmp_path)
    assert violations == 9
