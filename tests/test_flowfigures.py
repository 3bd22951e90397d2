"""Flow figures"""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def edit(work, corner, old, new):
    path = work / "judge" / f"{corner}.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer():
    print("reading the stored slow and fast reports")
    result = figures.figures(CASE)
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(398.1256, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1092, abs=1e-6)
    assert result["setup_slack_slow_ns"] == pytest.approx(398.1256, abs=1e-6)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.5826, abs=1e-6)
    assert result["setup_slack_fast_ns"] == pytest.approx(399.4297, abs=1e-6)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1092, abs=1e-6)
    assert (result["cells"], result["area_um2"]) == (194, pytest.approx(2073.24))
    assert (result["synth_cells"], result["synth_area_um2"]) == \
        (161, pytest.approx(1692.8736))


def test_worst_in_either_order(work):
    print("swapping which corner holds the worst slack")
    edit(work, "slow", "setup_slack_ns 398.1256", "setup_slack_ns 401.0")
    edit(work, "slow", "hold_slack_ns 0.5826", "hold_slack_ns 0.05")
    result = figures.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(399.4297, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.05, abs=1e-6)


def test_negative_slack_and_violations(work):
    print("a hold miss at fast and markers at slow")
    edit(work, "fast", "hold_slack_ns 0.1092", "hold_slack_ns -0.2000")
    edit(work, "slow", "route_drc 0", "route_drc 3")
    edit(work, "slow", "antennas 0", "antennas 2")
    result = figures.figures(work)
    assert result["hold_slack_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert result["violations"] == 5


@pytest.mark.parametrize("damage", [
    ("fast", "missing"),
    ("slow", "hold_slack_ns 0.5826\n", ""),
    ("slow", "setup_slack_ns 398.1256", "setup_slack_ns nan"),
    ("fast", "route_drc 0", "route_drc none"),
    ("fast", "antennas 0", "antennas 0\nWarning: extraction incomplete"),
    ("fast", "corner fast", "corner slow"),
    ("fast", "cells 194", "cells 195"),
    ("slow", "", ""),
])
def test_damaged_reports_fail(work, damage):
    print(f"damaging the {damage[0]} report: {damage[1:]}")
    path = work / "judge" / f"{damage[0]}.txt"
    if damage[1] == "missing":
        path.unlink()
    elif damage[1]:
        edit(work, *damage)
    else:
        path.write_text("")
    with pytest.raises(figures.FlowReportError):
        figures.figures(work)


def test_synthesis_report_fails_when_garbled(work):
    print("removing the chip area from the synthesis report")
    path = work / "reports" / "sky130hd" / "vt_seq" / "base" / "synth_stat.txt"
    path.write_text(path.read_text().replace("Chip area", "Area"))
    with pytest.raises(figures.FlowReportError):
        figures.figures(work)
    path.unlink()
    with pytest.raises(figures.FlowReportError):
        figures.figures(work)


def test_command_exits_non_zero(work, capsys):
    print("running the bench's command on a missing report")
    (work / "judge" / "slow.txt").unlink()
    assert figures.main(["figures.py", str(work)]) == 1
    assert "violations" not in capsys.readouterr().out
