#!/usr/bin/env python3
"""Code boundaries of the model under comparator offset draws, at one set of
block-run parameters: one sweep of C_t, then each draw's boundaries from its
four offsets.
"""
import argparse
import os
import random
import statistics
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import model  # noqa: E402
import plots  # noqa: E402


def draw_boundaries(rows, sigma_v, draws, seed):
    """Boundaries (pF) of each draw, four comparators with independent offsets."""
    rng = random.Random(seed)
    out = []
    for _ in range(draws):
        out.append(model.boundaries(rows, [rng.gauss(0.0, sigma_v) for _ in range(4)]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("params", help="parameter file written by scripts/model.py")
    ap.add_argument("--trim", type=int, default=8)
    ap.add_argument("--sigma-mv", type=float, default=2.05)
    ap.add_argument("--draws", type=int, default=300)
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args(argv)
    try:
        params = plots.read_params(args.params)
        with tempfile.TemporaryDirectory() as work:
            rows = model.run_model(params, args.trim, work)
        found = draw_boundaries(rows, args.sigma_mv * 1e-3, args.draws, args.seed)
    except (model.ModelError, plots.vm.MeasureError, OSError) as e:
        print(f"model_draws: {e}", file=sys.stderr)
        return 1
    print(f"# {args.draws} draws, offset sigma {args.sigma_mv} mV, trim {args.trim}, seed {args.seed}")
    for j in range(4):
        values = [b[j] for b in found]
        print(f"boundary{j + 1}_pf mean {statistics.mean(values):.3f} sigma {statistics.stdev(values):.4f} "
              f"min {min(values):.3f} max {max(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
