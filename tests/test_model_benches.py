import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import blocks  # noqa: E402
import model  # noqa: E402

FILTER = """* extracted
.subckt psdm_loopfilter VIN FB V2 P1 P1_N P1A P1A_N P1B P1B_N P2 P2_N P1E VDD VSS
X0 plate_fb P2_N v1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X1 plate_in P2 v1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2
X2 plate_r2 P2 v1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2
C0 v1 VSS 10p
.ends
"""


# TRIANGULAR WEIGHTING
def test_triangular_weighting_of_a_constant_is_the_constant():
    assert agreement.triangular_density(np.ones(256)) == pytest.approx(1.0)
    assert agreement.triangular_density(np.zeros(256)) == pytest.approx(0.0)


def test_triangular_weighting_favours_the_middle():
    ends = np.zeros(256)
    ends[:32] = 1
    middle = np.zeros(256)
    middle[112:144] = 1
    assert np.mean(ends) == np.mean(middle)
    assert agreement.triangular_density(middle) > 4 * agreement.triangular_density(ends)


def test_triangular_weights_are_symmetric():
    first = np.zeros(256)
    first[0] = 1
    last = np.zeros(256)
    last[-1] = 1
    assert agreement.triangular_density(first) == pytest.approx(agreement.triangular_density(last))


# WINDOW TERMS
def test_window_terms_scale_and_sign():
    parameters = {"c1": 10e-12, "c2": 5e-12, "c_fb": 1e-12}
    c1_term, c2_term = agreement.window_terms(parameters, (0.9, 0.9), (0.9256, 0.8744), 1.0, 256)
    assert c1_term == pytest.approx(10 * 0.0256 / 256)
    assert c2_term == pytest.approx(-5 * 0.0256 / 256)


def test_model_window_needs_both_ends():
    text = "window 64 v1 = 0.9 v2 = 0.91\nwindow 320 v1 = 0.92 v2 = 0.93\n"
    assert agreement.model_window(text) == ((0.9, 0.91), (0.92, 0.93))
    with pytest.raises(agreement.MeasurementError):
        agreement.model_window("window 64 v1 = 0.9 v2 = 0.91\n")


# PRINTED FIGURES
def test_printed_reads_one_value():
    assert blocks.printed("cap_p2_v1 = 1.0476e-11\nother = 3\n", "cap_p2_v1") == pytest.approx(1.0476e-11)


@pytest.mark.parametrize("text", ["", "cap = 1\ncap = 2\n", "cap = nan-ish\n"])
def test_printed_fails_on_missing_repeated_or_garbled(text):
    with pytest.raises(blocks.MeasurementError):
        blocks.printed(text, "cap")


# INNER PORTS
def test_inner_ports_are_appended():
    copy = blocks.with_inner_ports(FILTER)
    first = copy.splitlines()[0].split()
    assert first[1] == "psdm_loopfilter_nodes"
    assert first[-4:] == ["v1", "plate_in", "plate_fb", "plate_r2"]
    assert copy.rstrip().endswith(".ends")


def test_inner_ports_fail_on_an_unlabelled_net():
    with pytest.raises(blocks.MeasurementError):
        blocks.with_inner_ports(FILTER.replace("plate_r2", "net12"))


def test_inner_ports_fail_without_the_loop_filter():
    with pytest.raises(blocks.MeasurementError):
        blocks.with_inner_ports(FILTER.replace("psdm_loopfilter", "other"))


# MODEL PARAMETERS
def test_parameter_module_sets_only_declared_names():
    text = model.parameter_module({"c1": 1.05e-11, "noise": False, "seed": 3, "leak_in_table": "/tmp/leak.txt",
                                   "comparator": 1.0, "unknown_name": 2.0})
    assert "defparam model_tb.dut.c1 = 1.050000000e-11;" in text
    assert "defparam model_tb.dut.noise = 1'b0;" in text
    assert "defparam model_tb.dut.seed = 3;" in text
    assert 'defparam model_tb.dut.leak_in_table = "/tmp/leak.txt";' in text
    assert "unknown_name" not in text and "dut.comparator " not in text


# SIGN-OFF RUN
def test_run_environment_reads_folder_files_and_numbers(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    folder, found_header, found_netlist, vdd, temp = blocks.run_environment("unused", ("VDD", "TEMP"))
    assert folder.is_dir() and (found_header, found_netlist) == (str(header), str(netlist))
    assert (vdd, temp) == (1.5, -40.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_run_environment_fails_on_a_missing_entry(tmp_path, monkeypatch, missing):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(header)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(blocks.MeasurementError):
        blocks.run_environment("unused", ("VDD",))
