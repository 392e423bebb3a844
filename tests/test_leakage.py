import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import leakage  # noqa: E402

VDD = 1.5
PERIOD = 1000e-9
PERIODS = 6

# LINE TIMES IN A PERIOD, ns from the bench clock's rise
# P1 lasts from the fall of P2 at 10 ns to its own fall at 410 ns, 40 % of the period.
EDGES_NS = {
    "clk": (0, 400),
    "p1": (15, 410),
    "p1a": (16, 80),
    "p1b": (85, 410),
    "p2": (416, 1010),
    "p1e": (413, 1402),
}


def line(time, rise_ns, fall_ns, inverted=False):
    """A trapezoid of 0.5 ns edges each period; P2 and P1E are high across the period's start."""
    points, levels = [], []
    for period in range(-1, PERIODS + 1):
        start = period * PERIOD
        for edge_ns, before, after in ((rise_ns, 0.0, VDD), (fall_ns, VDD, 0.0)):
            edge = start + edge_ns * 1e-9
            points += [edge - 0.25e-9, edge + 0.25e-9]
            levels += [before, after]
    order = np.argsort(points)
    wave = np.interp(time, np.array(points)[order], np.array(levels)[order])
    return VDD - wave if inverted else wave


def waveforms(p1a_current, p1b_current, p2_current):
    time = np.arange(0, PERIODS * PERIOD, 0.1e-9)
    waves = {"time": time}
    for name, (rise_ns, fall_ns) in EDGES_NS.items():
        waves[f"v({name})"] = line(time, rise_ns, fall_ns)
        if name in ("p1", "p1a", "p1b", "p2"):
            waves[f"v({name}_n)"] = line(time, rise_ns + 0.4, fall_ns + 0.4, inverted=True)

    # Each state leaks its own current from the fall of the line before it. The plates' charge
    # follows every edge, the input plate settles slowly from the rise of P1, and the lines draw a
    # large current from each clock edge to their next edge.
    phase = np.mod(time, PERIOD) * 1e9
    current = np.where((phase >= 10) & (phase < 80), p1a_current,
                       np.where((phase >= 80) & (phase < 410), p1b_current, p2_current))
    for name, (rise_ns, fall_ns) in EDGES_NS.items():
        for edge_ns in (rise_ns, fall_ns):
            current = current + 1e-6 * np.exp(-np.mod(phase - edge_ns, PERIOD * 1e9) / 2)
    current = current + 5e-9 * np.exp(-np.mod(phase - 15, PERIOD * 1e9) / 20)
    disturbed = ((phase >= 0) & (phase < 10)) | ((phase >= 400) & (phase < 403))
    current = current + np.where(disturbed, 3e-6, 0.0)
    waves["i(vv1)"] = current
    return waves


def measure(waves, skips=leakage.SKIPS, periods=4):
    return leakage.state_currents(waves, VDD, skips, periods)


def write(path, waves):
    names = list(leakage.COLUMNS)
    data = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data))
    return path


def test_shares_and_state_currents():
    states = measure(waveforms(-1e-9, 2e-9, -0.5e-9))
    assert states["share"]["p1a"] == pytest.approx(0.07, abs=1e-3)
    assert states["share"]["p1b"] == pytest.approx(0.33, abs=1e-3)
    assert states["share"]["p2"] == pytest.approx(0.60, abs=1e-3)
    assert states["current"]["p1b"] == pytest.approx(2e-9, rel=1e-3)
    assert states["current"]["p2"] == pytest.approx(-0.5e-9, rel=1e-3)


def test_input_leakage_counts_p1a_at_p1b():
    # 0.4 of the period at P1B's 2 nA and 0.6 at -0.5 nA, whatever P1A and the settling carry
    assert leakage.input_leakage(measure(waveforms(-1e-9, 2e-9, -0.5e-9))) == pytest.approx(0.5e-9, rel=1e-3)
    assert leakage.input_leakage(measure(waveforms(-1e-9, -0.5e-9, 2e-9))) == pytest.approx(1.0e-9, rel=1e-3)


def test_feedback_term_reads_each_state_against_the_reference():
    reference = measure(waveforms(0.5e-9, 0.5e-9, 0.5e-9))
    states = measure(waveforms(1.5e-9, 3.5e-9, 0.0))
    assert leakage.feedback_term(states, reference) == pytest.approx(0.07 * 1e-9 + 0.33 * 3e-9 - 0.6 * 0.5e-9, rel=2e-3)
    swapped = measure(waveforms(3.5e-9, 1.5e-9, 0.0))
    assert leakage.feedback_term(swapped, reference) == pytest.approx(0.07 * 3e-9 + 0.33 * 1e-9 - 0.6 * 0.5e-9, rel=2e-3)


def test_doubled_skip_gives_the_same_figures():
    waves = waveforms(-1e-9, 2e-9, -0.5e-9)
    first = measure(waves)
    second = measure(waves, leakage.doubled(leakage.SKIPS))
    for state in ("p1b", "p2"):
        assert second["current"][state] == pytest.approx(first["current"][state], rel=1e-3)


def test_a_skip_that_leaves_no_window_fails():
    with pytest.raises(leakage.MeasurementError, match="P1A has no settled stretch"):
        measure(waveforms(-1e-9, 2e-9, -0.5e-9), dict(leakage.SKIPS, p1a=70e-9))


