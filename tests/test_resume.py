import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import resume  # noqa: E402
from density import MeasurementError  # noqa: E402

PERIOD = 976.5625e-9
SUPPLY = 1.5
START = 200e-9
STEP = 10e-9


def clocked(before, stop, after):
    """Rising edge times of a clock that stops low for `stop` after `before` periods."""
    first = START + np.arange(before) * PERIOD
    resume_at = START + (before - 0.5) * PERIOD + stop
    return np.concatenate([first, resume_at + np.arange(after) * PERIOD]), resume_at


def waveform(bits, edges):
    """A clock with those rising edges and DOUT that holds bits[k] from 40 ns after edge k-1."""
    time = np.arange(0, edges[-1] + 0.6 * PERIOD, STEP)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = SUPPLY
    data = np.zeros_like(time)
    for k in range(1, len(edges)):
        data[time >= edges[k - 1] + 40e-9] = SUPPLY * bits[k]
    return time, clock, data


def test_levels_and_resume_edge():
    edges, resume_at = clocked(20, 50e-6, 30)
    bits = np.random.default_rng(4).integers(0, 2, len(edges))
    bits[0] = 0
    time, clock, data = waveform(bits, edges)
    read, index = resume.edge_levels(time, clock, data, SUPPLY, resume_at)
    assert index == 20
    assert list(read[1:]) == list(bits[1:])


def test_missing_resume_or_irregular_clock_fails():
    edges, resume_at = clocked(20, 50e-6, 30)
    bits = np.zeros(len(edges), dtype=int)
    time, clock, data = waveform(bits, edges)
    with pytest.raises(MeasurementError):
        resume.edge_levels(time, clock, data, SUPPLY, resume_at + 5e-6)
    edges[5] += 0.1 * PERIOD
    time, clock, data = waveform(bits, edges)
    with pytest.raises(MeasurementError):
        resume.edge_levels(time, clock, data, SUPPLY, resume_at)


def test_level_between_rails_fails():
    edges, resume_at = clocked(20, 50e-6, 30)
    time, clock, data = waveform(np.ones(len(edges), dtype=int), edges)
    data[time > edges[25] - 100e-9] = SUPPLY / 2
    with pytest.raises(MeasurementError):
        resume.edge_levels(time, clock, data, SUPPLY, resume_at)


def test_reset_at_the_first_edge_and_the_resume():
    assert resume.edge_lines([0, 1, 1, 0, 1], 3) == ["10", "01", "01", "10", "01"]


# DECIMATOR
def test_first_code_after_the_resume_is_whole(tmp_path):
    # All ones before the stop, then 1000 repeated, whose whole sinc3 code is exactly a quarter of
    # full scale. A code that reached back past the resume would read more.
    before, after = 300, 520
    bits = np.concatenate([np.ones(before, dtype=int), np.tile([1, 0, 0, 0], after // 4)])
    codes = resume.run_decimator(resume.edge_lines(bits, before), tmp_path)
    later = resume.codes_after(codes, before)
    assert later[0][0] == 256
    assert [code for _, code in later] == [resume.FULL_SCALE // 4] * resume.SHOWN


def test_without_the_reset_the_early_codes_are_wrong(tmp_path):
    before, after = 300, 520
    bits = np.concatenate([np.ones(before, dtype=int), np.tile([1, 0, 0, 0], after // 4)])
    lines = [f"{int(k == 0)}{bit}" for k, bit in enumerate(bits)]
    codes = resume.run_decimator(lines, tmp_path)
    later = resume.codes_after(codes, before)
    assert later[0][0] < 256
    assert later[0][1] > resume.FULL_SCALE // 4


def test_too_few_codes_fail():
    with pytest.raises(MeasurementError):
        resume.codes_after([(1000, 5), (1064, 5)], 600)
    with pytest.raises(MeasurementError):
        resume.parse_codes("code 10 5\n", 20)


# WHOLE POST-PROCESSING
def write_run(folder, bits, edges, resume_at, fraction, start_text=None, garble=False):
    time, clock, data = waveform(bits, edges)
    names = ["time", *resume.COLUMNS]
    values = [time, clock, data, np.full_like(time, fraction * SUPPLY), np.full_like(time, SUPPLY)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*values)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "resume.txt").write_text("\n".join(lines) + "\n")
    if start_text is None:
        start_text = f"resume_at {resume_at:.9e}\nstart_v1 0.75\nstart_v2 0.75\nstart_vref 0.75\n"
    (folder / "resume_start.txt").write_text(start_text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "resume.py"), str(folder)],
                          capture_output=True, text=True)


def known_run():
    before, after = 64, 600
    edges, resume_at = clocked(before, 20e-6, after)
    bits = np.concatenate([np.ones(before, dtype=int), np.tile([1, 1, 1, 0], after // 4)])
    return bits, edges, resume_at


def test_whole_post_on_a_known_run(tmp_path):
    bits, edges, resume_at = known_run()
    write_run(tmp_path, bits, edges, resume_at, 0.7)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["code_1"]) == pytest.approx(0.75, abs=1e-6)
    assert float(printed["first_code_error"]) == pytest.approx(0.05, abs=1e-6)
    assert int(printed["first_code_edge"]) == 256
    assert int(printed["edges_before_stop"]) == 64
    assert not (tmp_path / "resume.txt").exists()


@pytest.mark.parametrize("damage", [{"garble": True}, {"start_text": "resume_at 1e-4\nstart_v1 0.75\n"},
                                    {"start_text": "resume_at 8.5e-5\nstart_v1 0.76\nstart_v2 0.75\nstart_vref 0.75\n"}])
def test_garbled_or_badly_started_run_fails(tmp_path, damage):
    bits, edges, resume_at = known_run()
    write_run(tmp_path, bits, edges, resume_at, 0.7, **damage)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "first_code_error" not in done.stdout
