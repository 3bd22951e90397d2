#!/usr/bin/env python3
"""The vastouch frame: which phases are on in each clock, and PWL sources for them.

This is the frame table of the sequencer (rtl/vt_seq.sv) written once more in
Python, for benches that drive the analog path without the logic (the ratio
bench, the trim search) and for the tests that compare the two.

    c = 0..3          dis rst pre vct rsti
    c = 4..187-T      az  rst pre vct rsti
    c = 188-T         az  vct rsti
    c = 189-T..190-T  shr az  vct rsti
    c = 191-T         shr vct rsti
    c = 192-T         shr amp rep rsti
    c = 193-T..192    shr sin amp rep
    c = 193           rep sin
    c = 194           rep sin cmp
    c = 195           rep
    c = 196..199      dis rst vct rsti
"""
import argparse
import sys

FRAME = 200
PHASES = ("dis", "rst", "pre", "vct", "az", "shr", "rsti", "amp", "rep", "sin", "cmp")


# about 48 * 1.075^n, the integers picked so that no step exceeds 8.2%
TRIM_TABLE = (48, 51, 55, 59, 63, 68, 73, 79, 85, 91, 98, 106, 114, 123, 133, 143)


def trim_table():
    """Amplification clocks for trim 0..15."""
    return list(TRIM_TABLE)


def phases_on(c, t):
    """Set of phases that are on during clock c (0..199) of a frame with T = t."""
    if not 0 <= c < FRAME:
        raise ValueError(f"clock {c} outside the frame")
    if not trim_table()[0] <= t <= trim_table()[-1]:
        raise ValueError(f"T = {t} outside the trim table")
    if c <= 3:
        return {"dis", "rst", "pre", "vct", "rsti"}
    if c <= 187 - t:
        return {"az", "rst", "pre", "vct", "rsti"}
    if c == 188 - t:
        return {"az", "vct", "rsti"}
    if c <= 190 - t:
        return {"shr", "az", "vct", "rsti"}
    if c == 191 - t:
        return {"shr", "vct", "rsti"}
    if c == 192 - t:
        return {"shr", "amp", "rep", "rsti"}
    if c <= 192:
        return {"shr", "sin", "amp", "rep"}
    if c == 193:
        return {"rep", "sin"}
    if c == 194:
        return {"rep", "sin", "cmp"}
    if c == 195:
        return {"rep"}
    return {"dis", "rst", "vct", "rsti"}


def levels(phase, t, frames):
    """0/1 level of one phase for every clock of `frames` frames."""
    if phase not in PHASES:
        raise ValueError(f"unknown phase {phase}")
    return [int(phase in phases_on(c % FRAME, t)) for c in range(FRAME * frames)]


WAKE_STATE = {"rst", "vct", "rsti"}     # phases on in power-down and the wake count


def pwl(phase, t, frames=1, t0=0.0, period=1e-6, edge=3e-9,
        invert=False, before=None, stop=None):
    """PWL points (time, level) of one phase line: edges at clock boundaries,
    each `edge` long, frame 1 starting at t0. `before` is the level held before
    t0 (default: the power-down and wake state). With `stop` = c, the last
    frame ends after its clock c and every line holds that clock's level."""
    lv = levels(phase, t, frames)
    if stop is not None:
        lv = lv[:FRAME * (frames - 1) + stop + 1]
    if before is None:
        before = int(phase in WAKE_STATE)
    if invert:
        lv = [1 - v for v in lv]
    prev = lv[0] if before is None else before
    pts = [(0.0, prev)]
    for i, v in enumerate(lv):
        if v != prev:
            ts = t0 + i * period
            pts.append((ts, prev))
            pts.append((ts + edge, v))
            prev = v
    return pts


def frame_states(t):
    """The frame's distinct sets of phases in order: [(first clock, set)]."""
    out = []
    for c in range(FRAME):
        on = phases_on(c, t)
        if not out or out[-1][1] != on:
            out.append((c, on))
    return out


