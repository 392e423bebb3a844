import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import comparator_runs  # noqa: E402
from comparator_runs import MeasurementError  # noqa: E402

SUPPLY = 1.5
LOW, HIGH = 0.0, SUPPLY


def outcomes(failing=(), ladder=comparator_runs.LADDER_MV):
    """Every level resolves in 5 ns plus 1 ns per halving, except the (level, sign) pairs given."""
    found = {}
    for rank, level in enumerate(sorted(ladder, reverse=True)):
        for sign in (1, -1):
            found[(level, sign)] = None if (level, sign) in failing else 5.0 + rank + (sign < 0) * 0.5
    return found


def rows(signed, wrong=(), late=(), unchanged=()):
    """Ladder deck lines for the signed overdrives, with some decisions spoiled."""
    table = []
    level = LOW
    for index, overdrive in enumerate(signed):
        before = level
        after = HIGH if overdrive > 0 else LOW
        if index in wrong:
            after = LOW if overdrive > 0 else HIGH
        if index in unchanged:
            before = after
        delay = 400.0 if index in late else (-1e9 if before == after else 10.0)
        table.append((before, after, delay))
        level = after
    return table


# DEAD ZONE

def test_known_dead_zone_and_slower_sign():
    smallest, times = comparator_runs.dead_zone(outcomes(failing={(0.1, -1)}))
    assert smallest == 0.2
    assert times == {2.0: 5.5, 1.0: 6.5, 0.5: 7.5, 0.2: 8.5, 0.1: None, 0.05: None, 0.02: None, 0.01: None}


@pytest.mark.parametrize("failing", [{(0.5, 1)}, {(0.5, -1)}])
def test_one_sided_failure_in_either_sign(failing):
    smallest, times = comparator_runs.dead_zone(outcomes(failing=failing))
    assert smallest == 1.0
    assert times[0.5] is None


def test_no_level_counts_below_a_failure():
    smallest, times = comparator_runs.dead_zone(outcomes(failing={(1.0, 1)}))
    assert smallest == 2.0
    assert times[0.5] is None and times[0.1] is None


def test_smallest_level_is_reported_when_it_resolves():
    assert comparator_runs.dead_zone(outcomes())[0] == min(comparator_runs.LADDER_MV)


def test_largest_level_failing_raises():
    with pytest.raises(MeasurementError):
        comparator_runs.dead_zone(outcomes(failing={(2.0, -1)}))


def test_missing_outcome_raises():
    found = outcomes()
    del found[(0.2, 1)]
    with pytest.raises(MeasurementError):
        comparator_runs.dead_zone(found)


# DECISIONS

def test_sequence_alternates_after_a_low_first_decision():
    signed = comparator_runs.sequence()
    assert signed[0] < 0
    assert all(first * second < 0 for first, second in zip(signed, signed[1:]))
    assert len(comparator_runs.steps(signed).splitlines()) == len(signed) - 1


def test_each_overdrive_is_taken_from_the_trip_point_that_holds_for_it():
    assert comparator_runs.about_trip(0.05) == "{trip_up + 0.05m}"
    assert comparator_runs.about_trip(-0.05) == "{trip_down - 0.05m}"
    first = comparator_runs.steps([-5.0, 2.0]).split()
    assert first[4:7] == ["{trip_down", "-", "5m}"] and first[-3:] == ["{trip_up", "+", "2m}"]


def test_judge_reads_right_wrong_late_and_same_sign():
    signed = comparator_runs.sequence()
    found = comparator_runs.judge(signed, rows(signed, wrong={3}, late={6}, unchanged={9}), SUPPLY)
    assert found[(2.0, 1)] == 10.0
    assert found[(1.0, 1)] is None
    assert found[(0.5, -1)] is None
    assert found[(0.1, 1)] is None
    assert comparator_runs.dead_zone(found)[0] == 2.0


def test_wrong_first_decision_raises():
    signed = comparator_runs.sequence()
    with pytest.raises(MeasurementError):
        comparator_runs.judge(signed, rows(signed, wrong={0}), SUPPLY)


def test_unread_level_raises():
    signed = comparator_runs.sequence()
    table = rows(signed)
    table[4] = (-1.0, LOW, 10.0)
    with pytest.raises(MeasurementError):
        comparator_runs.judge(signed, table, SUPPLY)


def test_decision_lines_must_be_complete():
    output = "decision 0 0 1.5 10\ndecision 1 1.5 0 12.5\n"
    assert comparator_runs.decision_rows(output, 2) == [(0.0, 1.5, 10.0), (1.5, 0.0, 12.5)]
    with pytest.raises(MeasurementError):
        comparator_runs.decision_rows(output, 3)
    with pytest.raises(MeasurementError):
        comparator_runs.decision_rows(output + "decision 2 1.5 oops 3\n", 3)


# RESULTS AND DECKS

def test_results_parse_and_fail():
    output = "Circuit: x\nresult trip_mv -0.13585\nresult glitches 0\n"
    assert comparator_runs.results(output, ("trip_mv",))["trip_mv"] == pytest.approx(-0.13585)
    with pytest.raises(MeasurementError):
        comparator_runs.results(output, ("trip_mv", "hysteresis_mv"))
    with pytest.raises(MeasurementError):
        comparator_runs.results(output + "result noise_rms\n", ("trip_mv",))
    with pytest.raises(MeasurementError):
        comparator_runs.results("result noise_rms nan\n", ("noise_rms",))


