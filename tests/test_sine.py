import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import sine  # noqa: E402
import sine_compare  # noqa: E402
from density import MeasurementError  # noqa: E402

PERIOD = 976.5625e-9


def second_order_bits(periods=sine.PERIODS, amplitude=0.54 / 0.75, second=0.0, phase=0.0):
    """An ideal second-order loop's bits for the record's sine, with an optional square-law input."""
    _, frequency, _ = sine.plan(PERIOD)
    time = np.arange(1, periods + 1) * PERIOD
    x = amplitude * np.sin(2 * np.pi * frequency * time + phase)
    x = x + second * x ** 2
    first = second_state = 0.0
    feedback = 0.0
    bits = np.zeros(periods, dtype=int)
    for index, value in enumerate(x):
        first += value - feedback
        second_state += first - feedback
        bit = second_state >= 0
        feedback = 1.0 if bit else -1.0
        bits[index] = int(bit)
    return bits


def test_ideal_loop_reads_well_and_a_square_law_shows_as_hd2():
    clean = sine.measure(second_order_bits(), PERIOD)
    assert clean["sndr_db"] > 55
    bent = sine.measure(second_order_bits(second=0.02), PERIOD)
    assert bent["hd2_dbc"] > clean["hd2_dbc"] + 10
    assert bent["hd2_dbc"] == pytest.approx(20 * np.log10(0.02 * 0.54 / 0.75 / 2), abs=1.5)


def test_the_tone_stays_on_bin_three_at_the_quarter_rate():
    figures = sine.measure(second_order_bits(), 4 * PERIOD)
    assert figures["sndr_db"] > 55


def test_a_record_of_the_wrong_length_is_refused():
    with pytest.raises(MeasurementError, match="7744"):
        sine.measure(second_order_bits(periods=7743), PERIOD)


def test_run_file_is_read_and_checked(tmp_path):
    path = tmp_path / "sine_run.txt"
    path.write_text("supply 1.5\ntclk 9.76563E-07\n")
    assert sine.read_run(path) == (1.5, pytest.approx(9.76563e-07))
    path.write_text("supply 1.5\n")
    with pytest.raises(MeasurementError):
        sine.read_run(path)
    path.write_text("supply 1.5\ntclk fast\n")
    with pytest.raises(MeasurementError):
        sine.read_run(path)
    with pytest.raises(MeasurementError):
        sine.read_run(tmp_path / "none.txt")


# THE COMPARISON

def write_runs(tmp_path, transistor_sndr, model_sndr, model_hd3=-66.0):
    for folder, _ in sine_compare.RUNS:
        post = tmp_path / "sine" / "spec" / "sine" / folder
        post.mkdir(parents=True)
        (post / "post.log").write_text(f"decisions = 7744\nsndr_db = {transistor_sndr}\nhd2_dbc = -74.0\n"
                                       "hd3_dbc = -66.0\nnoise_dbc = -63.0\n")
        command = tmp_path / "model" / "spec" / "sine_model" / folder
        command.mkdir(parents=True)
        lines = ["dead_zone_mv = 0.0100", "dead_zone_at_resolution = 1"]
        for fraction in sine_compare.FRACTIONS:
            for name, value in (("sndr_db", model_sndr), ("hd2_dbc", -74.5), ("hd3_dbc", model_hd3),
                                ("noise_dbc", -62.0)):
                lines += [f"{name}_dead_zone_{fraction} = {value}", f"{name}_dead_zone_{fraction}_spread = 0.8",
                          f"{name}_dead_zone_{fraction}_phase_0 = {value}"]
        (command / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "sine" / "spec", tmp_path / "model" / "spec"


def test_comparison_holds_within_a_decibel(tmp_path):
    lines, misses = sine_compare.table(*write_runs(tmp_path, 61.0, 60.3))
    assert misses == []
    assert sum("| yes |" in line for line in lines) == len(sine_compare.RUNS)
    assert any("at the resolution" in line for line in lines)


def test_comparison_lists_each_figure_out_of_its_tolerance(tmp_path):
    _, misses = sine_compare.table(*write_runs(tmp_path, 61.0, 59.5, model_hd3=-63.5))
    assert len(misses) == 2 * len(sine_compare.RUNS)
    assert any("sndr_db" in miss and "-1.50" in miss for miss in misses)
    assert any("hd3_dbc" in miss and "+2.50" in miss for miss in misses)


def test_comparison_fails_on_a_missing_figure(tmp_path):
    sine_runs, model_runs = write_runs(tmp_path, 61.0, 60.3)
    log = model_runs / "sine_model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("hd3_dbc_dead_zone_25 =", "hd3_dbc_dead_zone_25_lost ="))
    with pytest.raises(sine_compare.CompareError, match="hd3_dbc_dead_zone_25"):
        sine_compare.table(sine_runs, model_runs)
