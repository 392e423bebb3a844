import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import sine  # noqa: E402
import sine_compare  # noqa: E402
import sine_model  # noqa: E402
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

def bits_text(bits):
    return "".join(f"{bit}\n" for bit in bits)


def write_runs(tmp_path, transistor_bits, model_bits):
    """Run folders of make sine and make sine-model with the given bits at every run and phase."""
    for folder, _ in sine_compare.RUNS:
        post = tmp_path / "sine" / "spec" / "sine" / folder
        post.mkdir(parents=True)
        (post / "sine_bits.txt").write_text(bits_text(transistor_bits))
        command = tmp_path / "model" / "spec" / "sine_model" / folder
        command.mkdir(parents=True)
        (command / "parameters.json").write_text(json.dumps({"dead_zone": 1e-5, "dead_zone_at_resolution": True}))
        for fraction in sine_compare.FRACTIONS:
            for phase in sine_model.PHASES_DEG:
                (command / f"sine_{fraction}_phase_{int(phase)}_bits.txt").write_text(bits_text(model_bits))
    return tmp_path / "sine" / "spec", tmp_path / "model" / "spec"


def test_the_same_record_is_held_with_its_harmonics_unresolved(tmp_path):
    bits = second_order_bits()
    lines, misses, unresolved, summaries = sine_compare.table(*write_runs(tmp_path, bits, bits))
    assert misses == []
    assert sum("| yes |" in line for line in lines) == len(sine_compare.RUNS)
    assert any("at the resolution" in line for line in lines)
    assert len(summaries) == len(sine_compare.RUNS) and "+0.00 dB" in summaries[0]


def test_a_resolved_second_harmonic_in_the_model_alone_is_a_miss(tmp_path):
    lines, misses, _, _ = sine_compare.table(*write_runs(tmp_path, second_order_bits(),
                                                          second_order_bits(second=0.05)))
    assert any("hd2_dbc" in miss for miss in misses)
    assert sum("| no |" in line for line in lines) == len(sine_compare.RUNS)


def test_compare_judges_sndr_and_only_resolved_harmonics():
    transistor = {"sndr_db": 61.0, "hd2_dbc": -80.0, "hd3_dbc": -60.0, "noise_dbc": -63.0, "floor_dbc": -69.0}
    model = {"sndr_db": (59.9, 59.0, 61.0), "hd2_dbc": (-79.0, -80, -78), "hd3_dbc": (-62.5, -63, -62),
             "noise_dbc": (-63.0, -63, -63), "floor_dbc": (-69.0, -69, -69)}
    rows = {name: (difference, ok) for name, difference, ok in sine_compare.compare(transistor, model)}
    assert rows["sndr_db"][1] is False and rows["sndr_db"][0] == pytest.approx(-1.1)
    assert rows["hd2_dbc"][1] is None
    assert rows["hd3_dbc"][1] is False


def test_comparison_fails_on_a_missing_record(tmp_path):
    sine_runs, model_runs = write_runs(tmp_path, second_order_bits(), second_order_bits())
    (model_runs / "sine_model" / "tt" / "sine_25_phase_120_bits.txt").unlink()
    with pytest.raises(sine_compare.CompareError, match="sine_25_phase_120"):
        sine_compare.table(sine_runs, model_runs)