def test_held_copy_adds_the_sense_nodes():
    netlist = (".subckt psdm_comparator V2 VREF P1B DOUT\n+ DOUTB FB VDD VSS\n"
               "X1 sense_in sense_ref drain_in VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
               "X2 sense_ref sense_in drain_ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends psdm_comparator\n")
    held = comparator_runs.held_copy(netlist).splitlines()
    assert held[0].split() == [".subckt", "psdm_comparator_held", "V2", "VREF", "P1B", "DOUT", "DOUTB", "FB",
                               "VDD", "VSS", "sense_in", "sense_ref"]
    assert held[-1] == ".ends psdm_comparator_held"
    with pytest.raises(MeasurementError):
        comparator_runs.held_copy(netlist.replace("sense_ref", "latch_ref"))
    with pytest.raises(MeasurementError):
        comparator_runs.held_copy(netlist.replace(".ends psdm_comparator", ""))


def test_templates_take_every_marker(tmp_path):
    values = {"HEADER": "h", "NETLIST": "n", "HELD": "x", "TRIP_UP": "0.75", "TRIP_DOWN": "0.7499", "OFFSET": "0",
              "DECISIONS": "3",
              "STEPS": "+ 0 0", "BANDWIDTH": "1e7", "BOUND": "300", "PERIOD": "9.765625e-07"}
    used = {"comparator_ramps.sp": ("HEADER", "NETLIST", "PERIOD"),
            "comparator_ladder.sp": ("HEADER", "NETLIST", "PERIOD", "TRIP_UP", "TRIP_DOWN", "BOUND", "DECISIONS",
                                     "STEPS"),
            "comparator_noise.sp": ("HEADER", "NETLIST", "HELD", "OFFSET", "BANDWIDTH")}
    for template, keys in used.items():
        deck = comparator_runs.fill(template, tmp_path, {key: values[key] for key in keys})
        assert "@" not in deck.read_text()
    with pytest.raises(MeasurementError):
        comparator_runs.fill("comparator_ramps.sp", tmp_path, {"HEADER": "h"})


@pytest.mark.parametrize("template", ["comparator_ramps.sp", "comparator_ladder.sp"])
def test_clocked_decks_take_the_period(tmp_path, template):
    values = {"HEADER": "h", "NETLIST": "n", "PERIOD": "3.906250000e-06", "TRIP_UP": "0.75", "TRIP_DOWN": "0.7499",
              "BOUND": "300",
              "DECISIONS": "3", "STEPS": "+ 0 0"}
    keys = [key for key in values if f"@{key}@" in (comparator_runs.BENCHES / template).read_text()]
    text = comparator_runs.fill(template, tmp_path, {key: values[key] for key in keys}).read_text()
    assert "PERIOD" in keys
    assert ".param period = 3.906250000e-06" in text
    assert "976.5625n" not in text
    with pytest.raises(MeasurementError):
        comparator_runs.fill(template, tmp_path, {key: values[key] for key in keys if key != "PERIOD"})


@pytest.mark.parametrize("period", [0.0, -9.765625e-7, float("nan")])
def test_a_period_that_is_not_positive_raises(tmp_path, period):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* nokit\n")
    with pytest.raises(MeasurementError, match="period"):
        comparator_runs.comparator_parameters(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "runs",
                                              SUPPLY, period)


def test_equivalent_bandwidth():
    assert comparator_runs.equivalent_bandwidth(13.5) == pytest.approx(37.04e6, rel=1e-3)
    with pytest.raises(MeasurementError):
        comparator_runs.equivalent_bandwidth(None)


def test_noise_bias_and_range_checks():
    bias = {"sense_in_ua": 20.0, "sense_ref_ua": 19.9, "sense_in_v": SUPPLY, "sense_ref_v": SUPPLY}
    comparator_runs.check_noise_bias(bias, SUPPLY)
    with pytest.raises(MeasurementError):
        comparator_runs.check_noise_bias(dict(bias, sense_ref_ua=0.001), SUPPLY)
    with pytest.raises(MeasurementError):
        comparator_runs.check_noise_bias(dict(bias, sense_in_ua=0.001), SUPPLY)
    for net in ("sense_in_v", "sense_ref_v"):
        with pytest.raises(MeasurementError):
            comparator_runs.check_noise_bias(dict(bias, **{net: 0.05}), SUPPLY)
    with pytest.raises(MeasurementError):
        comparator_runs.check_noise(290.0)


def test_command_fails_on_a_missing_header(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "comparator_runs.py"), str(tmp_path / "nokit.spice"),
                           str(tmp_path / "cells.spice"), str(tmp_path / "runs"), "1.8"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


# LOCKUP

def test_lockup_reads_the_side_that_dout_stayed_on():
    assert comparator_runs.lockup({"supply": SUPPLY}, SUPPLY) is None
    assert "stayed low" in comparator_runs.lockup({"lockup": 1.0, "dout_level": 0.01}, SUPPLY)
    assert "stayed high" in comparator_runs.lockup({"lockup": 1.0, "dout_level": 1.49}, SUPPLY)


@pytest.mark.parametrize("found", [{"lockup": 1.0}, {"lockup": 0.0, "dout_level": 0.0}])
def test_incomplete_lockup_lines_raise(found):
    with pytest.raises(MeasurementError):
        comparator_runs.lockup(found, SUPPLY)


def test_lockup_is_a_measurement_error_for_benches_that_do_not_take_it():
    assert issubclass(comparator_runs.ComparatorLockup, MeasurementError)