def test_too_few_periods_fail():
    with pytest.raises(leakage.MeasurementError, match="whole periods"):
        measure(waveforms(-1e-9, 2e-9, -0.5e-9), periods=PERIODS + 1)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "run.txt", waveforms(-1e-9, 2e-9, -0.5e-9))
    states = measure(leakage.read_waveforms(path))
    assert leakage.input_leakage(states) == pytest.approx(0.5e-9, rel=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(leakage.MeasurementError, match="was not written"):
        leakage.read_waveforms(tmp_path / "absent.txt")
    path = write(tmp_path / "run.txt", waveforms(-1e-9, 2e-9, -0.5e-9))
    text = path.read_text()
    (tmp_path / "no_p1b.txt").write_text(text.replace(" v(p1b) ", " v(p1x) ", 1))
    with pytest.raises(leakage.MeasurementError, match="lacks v\\(p1b\\)"):
        leakage.read_waveforms(tmp_path / "no_p1b.txt")
    lines = text.splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines))
    with pytest.raises(leakage.MeasurementError, match="not numbers"):
        leakage.read_waveforms(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text(lines[0] + "\n" + lines[1])
    with pytest.raises(leakage.MeasurementError, match="too few lines"):
        leakage.read_waveforms(tmp_path / "short.txt")


def test_table_is_interpolated_on_the_logarithm(tmp_path):
    path = tmp_path / "leak_in.txt"
    path.write_text("0.0 -1e-11\n0.1 -4e-11\n0.2 1e-10\n0.3 1e-8\n")
    table = leakage.read_table(path)
    assert leakage.table_current(table, 0.25) == pytest.approx(1e-9, rel=1e-9)
    assert leakage.table_current(table, 0.3) == pytest.approx(1e-8, rel=1e-9)
    assert leakage.table_current(table, 0.05) == pytest.approx(-2e-11, rel=1e-9)
    # Neighbours of either sign have no common logarithm, so they are joined by a straight line.
    assert leakage.table_current(table, 0.15) == pytest.approx(0.5 * (-4e-11 + 1e-10), rel=1e-9)
    with pytest.raises(leakage.MeasurementError, match="outside"):
        leakage.table_current(table, 0.31)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "leak_in.txt"
    path.write_text("0.0 1e-11\n0.1 abc\n")
    with pytest.raises(leakage.MeasurementError):
        leakage.read_table(path)
    path.write_text("0.1 1e-11\n0.0 2e-11\n")
    with pytest.raises(leakage.MeasurementError, match="rising"):
        leakage.read_table(path)
    with pytest.raises(leakage.MeasurementError):
        leakage.read_table(tmp_path / "absent.txt")


def test_largest_change_in_either_order():
    first = {"080": 1.0e-9, "090": 5.0e-9}
    second = {"080": 1.1e-9, "090": 4.7e-9}
    assert leakage.largest_change(first, second) == pytest.approx(0.3e-9)
    assert leakage.largest_change(second, first) == pytest.approx(0.3e-9)
    swapped = ({"080": 4.7e-9, "090": 1.1e-9}, {"080": 5.0e-9, "090": 1.0e-9})
    assert leakage.largest_change(*swapped) == pytest.approx(0.3e-9)
    with pytest.raises(leakage.MeasurementError):
        leakage.largest_change(first, {"080": 1.0e-9})


def test_deck_writes_every_column_that_is_read():
    text = leakage.deck("header.spice", "cells.spice", VDD, 0.8 * VDD, 0.0, "run.txt")
    written = next(line for line in text.splitlines() if line.startswith("wrdata run.txt "))
    assert written.split()[2:] == list(leakage.COLUMNS[1:])
    assert "vfb fb 0 0.0" in text and "rin vin_source vin 10k" in text


def test_figures_pair_each_run_with_its_table_entry(tmp_path):
    def run(p1a, p1b, p2):
        return {"share": {"p1a": 0.1, "p1b": 0.4, "p2": 0.5}, "current": {"p1a": p1a, "p1b": p1b, "p2": p2}}

    runs = {"080": run(9e-9, 1e-9, 3e-9), "086": run(9e-9, 2e-9, 6e-9), "090": run(9e-9, 4e-9, 12e-9),
            "fb_low": run(9e-9, 0.0, 2e-9), "fb_high": run(10e-9, 6e-9, 3e-9)}
    path = tmp_path / "leak_in.txt"
    path.write_text("".join(f"{x:.3f} {1e-9 * 2 ** (x / 0.075):.6e}\n" for x in np.arange(-0.675, 0.7, 0.075)))
    dc = {"leak_fb_low": -1e-10, "leak_fb_high": 3e-9}
    found = leakage.figures(runs, leakage.read_table(path), dc, VDD)
    assert found["leak_080"] == pytest.approx(0.5 * 1e-9 + 0.5 * 3e-9)
    assert found["leak_090"] == pytest.approx(0.5 * 4e-9 + 0.5 * 12e-9)
    assert found["table_080"] == pytest.approx(1e-9 * 2 ** 6, rel=1e-6)
    assert found["table_086"] == pytest.approx(1e-9 * 2 ** 7.2, rel=1e-6)
    assert found["fb_low"] == pytest.approx(0.4 * -1e-9 + 0.5 * -1e-9)
    assert found["fb_high"] == pytest.approx(0.1 * 1e-9 + 0.4 * 5e-9)
    assert "fb_high_as_dc" not in found
    assert found["table_fb_low"] == -1e-10 and found["table_fb_high"] == 3e-9
