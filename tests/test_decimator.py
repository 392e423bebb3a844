import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decimator  # noqa: E402

NAMES = ("codes", "failures")


def test_reads_counts_among_other_lines():
    text = "cycle 127: code 5, expected 6\ncodes = 600\nfailures = 1\n$finish called at 37504395531 (1ps)\n"
    assert decimator.parse_counts(text, NAMES) == {"codes": 600, "failures": 1}


@pytest.mark.parametrize("text", [
    "codes = 600\n",
    "",
    "codes = 600\nfailures = 3x\n",
    "codes = 600\nfailures = -1\n",
    "codes = 600\nfailures =\n",
    "codes = 600\nfailures = x\n",
    "codes = 600\nfailures = 0\nfailures = 0\n",
])
def test_missing_garbled_or_repeated_counts_fail(text):
    with pytest.raises(decimator.BenchError):
        decimator.parse_counts(text, NAMES)


def test_no_code_or_no_checked_cycle_fails():
    decimator.check_counts({"codes": 1, "checked_cycles": 1})
    with pytest.raises(decimator.BenchError):
        decimator.check_counts({"codes": 0, "checked_cycles": 204})
    with pytest.raises(decimator.BenchError):
        decimator.check_counts({"codes": 600, "checked_cycles": 0})


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH="", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "decimator.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "failures" not in result.stdout