# pd in every phase with the clock stopped: each window holds one state of the
# frame; the phases change while pd is high, pd falls 1 us in, the state runs
# until 3.5 us and pd rises with the phases frozen until the window ends
PD_WINDOW = 6e-6
PD_FALL = 1e-6
PD_RISE = 3.5e-6


def pd_state_sources(t, t0, edge=3e-9):
    """PWL points of every phase line and of pd for the pd-in-every-phase
    bench: window k (from t0 + k * PD_WINDOW) holds state k of the frame."""
    states = frame_states(t)
    phase_pts = {}
    for ph in PHASES:
        prev = int(ph in WAKE_STATE)
        pts = [(0.0, prev)]
        for k, (_, on) in enumerate(states):
            v = int(ph in on)
            if v != prev:
                ts = t0 + k * PD_WINDOW
                pts += [(ts, prev), (ts + edge, v)]
                prev = v
        phase_pts[ph] = pts
    pd = [(0.0, 1)]
    for k in range(len(states)):
        w0 = t0 + k * PD_WINDOW
        pd += [(w0 + PD_FALL, 1), (w0 + PD_FALL + edge, 0),
               (w0 + PD_RISE, 0), (w0 + PD_RISE + edge, 1)]
    return states, phase_pts, pd


def pwl_text(points, vhigh):
    return " ".join(f"{p[0]:.9g} {{{vhigh}*{p[1]}}}" if p[1] else f"{p[0]:.9g} 0"
                    for p in points)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--trim", type=int, required=True, help="trim code 0..15")
    ap.add_argument("--frames", type=int, default=1)
    ap.add_argument("--t0", type=float, default=2e-6, help="start of frame 1 [s]")
    ap.add_argument("--vhigh", default="vccd", help="parameter name of the high level")
    ap.add_argument("--complements", action="store_true",
                    help="also write <phase>_b sources (for VDDA-level drive)")
    ap.add_argument("--prefix", default="p_", help="node name prefix")
    ap.add_argument("--rsource", default="2k",
                    help="source impedance from each PWL to its phase line (node named as the phase)")
    ap.add_argument("--stop", type=int, default=None,
                    help="end the last frame after this clock and hold")
    ap.add_argument("--pd-states", action="store_true",
                    help="pd raised in every state of one frame with the clock stopped")
    a = ap.parse_args(argv)
    if not 0 <= a.trim <= 15:
        ap.error("trim must be 0..15")
    t = trim_table()[a.trim]
    if a.pd_states:
        states, phase_pts, pd = pd_state_sources(t, a.t0)
        args = " ".join(sys.argv[1:] if argv is None else argv)
        out = [f"* pd raised in each of the {len(states)} states of a frame, trim {a.trim} "
               f"(T = {t} clocks), windows of {PD_WINDOW * 1e6:g} us from {a.t0:g} s; "
               f"generated by scripts/frame.py ({args}), do not edit"]
        for ph in PHASES:
            name = a.prefix + ph
            out.append(f"V{name} {name}_src 0 PWL({pwl_text(phase_pts[ph], a.vhigh)})")
            out.append(f"R{name} {name}_src {ph} {a.rsource}")
        out.append(f"V{a.prefix}pd {a.prefix}pd_src 0 PWL({pwl_text(pd, a.vhigh)})")
        out.append(f"R{a.prefix}pd {a.prefix}pd_src pd {a.rsource}")
        sys.stdout.write("\n".join(out) + "\n")
        return
    out = [f"* phases of {a.frames} frame(s) from t0 = {a.t0:g} s, trim {a.trim} (T = {t} clocks)"
           + (f", held after clock {a.stop} of the last frame" if a.stop is not None else "")
           + f"; generated by scripts/frame.py ({' '.join(sys.argv[1:] if argv is None else argv)}), do not edit"]
    for ph in PHASES:
        for inv in ((False, True) if a.complements else (False,)):
            name = a.prefix + ph + ("_b" if inv else "")
            pts = pwl(ph, t, a.frames, a.t0, invert=inv, stop=a.stop)
            out.append(f"V{name} {name}_src 0 PWL({pwl_text(pts, a.vhigh)})")
            if not inv:
                out.append(f"R{name} {name}_src {ph} {a.rsource}")
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
