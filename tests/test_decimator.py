import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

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
    result = subprocess.run([sys.executable, str(ROOT / "rtl" / "decimator.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_lines_need_the_early_strobe_count():
    names = decimator.RUNS["decimator_tb"][1]
    text = "codes = 600\nfull_scale_codes = 33\nzero_codes = 36\nfailures = 0\n"
    with pytest.raises(decimator.BenchError, match="early_strobes"):
        decimator.parse_counts(text, names)
    assert decimator.parse_counts("early_strobes = 6\n" + text, names)["early_strobes"] == 6


# RTL VARIANTS
# The bench holds two resets, so each strobe by which valid moves counts twice.
def run_variant(tmp_path, *edits):
    rtl = (ROOT / decimator.DECIMATOR).read_text()
    for old, new in edits:
        assert rtl.count(old) == 1
        rtl = rtl.replace(old, new)
    variant = tmp_path / "psdm_sinc3.sv"
    variant.write_text(rtl)
    sources = ["rtl/decimator_tb.sv", decimator.MODEL, str(variant)]
    return decimator.run_bench("decimator_tb", sources, decimator.RUNS["decimator_tb"][1], tmp_path)


def test_bench_passes_the_design(tmp_path):
    counts = run_variant(tmp_path)
    assert (counts["failures"], counts["early_strobes"], counts["codes"]) == (0, 0, 600)


@pytest.mark.parametrize("partial, early", [(0, 6), (2, 2)])
def test_bench_fails_valid_on_partial_codes(tmp_path, partial, early):
    counts = run_variant(tmp_path, ("PARTIAL_CODES = 3;", f"PARTIAL_CODES = {partial};"))
    assert (counts["failures"], counts["early_strobes"], counts["codes"]) == (early, early, 600)


def test_bench_fails_a_late_first_code(tmp_path):
    counts = run_variant(tmp_path, ("logic [1:0] partial_left;", "logic [2:0] partial_left;"),
                         ("2'(PARTIAL_CODES)", "3'(PARTIAL_CODES + 1)"))
    # Two missing strobes, and the short count of whole codes
    assert (counts["failures"], counts["early_strobes"], counts["codes"]) == (3, 0, 598)
