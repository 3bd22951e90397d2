# Tests of the demo's reading of signoff's chan line
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import demo  # noqa: E402

LINE = ("chan typical ct_pf=5.0 temp=27.0 vdd=3.3: code_f1=1111, valid_f1=0, code_f2=0, "
        "valid_f2=1, code_ok=1, frame1_quiet=1, margin_mv=102.31, vint_f2=0.98")


def test_figures_of_the_chan_line():
    f = demo.figures("row codes_typical, met\n" + LINE + "\nNot a sign-off.\n")
    assert f["code_f2"] == 0 and f["valid_f2"] == 1
    assert f["margin_mv"] == pytest.approx(102.31)


def test_codes_print_as_four_digits():
    assert demo.four(0) == "0000"
    assert demo.four(1000) == "1000"
    assert demo.four(1110.0) == "1110"
    for bad in (1112, 2, 11111, -1):
        with pytest.raises(demo.DemoError):
            demo.four(bad)


def test_the_margin_bar_is_named_below_and_not_above():
    f = demo.figures(LINE)
    assert "bar" not in demo.line(5, 3.3, 27, "typical", f, 3.9)
    f["margin_mv"] = 11.0
    assert "under the 14 mV bar" in demo.line(3, 2.7, 85, "open", f, 3.9)
    assert "code 0000 (expected 0000, right)" in demo.line(5, 3.3, 27, "typical", demo.figures(LINE), 1)


def test_missing_or_doubled_lines_fail():
    with pytest.raises(demo.DemoError):
        demo.figures("Not a sign-off.\n")
    with pytest.raises(demo.DemoError):
        demo.figures(LINE + "\n" + LINE)
    with pytest.raises(demo.DemoError):
        demo.figures(LINE.replace("margin_mv=102.31, ", ""))
