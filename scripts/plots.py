#!/usr/bin/env python3
"""Plots of the datasheet from the chan runs of `signoff sim ... chan`.

    plots.py demo RUNS OUT      RUNS holds typical_ct_pf_<C_t>/chan.dat; writes
                                OUT/codes_typical.png (V_int of frame 2 and the four
                                taps against C_t, with the codes) and
                                OUT/frame_typical.png (one run's frame 2 in time)
    plots.py corners RUNS OUT   RUNS holds <corner>_ct_pf_<C_t>/chan.dat of the
                                trimmed bench; writes OUT/codes_corners.png
    plots.py boundaries SVH OUT the model with the parameters in SVH swept at
                                every trim; writes OUT/boundaries_trim.png
Each plot names its run in its title; vt_gm, vt_int and vt_cmp are extracted.
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vtmeasure as vm  # noqa: E402
import model  # noqa: E402


# logic supply of each corner, for reading the code lines
VCCD = {"typical": 1.8, "slow": 1.62, "fast": 1.98}


def runs(folder, corner="typical"):
    out = {}
    for d in glob.glob(os.path.join(folder, f"{corner}_ct_pf_*")):
        m = re.search(r"ct_pf_([0-9.]+)$", d)
        f = os.path.join(d, "chan.dat")
        if m and os.path.isfile(f):
            out[float(m.group(1))] = vm.read_wrdata(f)
    if not out:
        raise vm.MeasureError(f"no chan runs under {folder}")
    return dict(sorted(out.items()))


def demo(folder, outdir, vccd=1.8):
    rr = runs(folder)
    os.makedirs(outdir, exist_ok=True)
    cts, vints, taps, codes = [], [], [], []
    for ct, w in rr.items():
        st = vm.strobes(w, vccd)
        tb = st[1] - 5e-9
        cts.append(ct)
        vints.append(vm.value_at(w, "vint", tb))
        taps.append([vm.value_at(w, f"t{j}", tb) for j in range(4)])
        codes.append(vm.code_at(w, st[1] + vm.READ_AFTER * vm.CLOCK, vccd))
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    ax.plot(cts, vints, "o-", label="V_int, frame 2")
    for j in range(4):
        ax.plot(cts, [t[j] for t in taps], "--", lw=1,
                label=f"tap {j} ({vm.BOUNDARIES_PF[j]} pF)")
    for ct, v, c in zip(cts, vints, codes):
        ax.annotate(c, (ct, v), textcoords="offset points", xytext=(4, -12), fontsize=8)
    ax.set_xlabel("C_t [pF]")
    ax.set_ylabel("V [V]")
    ax.set_title("codes at typical (chan, trim 8, vt_gm, vt_int and vt_cmp extracted)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "codes_typical.png"))
    plt.close(fig)

    ct = 2.0 if 2.0 in rr else cts[len(cts) // 2]
    w = rr[ct]
    st = vm.strobes(w, vccd)
    t0 = st[1] - 194e-6
    sel = (w["time"] >= t0) & (w["time"] <= t0 + 200e-6)
    t = (w["time"][sel] - t0) * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True,
                           gridspec_kw={"height_ratios": [2, 1]})
    ax[0].plot(t, w["vint"][sel], label="V_int")
    for j in range(4):
        ax[0].plot(t, w[f"t{j}"][sel], "--", lw=1, label=f"tap {j}")
    ax[0].set_ylabel("V [V]")
    ax[0].legend(fontsize=7, ncol=3)
    ax[0].set_title(f"frame 2 at C_t = {ct:g} pF (chan, typical, vt_gm, vt_int and vt_cmp extracted)", fontsize=9)
    for k, ph in enumerate(("az", "shr", "sin", "amp", "rep", "cmp")):
        ax[1].plot(t, w[ph][sel] / vccd * 0.8 + k, lw=1)
        ax[1].text(-8, k + 0.2, ph, fontsize=7, ha="right")
    ax[1].set_yticks([])
    ax[1].set_xlabel("clock in frame [us]")
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "frame_typical.png"))
    plt.close(fig)
    for ct, v, c in zip(cts, vints, codes):
        print(f"C_t = {ct:g} pF: code {c}, V_int = {v:.4f} V")


def corners(folder, outdir):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.4), dpi=100, sharey=True)
    for ax, corner in zip(axes, VCCD):
        rr = runs(folder, corner)
        cts, vints, taps = [], [], []
        for ct, w in rr.items():
            tb = vm.strobes(w, VCCD[corner])[1] - 5e-9
            cts.append(ct)
            vints.append(vm.value_at(w, "vint", tb))
            taps.append([vm.value_at(w, f"t{j}", tb) for j in range(4)])
        ax.plot(cts, vints, "o-", label="V_int, frame 2")
        for j in range(4):
            ax.plot(cts, [t[j] for t in taps], "--", lw=1, label=f"tap {j}")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("C_t [pF]")
        ax.grid(alpha=0.3)
        print(f"{corner}: V_int {vints[0]:.3f}..{vints[-1]:.3f} V over C_t {cts[0]:g}..{cts[-1]:g} pF")
    axes[0].set_ylabel("V [V]")
    axes[0].legend(fontsize=7)
    fig.suptitle("V_int and taps at the corners' trims (trimmed, extracted core)", fontsize=9)
    fig.tight_layout()
    os.makedirs(outdir, exist_ok=True)
    fig.savefig(os.path.join(outdir, "codes_corners.png"))
    plt.close(fig)


def read_params(path):
    """{name: value} from a parameter file that scripts/model.py wrote."""
    found = dict(re.findall(r"^localparam real (\w+) = (\S+);$", open(path).read(), re.M))
    missing = [n for n in model.PARAM_NAMES if n not in found]
    if missing:
        raise vm.MeasureError(f"{path}: no {', '.join(missing)}")
    return {n: float(found[n]) for n in model.PARAM_NAMES}


def edge(rows, j):
    """C_t where V_int first reaches tap j on the sweep, or nan past its end."""
    try:
        return model.crossing(rows, j)
    except model.ModelError:
        return float("nan")


def boundaries(svh, outdir):
    params = read_params(svh)
    os.makedirs(outdir, exist_ok=True)
    trims, found = [], []
    for trim in range(16):
        rows = model.run_model(params, trim, outdir)
        edges = [edge(rows, j) for j in range(4)]
        trims.append(trim)
        found.append(edges)
        print(f"trim {trim:2d}: boundaries " + " ".join(f"{b:.2f}" for b in edges) + " pF")
    for name in ("model_sweep.txt", "tb_model.vvp", "vastouch_params.svh"):
        os.remove(os.path.join(outdir, name))
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for j in range(4):
        ax.plot(trims, [b[j] for b in found], "o-", ms=3,
                label=f"boundary {j + 1} (placed at {vm.BOUNDARIES_PF[j]} pF)")
    ax.set_xlabel("trim")
    ax.set_ylabel("C_t at the boundary [pF]")
    ax.set_ylim(0, 6)
    ax.set_title("code boundaries against trim (model, typical parameters)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "boundaries_trim.png"))
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = {"demo": demo, "corners": corners, "boundaries": boundaries}
    if len(argv) != 3 or argv[0] not in modes:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        modes[argv[0]](argv[1], argv[2])
    except (vm.MeasureError, model.ModelError, OSError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
