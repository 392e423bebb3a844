import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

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


# INPUT LEAKAGE INTERPOLATION
LEAK_TESTBENCH = ROOT / "tests" / "cases" / "leak_tb.sv"
STEP = 0.075
GROWTH = 7.0                    # per step, as the table near the sine's peak


def leak_model(tmp_path, table_lines, queries):
    """The model's leak_in() at each query, from a table written as given."""
    table = tmp_path / "leak_in.txt"
    table.write_text("".join(line + "\n" for line in table_lines))
    (tmp_path / "queries.txt").write_text("".join(f"{x:.6f}\n" for x in queries))
    (tmp_path / "table.sv").write_text(f'module table_parameter;\n  defparam leak_tb.dut.leak_in_table = "{table}";\n'
                                      "endmodule\n")
    binary = tmp_path / "leak.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.MODEL), str(LEAK_TESTBENCH),
                               str(tmp_path / "table.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(binary), f"+queries={tmp_path / 'queries.txt'}",
                           f"+answers={tmp_path / 'answers.txt'}"], capture_output=True, text=True)
    if done.returncode != 0 or "leak_tb: done" not in done.stdout:
        raise RuntimeError(done.stdout + done.stderr)
    answers = np.loadtxt(tmp_path / "answers.txt", ndmin=2)
    assert len(answers) == len(queries)
    return answers[:, 1]


def exponential_table(scale=1e-12):
    x = np.arange(-6, 7) * STEP
    return x, scale * GROWTH ** (x / STEP)


def test_leakage_follows_an_exponential_between_points(tmp_path):
    x, current = exponential_table()
    queries = x[:-1] + STEP * np.array([0.5, 0.2, 0.8] * 4)
    found = leak_model(tmp_path, [f"{a:.6f} {b:.6e}" for a, b in zip(x, current)], queries)
    assert found == pytest.approx(1e-12 * GROWTH ** (queries / STEP), rel=1e-4)


def test_leakage_is_not_interpolated_on_a_straight_line(tmp_path):
    # A straight line between points sevenfold apart reads 1.51 times the exponential midway.
    x, current = exponential_table()
    middle = x[-2] + STEP / 2
    found = leak_model(tmp_path, [f"{a:.6f} {b:.6e}" for a, b in zip(x, current)], [middle])[0]
    straight = (current[-2] + current[-1]) / 2
    assert found < straight / 1.4
    assert found == pytest.approx(np.sqrt(current[-2] * current[-1]), rel=1e-4)


def test_negative_leakage_keeps_its_sign(tmp_path):
    x, current = exponential_table(scale=-2e-12)
    found = leak_model(tmp_path, [f"{a:.6f} {b:.6e}" for a, b in zip(x, current)], [x[3] + STEP / 2])[0]
    assert found == pytest.approx(-np.sqrt(current[3] * current[4]), rel=1e-4)


@pytest.mark.parametrize("low, high", [(-1e-12, 5e-11), (5e-11, -1e-12), (0.0, 4e-11), (4e-11, 0.0)])
def test_leakage_is_linear_across_a_sign_change_or_zero(tmp_path, low, high):
    lines = [f"0.300000 {low:.6e}", f"0.375000 {high:.6e}"]
    found = leak_model(tmp_path, lines, [0.3 + 0.25 * STEP])[0]
    assert found == pytest.approx(low + 0.25 * (high - low), rel=1e-6)


def test_leakage_holds_at_the_table_ends(tmp_path):
    lines = ["-0.100000 -3.000000e-12", "0.100000 8.000000e-12"]
    found = leak_model(tmp_path, lines, [-0.5, 0.5])
    assert found == pytest.approx([-3e-12, 8e-12])


@pytest.mark.parametrize("lines", [["0.000000 1.0e-12", "0.075000 oops"], ["0.075000 1.0e-12", "0.000000 2.0e-12"],
                                   ["0.000000 1.0e-12"]])
def test_garbled_leakage_table_stops_the_model(tmp_path, lines):
    with pytest.raises(RuntimeError, match="psdm_model"):
        leak_model(tmp_path, lines, [0.0])


