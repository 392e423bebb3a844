import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402
from density import MeasurementError  # noqa: E402

PERIOD = 976.5625e-9
SUPPLY = 1.8


def quarter_after_ones(prefix, length):
    """prefix ones, then 1000 repeated: every whole window of the pattern holds exactly 0.25."""
    tail = np.tile([1, 0, 0, 0], (length - prefix) // 4 + 1)[:length - prefix]
    return np.concatenate([np.ones(prefix, dtype=int), tail])


def test_known_settling_period():
    # A window with k leading ones reads (k + ceil((256 - k)/4))/256: k = 6 is 5/256 over 0.25 and
    # holds, k = 7 is 6/256 over and fails, so the windows hold from period 100 - 6.
    bits = quarter_after_ones(100, 1024)
    first, worst = startup.settling_period(bits, 0.25)
    assert first == 94
    assert worst == pytest.approx(5 / 256)


def test_tolerance_and_target_matter():
    bits = quarter_after_ones(100, 1024)
    # At 0.04 the last window that holds has k = 13, 10/256 over.
    assert startup.settling_period(bits, 0.25, tolerance=0.04)[0] == 100 - 13
    with pytest.raises(MeasurementError):
        startup.settling_period(bits, 0.75)


def test_settled_from_the_start():
    bits = np.tile([1, 0], 512)
    assert startup.settling_period(bits, 0.5) == (0, 0.0)


def test_late_excursion_moves_the_figure():
    bits = np.tile([1, 0], 600)
    bits[500:520] = 1
    first, _ = startup.settling_period(bits, 0.5)
    assert 400 < first <= 520


def test_record_too_short_or_never_settled_fails():
    with pytest.raises(MeasurementError):
        startup.settling_period(quarter_after_ones(100, 600), 0.25)
    with pytest.raises(MeasurementError):
        startup.settling_period(np.ones(1024, dtype=int), 0.3)
    with pytest.raises(MeasurementError):
        startup.window_errors(np.ones(255, dtype=int), 0.3)


def test_start_must_be_empty():
    start = {"v1": 0.0, "v2": 0.0004, "plate_in": 0.0, "plate_fb": -0.0003, "plate_r2": 0.0, "vref": 0.9}
    startup.check_empty_start(start, SUPPLY)
    for name, level in (("v1", 0.9), ("plate_r2", 0.002), ("vref", 0.0)):
        with pytest.raises(MeasurementError):
            startup.check_empty_start(dict(start, **{name: level}), SUPPLY)


# WHOLE POST-PROCESSING
def write_run(folder, bits, fraction, start_text=None, garble=False):
    step = 10e-9
    start = 200e-9
    time = np.arange(0, start + (len(bits) + 0.02) * PERIOD, step)
    phase = (time - start) / PERIOD
    clock = np.where((phase >= 0) & (phase % 1 < 0.5), SUPPLY, 0.0)
    # Decision k is driven in the high phase of period k and read at the next rising edge.
    index = np.clip(np.floor(phase - 0.25).astype(int), -1, len(bits) - 1)
    data = np.where(index >= 0, SUPPLY * np.asarray(bits)[np.maximum(index, 0)], 0.0)
    names = ["time", *startup.COLUMNS]
    values = [time, clock, data, np.full_like(time, fraction * SUPPLY), np.full_like(time, SUPPLY)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*values)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    if start_text is None:
        start_text = "v1 0\nv2 0\nplate_in 0\nplate_fb 0\nplate_r2 0\nvref 0.9\n"
    (folder / "startup_start.txt").write_text(start_text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(folder)],
                          capture_output=True, text=True)


def test_whole_post_on_a_known_run(tmp_path):
    bits = quarter_after_ones(100, 1024)
    write_run(tmp_path, bits, 0.25)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(printed["startup_periods"]) == 94
    assert int(printed["settled_window_end"]) == 94 + 256
    assert int(printed["decisions"]) == 1024
    assert float(printed["last_window_error"]) == pytest.approx(0.0, abs=1e-6)
    assert (tmp_path / "startup_bits.txt").read_text().strip() == "".join(str(bit) for bit in bits)


@pytest.mark.parametrize("damage", [{"garble": True}, {"start_text": "v1 0\nv2 0\n"},
                                    {"start_text": "v1 0\nv2 0.9\nplate_in 0\nplate_fb 0\nplate_r2 0\nvref 0.9\n"},
                                    {"start_text": "v1 zero\n"}])
def test_garbled_or_badly_started_run_fails(tmp_path, damage):
    write_run(tmp_path, quarter_after_ones(100, 1024), 0.25, **damage)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "startup_periods" not in done.stdout


def test_short_run_fails(tmp_path):
    write_run(tmp_path, quarter_after_ones(100, 400), 0.25)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "startup_periods" not in done.stdout
