#!/usr/bin/env python3
"""The logic bench: the sequencer's Icarus benches, alone and around the
real-number model in both modes, and its reset test, as signoff's command
bench.

Exits non-zero when a bench does not compile, does not run or prints no
summary.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "vt_seq.sv")
MODEL = os.path.join(ROOT, "model", "vastouch_model.sv")
BENCHES = os.path.join(ROOT, "tests", "rtl")
CASES = os.path.join(ROOT, "tests", "cases")


class LogicError(Exception):
    pass


def one(text, name):
    """The one `name = N` line of a bench's output, as an int."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of `{name} = N` in the bench's output")
    return int(found[0])


def run(top, sources, workdir):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise LogicError("iverilog or vvp is not on PATH")
    image = os.path.join(workdir, top + ".vvp")
    comp = subprocess.run([iverilog, "-g2012", "-I", CASES, "-o", image, "-s", top, *sources],
                          capture_output=True, text=True, timeout=300)
    if comp.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{comp.stdout}{comp.stderr}")
    print(f"logic: running {top}", flush=True)
    out = subprocess.run([vvp, "-n", image], capture_output=True, text=True, timeout=900)
    with open(os.path.join(workdir, top + ".log"), "w") as f:
        f.write(out.stdout + out.stderr)
    if out.returncode != 0:
        raise LogicError(f"vvp exited {out.returncode} on {top}")
    return out.stdout


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        seq = run("tb_vt_seq", [RTL, os.path.join(BENCHES, "tb_vt_seq.sv")], workdir)
        failures = one(seq, "failures")
        timed = run("tb_vt_seq_timed", [RTL, os.path.join(BENCHES, "tb_vt_seq_timed.sv")],
                    workdir)
        failures += one(timed, "failures")
        for top in ("tb_vt_seq_model", "tb_vt_seq_model_timed"):
            around = run(top, [RTL, MODEL, os.path.join(BENCHES, "tb_vt_seq_model.sv")],
                         workdir)
            failures += one(around, "failures")
        reset = run("tb_vt_seq_reset", [RTL, os.path.join(BENCHES, "tb_vt_seq_reset.sv")], workdir)
        unknown = one(reset, "unknown_outputs")
    except (LogicError, subprocess.TimeoutExpired) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
