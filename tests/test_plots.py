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
