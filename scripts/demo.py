#!/usr/bin/env python3
"""The channel at typical: codes for C_t = 0..5 pF, and the open margin case."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import vtmeasure  # noqa: E402

# (C_t in pF, VDDA, temperature, what the case is)
CASES = [(0, 3.3, 27, "typical"), (1, 3.3, 27, "typical"), (2, 3.3, 27, "typical"),
         (3, 3.3, 27, "typical"), (5, 3.3, 27, "typical"),
         (3, 2.7, 85, "the open margin item: tt, 2.7 V, 85 C, where the least margin sits")]
BAR_MV = 14.0       # six sigma of the comparator's offset


class DemoError(Exception):
    pass


def figures(text):
    """The figures of signoff's one `chan ...: a=1, b=2` line."""
    lines = [ln for ln in text.splitlines() if re.match(r"chan \S+ .*: \w+=", ln)]
    if len(lines) != 1:
        raise DemoError(f"{len(lines)} result lines of the chan bench in signoff's output")
    out = {}
    for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0].split(":", 1)[1]):
        out[k] = float(v)
    for need in ("code_f2", "valid_f2", "code_ok", "margin_mv"):
        if need not in out:
            raise DemoError(f"figure {need} missing from the chan line")
    return out


def four(code):
    """A code printed by the bench as a decimal number of four bits, as 4 digits."""
    c = int(round(code))
    if not 0 <= c <= 1111 or set(str(c)) - {"0", "1"}:
        raise DemoError(f"{code!r} is not a 4-bit code")
    return f"{c:04d}"


def line(ct, vdd, temp, what, f, minutes):
    want = vtmeasure.expected_code(ct)
    ok = "right" if f["code_ok"] == 1 else "WRONG"
    bar = "" if f["margin_mv"] >= BAR_MV else f" (under the {BAR_MV:g} mV bar)"
    return (f"C_t = {ct} pF, {vdd} V, {temp} C: code {four(f['code_f2'])} "
            f"(expected {want}, {ok}), valid {int(f['valid_f2'])}, least margin "
            f"{f['margin_mv']:.1f} mV{bar}; {minutes:.1f} min; {what}")


def run_case(ct, vdd, temp, outdir, signoff):
    name = f"ct{ct}_vdd{vdd}_temp{temp}"
    out = os.path.join(outdir, name)
    cmd = [signoff, "sim", "signoff/vastouch.toml", "chan", "--corner", "typical",
           "--at", f"ct_pf={ct}", "--at", f"vdd={vdd}", "--at", f"temp={temp}",
           "--out", out]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(outdir, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise DemoError(f"signoff sim failed for {name} (see {name}.log)")
    return figures(r.stdout), (time.time() - t0) / 60, out


def link_for_plots(out, ct, plots_in):
    """The typical runs' waves where scripts/plots.py demo looks for them."""
    found = [os.path.join(dp, "chan.dat") for dp, _, fs in os.walk(out) if "chan.dat" in fs]
    if len(found) != 1:
        raise DemoError(f"{len(found)} chan.dat files under {out}")
    d = os.path.join(plots_in, f"typical_ct_pf_{ct}")
    os.makedirs(d, exist_ok=True)
    dst = os.path.join(d, "chan.dat")
    if os.path.lexists(dst):
        os.remove(dst)
    os.symlink(os.path.abspath(found[0]), dst)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "demo"))
    ap.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1))
    ap.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    ap.add_argument("--log", help="also write the report to this file")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    log = open(a.log, "w") if a.log else None

    def say(text):
        print(text, flush=True)
        if log:
            log.write(text + "\n")
            log.flush()

    plots_in = os.path.join(a.out, "runs")
    start = time.time()
    say(f"demo: {len(CASES)} whole-channel runs (signoff sim chan, typical process, "
          f"trim 8), {a.jobs} at a time; each takes about 3 minutes on one core")
    failed = 0
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        jobs = {pool.submit(run_case, ct, vdd, temp, a.out, a.signoff): (ct, vdd, temp, what)
                for ct, vdd, temp, what in CASES}
        for job in as_completed(jobs):
            ct, vdd, temp, what = jobs[job]
            try:
                f, minutes, out = job.result()
                say(line(ct, vdd, temp, what, f, minutes))
                if (vdd, temp) == (3.3, 27):
                    link_for_plots(out, ct, plots_in)
                failed += f["code_ok"] != 1
            except (DemoError, subprocess.TimeoutExpired) as e:
                say(f"C_t = {ct} pF, {vdd} V, {temp} C: failed: {e}")
                failed += 1
    say(f"demo: {len(CASES) - failed} of {len(CASES)} codes right; "
          f"{(time.time() - start) / 60:.1f} minutes in all. These are signoff sim runs "
          f"(vt_gm, vt_int, vt_cmp extracted), not a sign-off.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
