"""Runs the sequencer's self-checking Icarus bench (tests/rtl/tb_vt_seq.sv) on
the RTL, and on the gate netlist build/vt_seq_gl.v where `make seq` has made it.

Fails on any failed check, on a missing iverilog or vvp, and on output whose
last line is not the bench's `N passed, N failed`.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "tb_vt_seq.sv"
RTL = ROOT / "rtl" / "vt_seq.sv"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)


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


def run_bench(tmp_path, sources, defines=()):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog/vvp not found on PATH"
    image = tmp_path / "tb_vt_seq.vvp"
    # the bench last: the kit's models and the netlist bring their own timescales
    comp = subprocess.run([iverilog, "-g2012", *defines, "-o", str(image), "-s", "tb_vt_seq",
                           *map(str, sources), str(BENCH)],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         timeout=600)
    print(run.stdout[-4000:])
    assert run.returncode == 0, f"vvp exited {run.returncode}:\n{run.stderr}"
    return parse(run.stdout)


def test_parse_rejects_garbage():
    for bad in ("", "hello\n", "failures = 0\n3 passed\n", "12 passed, 0 failed\n"):
        try:
            parse(bad)
        except ValueError:
            continue
        raise AssertionError(f"parsed {bad!r}")
    assert parse("x\nfailures = 2\n5 passed, 2 failed\n") == (5, 2, 2)


def test_rtl(tmp_path):
    passed, failed, failures = run_bench(tmp_path, [RTL])
    assert failed == 0 and failures == 0, f"{failed} checks failed"
    assert passed > 10000, f"only {passed} checks ran"


def test_gate_netlist(tmp_path):
    """The same bench on Yosys's gate netlist with the kit's functional models."""
    gl = ROOT / "build" / "vt_seq_gl.v"
    if not gl.is_file():
        pytest.skip("build/vt_seq_gl.v not built (make seq)")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    kit = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    stamp = tmp_path / "timescale.v"
    stamp.write_text("`timescale 1ns / 1ps\n")
    passed, failed, failures = run_bench(
        tmp_path, [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", stamp, gl],
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    assert failed == 0 and failures == 0, f"{failed} checks failed"
    assert passed > 10000, f"only {passed} checks ran"