# COMPARATOR LOCKUP
CASES = ROOT / "tests" / "cases"


def model_bench_on(tmp_path, output, status=0, tclk=None):
    """The model bench with an ngspice that prints the given output for every deck."""
    tools = tmp_path / "tools"
    tools.mkdir()
    printed_output = tmp_path / "ngspice_output.txt"
    printed_output.write_text(output)
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open({str(printed_output)!r}).read())\n"
                    f"sys.exit({status})\n")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"PATH": f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.5",
                   "SIGNOFF_TEMP": "85"}
    if tclk is not None:
        environment["SIGNOFF_TCLK"] = tclk
    return subprocess.run([sys.executable, str(ROOT / "model" / "model.py")], capture_output=True, text=True,
                          env=environment)


def test_lockup_becomes_a_failing_sndr(tmp_path):
    done = model_bench_on(tmp_path, (CASES / "comparator_ramps_lockup.log").read_text())
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "comparator_lockup = 1" in lines
    assert f"sndr_db = {model.LOCKUP_SNDR_DB:.2f}" in lines
    assert model.LOCKUP_SNDR_DB < 52
    assert any(line.startswith("comparator lockup: DOUT stayed low") for line in lines)


@pytest.mark.parametrize("edit, status", [
    (lambda text: text, 1),
    (lambda text: text.replace("result dout_level -5.0086E-08\n", ""), 0),
    (lambda text: text.replace("result lockup 1", "result lockup yes"), 0),
    (lambda text: text.replace("result supply 1.5", "result supply 1.8"), 0),
    (lambda text: text.replace("result lockup 1\nresult dout_level -5.0086E-08\n",
                               "failed: no trip point within +-40 mV\n"), 0),
])
def test_errors_beside_a_lockup_still_stop_the_bench(tmp_path, edit, status):
    done = model_bench_on(tmp_path, edit((CASES / "comparator_ramps_lockup.log").read_text()), status)
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout


# CLOCK PERIOD
FULL_NS = 976.5625
LEAK_CURRENT = 50e-12


def leaking_model(tmp_path, period_ns):
    """V1 and V2 at rising edges 10 and 30 of a model whose only term is a constant leak into V1.

    With no plate capacitance V1 shares with nothing, so it moves by the leak alone.
    """
    parameters = dict(vdd=1.5, noise=False, c_in=0.0, c_fb=0.0, c_r2=0.0, leak_fb_high=LEAK_CURRENT,
                      leak_fb_low=LEAK_CURRENT)
    _, output = model.run_model(parameters, tmp_path, f"leak_{int(period_ns)}",
                                ["periods=40", f"period_ns={period_ns}", "vdd=1.5", "amplitude=0",
                                 "window_start=10", "window_end=30"])
    found = {int(edge): (float(v1), float(v2)) for edge, v1, v2 in
             re.findall(r"^window (\d+) v1 = (\S+) v2 = (\S+)$", output, re.MULTILINE)}
    assert sorted(found) == [10, 30]
    return found[10], found[30]


def test_leakage_per_period_follows_the_period(tmp_path):
    drifts = {}
    for period_ns in (FULL_NS, 4 * FULL_NS):
        start, end = leaking_model(tmp_path, period_ns)
        drifts[period_ns] = end[0] - start[0]
        assert end[1] == pytest.approx(start[1], abs=1e-12)
    # 20 periods of the leak on the default 10.5 pF C1; V1 is written to 1 nV.
    expected = 20 * FULL_NS * 1e-9 * LEAK_CURRENT / 10.5e-12
    assert drifts[FULL_NS] == pytest.approx(expected, rel=1e-4)
    assert drifts[4 * FULL_NS] == pytest.approx(4 * expected, rel=1e-4)


