# Logic bench figures
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic  # noqa: E402


def test_reads_the_one_summary_line():
    text = "FAIL t=3 ns: phases\nfailures = 12\n96470 passed, 12 failed\n"
    assert logic.one(text, "failures") == 12
    assert logic.one("unknown_outputs = 0\n325 checks\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "96482 passed, 0 failed\n",
    "failures = 0\nfailures = 3\n",
    "failures = none\n",
    "failures = -1\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.LogicError):
        logic.one(text, "failures")


def test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
