"""Tests of the trimmed bench's worst-residual clock (scripts/trimmed.py)."""
import math
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import frame    # noqa: E402
import trimmed  # noqa: E402


def test_largest_step_of_the_table():
    print("largest step of the trim table: 73 -> 79")
    assert trimmed.largest_step(frame.trim_table()) == pytest.approx(79 / 73)
    assert trimmed.half_step(frame.trim_table()) == pytest.approx(0.040284, abs=1e-6)


def test_largest_step_wherever_it_sits():
    # one step of 21% among 10% steps, first at the start, then at the end
    assert trimmed.largest_step([100, 121, 133.1, 146.41]) == pytest.approx(1.21)
    assert trimmed.largest_step([100, 110, 121, 146.41]) == pytest.approx(1.21)
    assert trimmed.half_step([100, 110, 121, 146.41]) == pytest.approx(0.1)
    assert trimmed.half_step([64, 81]) == pytest.approx(0.125)


def test_residual_clock_both_signs():
    print("clock periods at +-h for r = 1 and r = 1.016")
    table = frame.trim_table()
    h = math.sqrt(79 / 73) - 1
    tclk, pct = trimmed.residual_clock(1.0, "high", table)
    assert tclk == pytest.approx(1e-6 * (1 + h)) and pct == pytest.approx(100 * h)
    tclk, pct = trimmed.residual_clock(1.0, "low", table)
    assert tclk == pytest.approx(1e-6 / (1 + h))
    assert pct == pytest.approx(-100 * h / (1 + h))
    assert pct == pytest.approx(-3.873, abs=1e-3)

    # r > 1 at the pick: T_needed is shorter than the trim's T, and so is the clock
    t_pick = table[8]
    t_needed = t_pick / 1.016
    tclk, pct = trimmed.residual_clock(1.016, "high", table)
    assert t_pick * tclk == pytest.approx(1e-6 * t_needed * (1 + h))
    tclk, pct = trimmed.residual_clock(1.016, "low", table)
    assert t_pick * tclk == pytest.approx(1e-6 * t_needed / (1 + h))
    assert pct == pytest.approx(-3.873, abs=1e-3)


def test_residual_clock_with_a_known_step():
    tclk, pct = trimmed.residual_clock(0.8, "high", [64, 81, 90])
    assert tclk == pytest.approx(1e-6 * 1.125 / 0.8) and pct == pytest.approx(12.5)
    tclk, pct = trimmed.residual_clock(0.8, "low", [64, 81, 90])
    assert tclk == pytest.approx(1e-6 / 1.125 / 0.8)


@pytest.mark.parametrize("table", [[], [48], [48, 48, 51], [51, 48], [48, -51],
                                   [48, float("nan")], [48, "x"], None])
def test_garbled_tables_fail(table):
    with pytest.raises(trimmed.TrimError):
        trimmed.largest_step(table)


@pytest.mark.parametrize("ratio, sign", [(0, "high"), (-1.0, "low"), (float("nan"), "high"),
                                         (float("inf"), "low"), ("1.0", "high"), (None, "low"),
                                         (1.0, "up"), (1.0, ""), (1.0, None)])
def test_garbled_residual_inputs_fail(ratio, sign):
    with pytest.raises(trimmed.TrimError):
        trimmed.residual_clock(ratio, sign, frame.trim_table())


def test_residual_option():
    with pytest.raises(SystemExit):
        trimmed.main(["--residual", "middle"])


def test_chan_deck_sets_the_clock(monkeypatch):
    print("chan deck without and with a clock period")
    monkeypatch.setenv("SIGNOFF_CT_PF", "3")
    plain = trimmed.chan_deck("/h.spice", "/n.spice", 9)
    assert re.search(r"^\.param tclk=1u$", plain, re.M)
    assert re.search(r"^\.param trim=9$", plain, re.M)
    scaled = trimmed.chan_deck("/h.spice", "/n.spice", 9, 1.0402845e-6)
    assert len(re.findall(r"^\.param tclk=", scaled, re.M)) == 1
    value = re.search(r"^\.param tclk=(\S+)$", scaled, re.M).group(1)
    assert float(value) == pytest.approx(1.0402845e-6, rel=1e-9)
    assert scaled.replace(f".param tclk={value}", ".param tclk=1u") == plain


def test_least_margin_of_the_five_in_both_orders():
    print("least margin over the C_t runs, a wrong code first")
    a = {"code_ok": 1, "margin_mv": 30.0}
    b = {"code_ok": 1, "margin_mv": 12.5}
    assert trimmed.least({"1": a, "3": b}) == ("3", b)
    assert trimmed.least({"3": b, "1": a}) == ("3", b)
    wrong = {"code_ok": 0, "margin_mv": 40.0}
    assert trimmed.least({"1": a, "2": wrong, "3": b})[0] == "2"
    with pytest.raises(trimmed.TrimError):
        trimmed.least({})


def test_silicon_room_moves_towards_the_short_end():
    print("trim room with C_int's extraction excess taken out")
    low, high = trimmed.trim_room(85.0)
    low_s, high_s = trimmed.trim_room(85.0 * trimmed.SILICON_T_NEEDED)
    step = math.log(143 / 48) / 15
    assert low - low_s == pytest.approx(-math.log(1 - 0.041) / step, rel=1e-9)
    assert high_s - high == pytest.approx(low - low_s, rel=1e-9)
    assert 0.5 < low - low_s < 0.65


def test_chan_deck_has_the_lines_the_bench_rewrites(monkeypatch):
    print("chan.sp keeps the trim, mode, clock and wrdata lines that the bench sets")
    monkeypatch.setenv("SIGNOFF_CT_PF", "2")
    deck = trimmed.chan_deck("h.spice", "n.spice", 7, 1.04e-6, "3", timed=True)
    assert re.search(r"^\.param trim=7$", deck, re.M)
    assert re.search(r"^\.param mode=1$", deck, re.M)
    assert re.search(r"^\.param ct_pf=3$", deck, re.M)
    assert len(re.findall(r"^wrdata chan\.dat ", deck, re.M)) == 1


def test_timed_room_and_half_step_known_answers():
    print("timed table: r(0) = 0.7, r(15) = 1.4, so r = 1 at code 15 * 0.3 / 0.7")
    assert trimmed.timed_room(0.7, 1.4) == pytest.approx((45 / 7, 60 / 7))
    assert trimmed.timed_room(0.8, 1.55) == pytest.approx((4.0, 11.0))
    # first step (0.7 + 0.7/15) / 0.7 = 1 + 1/15
    assert trimmed.timed_half_step(0.7, 1.4) == pytest.approx(math.sqrt(1 + 1 / 15) - 1)
    for bad in ((1.4, 0.7), (0.0, 1.0), (float("nan"), 1.2), ("0.7", 1.4)):
        with pytest.raises(trimmed.TrimError):
            trimmed.timed_room(*bad)
        with pytest.raises(trimmed.TrimError):
            trimmed.timed_half_step(*bad)