@pytest.mark.parametrize("period", [None, "0", "-976.5625"])
def test_the_testbench_needs_a_period(tmp_path, period):
    plusargs = ["periods=4", "vdd=1.5", "amplitude=0"] + ([f"period_ns={period}"] if period is not None else [])
    with pytest.raises(model.MeasurementError):
        model.run_model({"vdd": 1.5}, tmp_path, "no_period", plusargs)
    assert "no +period_ns" in (tmp_path / "no_period.log").read_text()


def test_sine_plan_follows_the_clock():
    assert model.sine_plan(blocks.FULL_RATE_TCLK) == pytest.approx((1.024e6, 400.0, 3000.0))
    assert model.sine_plan(3.90625e-6) == pytest.approx((256e3, 100.0, 750.0))
    for tclk in (blocks.FULL_RATE_TCLK, 3.90625e-6):
        rate, frequency, _ = model.sine_plan(tclk)
        assert frequency * (model.PERIODS - model.DISCARD) / rate == pytest.approx(25.0)
    with pytest.raises(model.MeasurementError):
        model.sine_plan(0.0)


def test_sine_plusargs_carry_the_period_and_tone():
    found = dict(arg.split("=") for arg in model.sine_plusargs(1.5, 3.90625e-6))
    assert float(found["period_ns"]) == pytest.approx(3906.25)
    assert float(found["frequency"]) == pytest.approx(100.0)
    assert float(found["offset"]) == pytest.approx(0.75)


