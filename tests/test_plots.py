# Datasheet plots
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402


@pytest.mark.parametrize("mode", ["demo", "corners"])
def test_fails_without_runs(tmp_path, mode):
    assert plots.main([mode, str(tmp_path), str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists() or not os.listdir(tmp_path / "out")


def test_fails_on_unknown_mode(tmp_path):
    assert plots.main(["boundaries", str(tmp_path), str(tmp_path)]) == 2


def test_reads_model_parameters(tmp_path):
    lines = [f"localparam real {n} = {i + 1}e-3;" for i, n in enumerate(plots.model.PARAM_NAMES)]
    path = tmp_path / "p.svh"
    path.write_text("// generated\n" + "\n".join(lines) + "\n")
    got = plots.read_params(str(path))
    assert got["VDDA"] == 1e-3 and got[plots.model.PARAM_NAMES[-1]] == len(lines) * 1e-3
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(plots.vm.MeasureError):
        plots.read_params(str(path))


def test_edge_between_sweep_points():
    rows = [(1.0, 0.40, [0.50] * 4, "1111"), (1.1, 0.60, [0.50] * 4, "0000")]
    assert plots.edge(rows, 0) == pytest.approx(1.05)
    assert plots.edge(rows[:1] * 2, 0) != plots.edge(rows[:1] * 2, 0)
