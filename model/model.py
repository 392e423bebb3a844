#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "psdm_model.sv"
TESTBENCH = ROOT / "model" / "model_tb.sv"

# SINE RECORD
# 64000 periods after 2000 put 400 Hz on bin 25 at the full rate. The tone and the band follow
# the clock, so a 256 kHz clock gives 100 Hz in 750 Hz, again on bin 25.
SAMPLE_RATE = 1.024e6
PERIODS = 66000
DISCARD = 2000
FREQUENCY = 400.0
AMPLITUDE = 0.54
BAND = 3000.0

# SNDR does not fall monotonically with the dead zone, so the worst of these counts.
DEAD_ZONE_FRACTIONS = (1.0, 0.5, 0.25, 0.0)

# A comparator that locks up gives a constant bitstream. It carries no tone, so the in-band error
# is the whole input sine and the SNDR is 0 dB.
LOCKUP_SNDR_DB = 0.0


class MeasurementError(Exception):
    pass


def sine_plan(tclk):
    """Sample rate, tone and band in Hz for a clock period in s."""
    if not (tclk > 0):
        raise MeasurementError(f"the clock period {tclk!r} s is not positive")
    scale = 1 / (tclk * SAMPLE_RATE)
    return SAMPLE_RATE * scale, FREQUENCY * scale, BAND * scale


def sine_plusargs(vdd, tclk, amplitude=AMPLITUDE):
    """The testbench's plusargs for the sine record at a clock period in s."""
    _, frequency, _ = sine_plan(tclk)
    return [f"periods={PERIODS}", f"period_ns={1e9 * tclk:.9g}", f"vdd={vdd}", f"offset={vdd / 2}",
            f"amplitude={amplitude}", f"frequency={frequency:.9g}"]


def model_parameter_names():
    """The parameters that psdm_model declares, read from its source."""
    names = re.findall(r"^\s*parameter\s+(?:real|bit|int|string)\s+(\w+)\s*=", MODEL.read_text(), re.MULTILINE)
    if not names:
        raise MeasurementError(f"no parameters found in {MODEL}")
    return names


def parameter_module(parameters):
    """A module of defparams that sets every model parameter that the block runs gave."""
    declared = model_parameter_names()
    lines = ["module model_parameters;"]
    for name, value in parameters.items():
        if name not in declared:
            continue
        if isinstance(value, str):
            text = f'"{value}"'
        elif isinstance(value, bool):
            text = "1'b1" if value else "1'b0"
        elif isinstance(value, int):
            text = str(value)
        else:
            text = f"{float(value):.9e}"
        lines.append(f"  defparam model_tb.dut.{name} = {text};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_model(parameters, folder, name, plusargs):
    """Compiles and runs the model's testbench; returns its decisions and what it displayed."""
    folder = Path(folder)
    source = folder / f"{name}_parameters.sv"
    source.write_text(parameter_module(parameters))
    binary = folder / f"{name}.vvp"
    bits = folder / f"{name}_bits.txt"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH), str(source)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(binary), f"+bits={bits}"] + [f"+{arg}" for arg in plusargs],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasurementError(f"{error.filename} is not installed") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "decisions written" not in result.stdout:
        raise MeasurementError(f"the model run {name} failed, see {name}.log")
    return spectrum.read_bits(bits), result.stdout


def main():
    folder, header, netlist, vdd, temp = blocks.run_environment("build/model", ("VDD", "TEMP"))
    tclk = blocks.clock_period()
    sample_rate, frequency, band = sine_plan(tclk)
    print(f"tclk_ns = {1e9 * tclk:.5f}")

    try:
        parameters = blocks.model_parameters(header, netlist, folder, vdd, temp, tclk=tclk)
    except blocks.comparator_runs.ComparatorLockup as lockup:
        print(f"comparator lockup: {lockup}")
        print("comparator_lockup = 1")
        print(f"sndr_db = {LOCKUP_SNDR_DB:.2f}")
        return
    print("comparator_lockup = 0")
    for name in ("trip", "vref_shift", "hysteresis", "dead_zone", "comparator_noise", "comparator_noise_low",
                 "r2_step", "v2_step", "in_error0", "in_error_fb", "fb_error_high", "fb_error_low"):
        print(f"{name}_mv = {1e3 * parameters[name]:.4f}")
    for name in ("c1", "c2", "c_in", "c_fb", "c_r2"):
        print(f"{name}_ff = {1e15 * parameters[name]:.3f}")
    for name in ("leak_in_zero", "leak_in_low", "leak_in_high", "leak_fb_high", "leak_fb_low"):
        print(f"{name}_pa = {1e12 * parameters[name]:.4f}")
    print(f"dead_zone_at_resolution = {int(parameters['dead_zone_at_resolution'])}")
    print(f"r2_coupled_fc = {1e15 * parameters['r2_coupled']:.5f}")
    print(f"r2_coupled_in_ff = {1e15 * parameters['r2_coupled_in']:.4f}")
    print(f"start_charge_fc = {1e15 * parameters['start_charge']:.4f}")
    print(f"p1a_ns = {parameters['p1a_ns']:.2f}")
    print(f"in_fit_low_v = {parameters['in_fit_low']:.4f}")
    print(f"in_fit_high_v = {parameters['in_fit_high']:.4f}")

    worst = None
    plusargs = sine_plusargs(vdd, tclk)
    for fraction in DEAD_ZONE_FRACTIONS:
        trial = dict(parameters, dead_zone=fraction * parameters["dead_zone"], noise=True, seed=1)
        bits, _ = run_model(trial, folder, f"sine_{int(round(100 * fraction))}", plusargs)
        sndr = spectrum.sndr_db(bits, sample_rate, frequency, band, discard=DISCARD)
        print(f"sndr_dead_zone_{int(round(100 * fraction))}_db = {sndr:.2f}")
        worst = sndr if worst is None else min(worst, sndr)
    print(f"sndr_db = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, blocks.MeasurementError, blocks.comparator_runs.MeasurementError,
            spectrum.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