def test_clock_period_reads_signoff_tclk(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TCLK", raising=False)
    assert blocks.clock_period() == blocks.FULL_RATE_TCLK
    monkeypatch.setenv("SIGNOFF_TCLK", "3.90625e-6")
    assert blocks.clock_period() == pytest.approx(3.90625e-6)


@pytest.mark.parametrize("text", ["", "256kHz", "0", "-3.90625e-6", "nan", "inf"])
def test_garbled_signoff_tclk_stops_the_model_bench(tmp_path, text):
    done = model_bench_on(tmp_path, (CASES / "comparator_ramps_lockup.log").read_text(), tclk=text)
    assert done.returncode != 0
    assert "SIGNOFF_TCLK" in done.stderr
    assert "sndr_db" not in done.stdout


# RANGE OF THE PLATE FIT
FIT = {"in_error0": -2e-4, "in_error1": 1e-3, "in_error2": 2e-3, "in_fit_low": 0.21, "in_fit_high": 1.29}


def sine_run(tmp_path, parameters, offset, amplitude, periods=200):
    return model.run_model(dict(parameters, vdd=1.5, noise=False), tmp_path, "range",
                           [f"periods={periods}", f"period_ns={FULL_NS}", "vdd=1.5", f"offset={offset}",
                            f"amplitude={amplitude}", "frequency=4000"])


def test_sine_to_the_ends_of_the_fit_runs(tmp_path):
    bits, _ = sine_run(tmp_path, FIT, 0.75, 0.54)
    assert len(bits) == 200


@pytest.mark.parametrize("offset, amplitude", [(0.75, 0.545), (1.3, 0.0), (0.2, 0.0)])
def test_vin_outside_the_fit_stops_the_model(tmp_path, offset, amplitude):
    with pytest.raises(model.MeasurementError):
        sine_run(tmp_path, FIT, offset, amplitude)
    assert "outside 0.210000 to 1.290000 V" in (tmp_path / "range.log").read_text()


def test_a_fit_without_its_range_stops_the_model(tmp_path):
    with pytest.raises(model.MeasurementError):
        sine_run(tmp_path, {"in_error1": 1e-3}, 0.75, 0.0)


def test_a_model_without_a_fit_takes_any_input(tmp_path):
    bits, _ = sine_run(tmp_path, {}, 0.75, 0.74)
    assert len(bits) == 200


# SETTLING LEVELS
SETTLING = ROOT / "benches" / "settling.sp"


def settling_levels(tmp_path, vdd):
    """The levels that the settling deck runs at a supply, from its own control lines."""
    text = SETTLING.read_text()
    start = text.index("* LEVELS\n")
    end = text.index("let input_charge = vector(count)\n")
    deck = (f"* settling levels\n.param vdd={vdd}\n.csparam supply={{vdd}}\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
            + text[start:end] + "print count\nlet index = 0\nwhile index < count\n  let level = run_levels[index]\n"
            "  echo \"level $&level\"\n  let index = index + 1\nend\n.endc\n.end\n")
    (tmp_path / "levels.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [float(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("level ")]


def test_settling_levels_at_1v5_are_the_seven_fixed_ones(tmp_path):
    assert settling_levels(tmp_path, 1.5) == pytest.approx([0.21 + 0.18 * index for index in range(7)], abs=1e-6)


def test_settling_levels_at_1v8_add_the_centred_seven(tmp_path):
    fixed = [0.21 + 0.18 * index for index in range(7)]
    centred = [0.36 + 0.18 * index for index in range(7)]
    assert settling_levels(tmp_path, 1.8) == pytest.approx(fixed + centred, abs=1e-6)


def test_centred_levels():
    assert blocks.centred_levels(1.5) == pytest.approx([0.21 + 0.18 * index for index in range(7)])
    assert blocks.centred_levels(1.98) == pytest.approx([0.45 + 0.18 * index for index in range(7)])


def settling_output(levels, in_error_mv, rails=None):
    """Printed lines of a settling run, with the input charge less VIN given for each level and FB
    high at odd levels unless the rails are given."""
    lines = []
    for index, level in enumerate(levels):
        rail = rails[index] if rails else ("high" if index % 2 else "low")
        lines.append(f"vin {level:g} V: as P2 opens V1 -0.4 mV, input units -1.8 mV, feedback plate -1.8 mV, "
                     "R2 plate -7 mV")
        lines.append(f"vin {level:g} V: before opening input 0.01 mV, feedback 0.02 mV; after opening input charge "
                     f"less VIN {in_error_mv(level):.6f} mV; feedback charge less its rail 3 mV at FB {rail}; "
                     "R2 plate step -7.4 mV; V2 step -0.08 mV")
    return "\n".join(lines) + "\n"


def test_plate_terms_run_the_given_levels_at_the_period(tmp_path, monkeypatch):
    decks = []
    levels = blocks.centred_levels(1.8)

    def fake_run(deck, folder, name):
        decks.append(deck)
        return settling_output(levels, lambda level: 0.5 + 2.0 * (level - 0.9) - 3.0 * (level - 0.9) ** 2)

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    found = blocks.plate_terms("header.spice", "cells.spice", tmp_path, 1.8, levels, 3.90625e-6)
    deck = decks[0]
    assert "compose levels values 0.360000 0.540000 0.720000 0.900000 1.080000 1.260000 1.440000" in deck
    assert "let centred_levels = levels" in deck
    assert ".param tclk=3.906250000e-06" in deck and "976.5625n" not in deck
    assert (found["in_fit_low"], found["in_fit_high"]) == pytest.approx((0.36, 1.44))
    assert [found[f"in_error{index}"] for index in range(4)] == pytest.approx([0.5e-3, 2e-3, -3e-3, 0.0], abs=1e-9)


def test_plate_terms_take_the_step_that_follows_fb_out_of_the_cubic(tmp_path, monkeypatch):
    levels = blocks.centred_levels(1.5)
    rails = ["high", "high", "low", "low", "low", "high", "low"]

    def error_mv(level):
        high = rails[levels.index(level)] == "high"
        return 0.2 + 3.0 * (level - 0.75) + 0.6 * (level - 0.75) ** 2 + (0.07 if high else -0.07)

    monkeypatch.setattr(blocks, "run_deck", lambda deck, folder, name: settling_output(levels, error_mv, rails))
    found = blocks.plate_terms("header.spice", "cells.spice", tmp_path, 1.5, levels)
    assert [found[f"in_error{index}"] for index in range(4)] == pytest.approx([0.2e-3, 3e-3, 0.6e-3, 0.0], abs=1e-9)
    assert found["in_error_fb"] == pytest.approx(0.07e-3, abs=1e-9)


def test_plate_terms_need_more_levels_than_terms(tmp_path, monkeypatch):
    levels = blocks.centred_levels(1.5)[:5]
    monkeypatch.setattr(blocks, "run_deck", lambda deck, folder, name: settling_output(levels, lambda level: 0.1))
    with pytest.raises(blocks.MeasurementError, match="more than 5"):
        blocks.plate_terms("header.spice", "cells.spice", tmp_path, 1.5, levels)


def test_plate_terms_fail_when_other_levels_come_back(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck",
                        lambda deck, folder, name: settling_output(blocks.centred_levels(1.5), lambda level: 0.1))
    with pytest.raises(blocks.MeasurementError):
        blocks.plate_terms("header.spice", "cells.spice", tmp_path, 1.8, blocks.centred_levels(1.8))


# LEAKAGE WEIGHTING
def test_state_weights_give_p1a_its_measured_share():
    weights = blocks.state_weights(0.06)
    assert weights == pytest.approx({"p1a": 0.06, "p1b": 0.44, "p2": 0.5})
    assert sum(weights.values()) == pytest.approx(1.0)
    assert blocks.state_weights(0.015)["p1b"] == pytest.approx(0.485)


@pytest.mark.parametrize("share", [0.0, -0.01, 0.5, 0.7])
def test_state_weights_refuse_a_p1a_outside_p1(share):
    with pytest.raises(blocks.MeasurementError):
        blocks.state_weights(share)


def test_p1a_length_needs_the_clock_decks_period_line(tmp_path, monkeypatch):
    deck = tmp_path / "clockgen.sp"
    deck.write_text("clock bench\n.param period=976.5625n\n.end\n")
    monkeypatch.setattr(blocks, "CLOCKGEN", deck)
    with pytest.raises(blocks.MeasurementError, match="tclk"):
        blocks.p1a_length("header.spice", "cells.spice", tmp_path)


# THE DENSITY RUN THAT THE AGREEMENT BENCH TAKES
def density_sibling(tmp_path, error_line="error = 0.0008\n", cells_body="X1 a b c\n", corner="* tt\n.temp 27\n"):
    """An agreement run folder and a density run beside it, as signoff lays them out."""
    own = tmp_path / "spec" / "agreement" / "tt_input_fraction_0.3"
    sibling = tmp_path / "spec" / "density" / "tt_input_fraction_0.3"
    own.mkdir(parents=True)
    sibling.mkdir(parents=True)
    (own / "header.spice").write_text("* tt input_fraction=0.3\n.temp 27\n")
    (own / "cells.spice").write_text("* The cells of bench agreement\nX1 a b c\n")
    (sibling / "cells.spice").write_text("* The cells of bench density\n" + cells_body)
    (sibling / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n" + corner.split("\n", 1)[1] + ".include cells.spice\n")
    (sibling / "run.log").write_text("window_v1_start = 0.9\n")
    (sibling / "post.log").write_text("density = 0.3\n" + error_line)
    (sibling / "density.txt").write_text("time\n")
    return own


def test_agreement_takes_the_finished_density_run_of_the_same_cells_and_corner(tmp_path):
    own = density_sibling(tmp_path)
    found = agreement.density_run_of_this_signoff_run(own, own / "header.spice", own / "cells.spice")
    assert found is not None and found[0].name == "tt_input_fraction_0.3" and "window_v1_start" in found[1]


@pytest.mark.parametrize("change", [{"error_line": ""}, {"cells_body": "X1 a b d\n"},
                                    {"corner": "* tt\n.temp 85\n"}])
def test_agreement_runs_its_own_deck_otherwise(tmp_path, change):
    own = density_sibling(tmp_path, **change)
    assert agreement.density_run_of_this_signoff_run(own, own / "header.spice", own / "cells.spice") is None


def test_agreement_runs_its_own_deck_without_a_density_run(tmp_path):
    own = density_sibling(tmp_path)
    (own.parent.parent / "density" / own.name / "density.txt").unlink()
    assert agreement.density_run_of_this_signoff_run(own, own / "header.spice", own / "cells.spice") is None
