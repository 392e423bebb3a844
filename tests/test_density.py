import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import density  # noqa: E402

PERIOD = 976.5625e-9
SUPPLY = 1.8


def waveform(high_phase_bits, low_phase_bits, start=200e-9, step=2e-9):
    """A clock from start and a data line that holds high_phase_bits[k] from the middle of the
    high phase of period k to the middle of its low phase, then low_phase_bits[k]."""
    periods = len(high_phase_bits)
    time = np.arange(0, start + (periods + 0.02) * PERIOD, step)
    phase = (time - start) / PERIOD
    clock = np.where((phase >= 0) & (phase % 1 < 0.5), SUPPLY, 0.0)
    data = np.zeros_like(time)
    for k in range(periods):
        inside = (phase >= k + 0.25) & (phase < k + 0.75)
        data[inside] = SUPPLY * high_phase_bits[k]
        after = (phase >= k + 0.75) & (phase < k + 1.25)
        data[after] = SUPPLY * low_phase_bits[k]
    return time, clock, data


def pattern(ones, length, seed):
    bits = np.zeros(length, dtype=int)
    bits[np.random.default_rng(seed).choice(length, ones, replace=False)] = 1
    return bits


def test_reads_each_decision_at_the_next_rising_edge():
    made = pattern(96, 320, 1)
    other = 1 - made
    time, clock, data = waveform(made, other)
    bits = density.decisions(time, clock, data, SUPPLY)
    assert list(bits) == list(other)


def test_known_density_and_swapped_edge():
    # Rising edges read 77 ones of 256 counted; falling edges would read 179.
    counted = pattern(77, 256, 2)
    rising = np.concatenate([np.ones(64, dtype=int), counted])
    falling = 1 - rising
    time, clock, data = waveform(falling, rising)
    bits = density.decisions(time, clock, data, SUPPLY)
    assert density.ones_density(bits) == pytest.approx(77 / 256, abs=1e-12)


def test_discarded_periods_do_not_count():
    bits = np.concatenate([np.ones(64, dtype=int), np.zeros(256, dtype=int)])
    assert density.ones_density(bits) == 0.0
    assert density.ones_density(1 - bits) == 1.0


def test_start_away_from_reference_fails_in_either_direction():
    density.check_start(0.9004, 0.8996, 0.9)
    for v1, v2 in ((0.9012, 0.9), (0.8988, 0.9), (0.9, 0.9012), (0.9, 0.8988)):
        with pytest.raises(density.MeasurementError):
            density.check_start(v1, v2, 0.9)


def test_wrong_number_of_decisions_fails():
    with pytest.raises(density.MeasurementError):
        density.ones_density(np.zeros(319, dtype=int))


def test_level_between_rails_fails():
    bits = np.zeros(320, dtype=int)
    time, clock, data = waveform(bits, bits)
    data[:] = SUPPLY / 2
    with pytest.raises(density.MeasurementError):
        density.decisions(time, clock, data, SUPPLY)


def write_run(folder, ones, fraction=0.3, garble=False, drop=None, start_v1=0.9):
    bits = pattern(ones, 320, 3)
    time, clock, data = waveform(bits, bits)
    names = ["time", *density.COLUMNS]
    values = [time, clock, data, np.full_like(time, fraction * SUPPLY), np.full_like(time, SUPPLY),
              np.full_like(time, start_v1), np.full_like(time, 0.9), np.full_like(time, 0.9)]
    if drop:
        index = names.index(drop)
        del names[index], values[index]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*values)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "density.txt").write_text("\n".join(lines) + "\n")
    return bits


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "density.py"), str(folder)], capture_output=True, text=True)


@pytest.mark.parametrize("fraction, ones", [(0.3, 100), (0.7, 220)])
def test_whole_post_on_a_known_run(tmp_path, fraction, ones):
    bits = write_run(tmp_path, ones, fraction)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    counted = bits[64:320].mean()
    assert float(printed["density"]) == pytest.approx(counted, abs=1e-6)
    assert float(printed["error"]) == pytest.approx(abs(counted - fraction), abs=1e-6)
    shown = [line for line in done.stdout.splitlines() if line.startswith("first 16 decisions: ")]
    assert shown == ["first 16 decisions: " + " ".join(str(bit) for bit in bits[:16])]


@pytest.mark.parametrize("damage", [{"garble": True}, {"drop": "v(dout)"}, {"drop": "start_v2"}, {"start_v1": 0.905}])
def test_garbled_incomplete_or_badly_started_run_fails(tmp_path, damage):
    write_run(tmp_path, 100, **damage)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "error =" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "error =" not in done.stdout
