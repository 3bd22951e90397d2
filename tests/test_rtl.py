"""Runs the sequencer's self-checking Icarus benches (tests/rtl/tb_vt_seq.sv,
tests/rtl/tb_vt_seq_timed.sv) on the RTL, and on the gate netlist
build/vt_seq_gl.v where `make seq` has made it; and compares the RTL's frame,
in both modes and at every trim, with scripts/frame.py.

Fails on any failed check, on a missing iverilog or vvp, and on output whose
last line is not the bench's `N passed, N failed`.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "rtl"
RTL = ROOT / "rtl" / "vt_seq.sv"

sys.path.insert(0, str(ROOT / "scripts"))
import frame  # noqa: E402

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)

# columns of the dump bench's phase lines
DUMP_ORDER = frame.TIMED_PHASES
DUMP_FIRST, DUMP_LAST = 110, 196


def parse(out):
    """(passed, failed, failures) from the bench's output; ValueError if unparsed."""
    lines = [ln.strip() for ln in out.splitlines() if ln.strip()]
    if not lines:
        raise ValueError("no output")
    m = SUMMARY.match(lines[-1])
    f = FAILURES.findall(out)
    if not m or len(f) != 1:
        raise ValueError(f"unparsed output, last line: {lines[-1]!r}")
    return int(m.group(1)), int(m.group(2)), int(f[0])


def simulate(tmp_path, top, sources, defines=()):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog/vvp not found on PATH"
    image = tmp_path / f"{top}.vvp"
    # the bench last: the kit's models and the netlist bring their own timescales
    comp = subprocess.run([iverilog, "-g2012", *defines, "-o", str(image), "-s", top,
                           *map(str, sources), str(BENCHES / f"{top}.sv")],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=600)
    print(run.stdout[-4000:])
    assert run.returncode == 0, f"vvp exited {run.returncode}:\n{run.stderr}"
    return run.stdout


def run_bench(tmp_path, top, sources, defines=()):
    return parse(simulate(tmp_path, top, sources, defines))


def gate_sources():
    gl = ROOT / "build" / "vt_seq_gl.v"
    if not gl.is_file():
        pytest.skip("build/vt_seq_gl.v not built (make seq)")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    kit = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", gl]


def dump_mismatches(out):
    """Lines of the dump bench that disagree with scripts/frame.py. Raises
    ValueError when a line is garbled or the dump is incomplete."""
    phases, windows, bad = set(), set(), []
    for line in out.splitlines():
        w = line.split()
        if not w or w == ["done"]:
            continue
        if w[0] == "phase" and len(w) == 5 and re.fullmatch(r"[01]{12}", w[4]):
            mode, trim, c = map(int, w[1:4])
            timed = bool(mode)
            on = frame.phases_on(c, frame.slot(trim, timed), timed)
            want = "".join("1" if p in on else "0" for p in DUMP_ORDER)
            phases.add((mode, trim, c))
            if w[4] != want:
                bad.append(f"{line.strip()}: want {want}")
        elif w[0] == "window" and len(w) == 5 and w[3] in "01" and \
                re.fullmatch(r"[01]{4}", w[4]):
            trim, k = int(w[1]), int(w[2])
            ok = frame.flag_in_time(k, frame.slot(trim, True))
            windows.add((trim, k))
            if w[3] != str(int(ok)) or w[4] != ("0101" if ok else "1111"):
                bad.append(f"{line.strip()}: want valid {int(ok)}")
        else:
            raise ValueError(f"garbled dump line {line!r}")
    if len(phases) != 2 * 16 * frame.FRAME:
        raise ValueError(f"{len(phases)} phase lines, want {2 * 16 * frame.FRAME}")
    if len(windows) != 16 * (DUMP_LAST - DUMP_FIRST + 1):
        raise ValueError(f"{len(windows)} window lines")
    return bad


def test_parse_rejects_garbage():
    for bad in ("", "hello\n", "failures = 0\n3 passed\n", "12 passed, 0 failed\n"):
        try:
            parse(bad)
        except ValueError:
            continue
        raise AssertionError(f"parsed {bad!r}")
    assert parse("x\nfailures = 2\n5 passed, 2 failed\n") == (5, 2, 2)


def test_frame_timed_known_answers():
    assert frame.start_table()[0] == 87 and frame.start_table()[15] == 167
    assert frame.slot(8) == 85 and frame.slot(8, timed=True) == 129
    # S = 118: start at 75, early check in clock 75 + 47 + 2, window 123..192
    assert frame.early_clock(118) == 124
    assert frame.flag_window(118) == (123, 192)
    assert frame.early_clock(87) == 142             # 3S/5 = 52.2 rounded up
    assert frame.early_clock(90) == 141             # 3S/5 = 54 exactly
    assert not frame.flag_in_time(122, 118) and frame.flag_in_time(123, 118)
    assert frame.flag_in_time(192, 118) and not frame.flag_in_time(193, 118)
    on = frame.phases_on(190 - 118, 118, timed=True)
    assert "tmr" in on and "az" in on
    assert "tmr" not in frame.phases_on(189 - 118, 118, timed=True)
    assert "tmr" in frame.phases_on(192, 118, timed=True)
    assert "tmr" not in frame.phases_on(193, 118, timed=True)
    assert "tmr" not in frame.phases_on(190 - 85, 85)
    # the timed frame is today's with S for T
    for c in range(frame.FRAME):
        assert frame.phases_on(c, 98, timed=True) - {"tmr"} == frame.phases_on(c, 98)
    for bad in ((0, 48, True), (0, 168, True), (0, 152, False)):
        with pytest.raises(ValueError):
            frame.phases_on(*bad)
    with pytest.raises(ValueError):
        frame.early_clock(86)
    with pytest.raises(ValueError):
        frame.slot(16, timed=True)


def test_dump_reader_fails_on_bad_input():
    with pytest.raises(ValueError):
        dump_mismatches("")
    with pytest.raises(ValueError):
        dump_mismatches("phase 0 0 0 1001100100\n")
    with pytest.raises(ValueError):
        dump_mismatches("window 0 110 0 11x1\n")


def test_rtl_matches_frame_py(tmp_path):
    """Frame 2's phases at every trim in both modes, and the window's verdict
    for a flag raised in each clock 110..196, against scripts/frame.py."""
    bad = dump_mismatches(simulate(tmp_path, "tb_vt_seq_dump", [RTL]))
    assert not bad, f"{len(bad)} lines differ, first: {bad[:5]}"


def test_rtl(tmp_path):
    passed, failed, failures = run_bench(tmp_path, "tb_vt_seq", [RTL])
    assert failed == 0 and failures == 0, f"{failed} checks failed"
    assert passed > 10000, f"only {passed} checks ran"


def test_rtl_timed(tmp_path):
    passed, failed, failures = run_bench(tmp_path, "tb_vt_seq_timed", [RTL])
    assert failed == 0 and failures == 0, f"{failed} checks failed"
    assert passed > 10000, f"only {passed} checks ran"


@pytest.mark.parametrize("top", ["tb_vt_seq", "tb_vt_seq_timed"])
def test_gate_netlist(tmp_path, top):
    """The same benches on Yosys's gate netlist with the kit's functional models."""
    sources = gate_sources()
    stamp = tmp_path / "timescale.v"
    stamp.write_text("`timescale 1ns / 1ps\n")
    passed, failed, failures = run_bench(
        tmp_path, top, sources[:2] + [stamp] + sources[2:],
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    assert failed == 0 and failures == 0, f"{failed} checks failed"
    assert passed > 10000, f"only {passed} checks ran"
