#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import density  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

AMPLITUDES_DB = (-60, -50, -40, -30, -20, -12, -6, -3, 0, 1.5, 2.5)
FRACTIONS = np.round(np.arange(0.10, 0.901, 0.02), 3)

# The table's sweep ends at full scale, a sine from VSS to VDD.
TABLE_LEVELS_DB = (-12, -9, -6, -4, -3, -2, -1, 0, 0.5, 1, 1.5, 2, 2.5)
OVERLOAD_DROP_DB = 6.0

# The sweeps reach both rails, beyond the model's own plate fit, so the settling sweep is run
# again on each run's cells over the whole supply.
WIDE_LEVELS = 11
WIDENED = {}
SUPPLY = 1.5


def printed(path, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"plots: {path} prints {name} {len(found)} times")
    return float(found[0])


def run_parameters(run):
    parameters = json.loads((run / "parameters.json").read_text())
    return {key: value for key, value in parameters.items() if not isinstance(value, dict)}


def corner_runs(folder):
    """Parameters and SNDR of each corner's model run at 1.5 V and the full-rate clock."""
    runs = {}
    for run in sorted(Path(folder).glob("model/*")):
        log = run / "command.log"
        if not (run / "parameters.json").is_file() or not log.is_file():
            raise SystemExit(f"plots: {run} holds no finished model run")
        parameters = run_parameters(run)
        if parameters["vdd"] != SUPPLY or parameters.get("tclk", blocks.FULL_RATE_TCLK) != blocks.FULL_RATE_TCLK:
            continue
        runs[run.name] = (parameters, printed(log, "sndr_db"), log)
    if not runs:
        raise SystemExit(f"plots: no model runs at {SUPPLY} V and the full rate under {folder}")
    return runs


def widened(parameters, run, folder):
    """The run's parameters with the plate terms from a settling sweep over 0 to VDD on its cells."""
    if run in WIDENED:
        return WIDENED[run]
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"plots: {run} holds no {name} for the settling sweep")
    vdd = parameters["vdd"]
    scratch = Path(folder) / run.name
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        plates = blocks.plate_terms((run / "header.spice").resolve(), (run / "cells.spice").resolve(), scratch, vdd,
                                    np.linspace(0.0, vdd, WIDE_LEVELS),
                                    parameters.get("tclk", blocks.FULL_RATE_TCLK))
    except blocks.MeasurementError as error:
        raise SystemExit(f"plots: {error}") from None
    WIDENED[run] = dict(parameters, **{key: value for key, value in plates.items() if not key.startswith("input_")})
    return WIDENED[run]


def worst_fraction(log):
    """The dead-zone fraction whose run gave the lowest SNDR."""
    found = {int(key): float(value) for key, value in
             re.findall(r"^sndr_dead_zone_(\d+)_db = (\S+)$", Path(log).read_text(), re.MULTILINE)}
    key = min(found, key=found.get)
    return key / 100


def sine_bits(parameters, fraction, amplitude, folder, name):
    trial = dict(parameters, dead_zone=fraction * parameters["dead_zone"], noise=True, seed=1)
    vdd = parameters["vdd"]
    bits, _ = model.run_model(trial, folder, name, model.sine_plusargs(vdd, blocks.FULL_RATE_TCLK, amplitude))
    return bits


def amplitude_sweep(parameters, fraction, levels, folder):
    points = []
    for level in levels:
        amplitude = model.AMPLITUDE * 10 ** (level / 20)
        bits = sine_bits(parameters, fraction, amplitude, folder, "amplitude")
        points.append((level, spectrum.sndr_db(bits, model.SAMPLE_RATE, model.FREQUENCY, model.BAND,
                                               discard=model.DISCARD)))
    return points


def same_corners(runs):
    """Groups of corner runs whose parameters are the same (ff_hot at 1.5 V is ff_hot_low)."""
    groups = {}
    for name, (parameters, _, _) in runs.items():
        key = json.dumps({key: value for key, value in parameters.items() if key != "leak_in_table"}, sort_keys=True)
        groups.setdefault(key, []).append(name)
    return [sorted(names) for names in groups.values()]


def volts(level):
    return f"{model.AMPLITUDE * 10 ** (level / 20):.3f} V ({level:+.1f} dB)"


def amplitude_table(runs, run_name, folder, path):
    """Peak SNDR and overload of every corner, as a markdown table."""
    rows = []
    for names in same_corners(runs):
        parameters, _, log = runs[names[0]]
        parameters = widened(parameters, log.parent, folder)
        vdd = parameters["vdd"]
        full_scale = 20 * np.log10(vdd / 2 / model.AMPLITUDE)
        levels = sorted({level for level in TABLE_LEVELS_DB if level < full_scale} | {round(full_scale, 2)})
        points = amplitude_sweep(parameters, worst_fraction(log), levels, folder)
        peak_level, peak, overload = spectrum.peak_and_overload([level for level, _ in points],
                                                                [value for _, value in points], OVERLOAD_DROP_DB)
        at_test = dict(points)[0]
        label = ", ".join(dict.fromkeys(name.split("_vdd")[0] for name in names))
        overload_text = volts(overload) if overload is not None else f"above {volts(levels[-1])}, full scale"
        rows.append(f"| {label} | {vdd:g} V | {at_test:.2f} dB | {peak:.2f} dB | {volts(peak_level)} | {overload_text} |")
        print(f"{label}: peak {peak:.2f} dB at {peak_level:+.1f} dB, overload "
              f"{'none' if overload is None else f'{overload:+.2f} dB'}")
    lines = [f"<!-- Generated by doc/plots.py from the model runs in {run_name}; do not edit. -->", "",
             "| Corner | VDD | SNDR at 0.54 V | Peak SNDR | Amplitude at the peak | Overload amplitude |",
             "|---|---|---|---|---|---|", *rows, "",
             "Each corner's model ran a 400 Hz sine about VDD/2 at "
             + ", ".join(f"{level:g}" for level in TABLE_LEVELS_DB) + " dB re 0.54 V and at full scale (VDD/2), "
             "with the dead-zone fraction that gave its lowest SNDR and noise on (seed 1). The overload "
             f"amplitude is the first amplitude above the "
             f"peak at which the SNDR has fallen {OVERLOAD_DROP_DB:g} dB below the peak, interpolated between "
             "sweep points. The input plate's charge error is fitted over "
             f"{WIDE_LEVELS} levels from 0 to VDD for these sweeps, where the SNDR rows fit it over VDD/2 +- 0.54 V."]
    Path(path).write_text("\n".join(lines) + "\n")


def spectrum_plot(bits, corner, sndr, path):
    samples = np.asarray(bits[model.DISCARD:], dtype=float)
    samples = (samples - 0.5) * 2
    window = np.hanning(len(samples))
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    power /= (np.sum(window) / 2) ** 2
    frequency = np.fft.rfftfreq(len(samples), 1 / model.SAMPLE_RATE)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axes.axvline(model.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model, 0.54 V at 400 Hz, 1.5 V, {corner}: SNDR {sndr:.1f} dB", fontsize=10)
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def amplitude_plot(points, corner, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    levels = [level for level, _ in points]
    axes.plot(levels, [value for _, value in points], marker="o")
    axes.axhline(52, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dB re 0.54 V)")
    axes.set_ylabel("SNDR in 3 kHz (dB)")
    axes.set_title(f"Model, 400 Hz, 1.5 V, {corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def density_plot(parameters, transistor_points, folder, path):
    vdd = parameters["vdd"]
    errors = []
    for fraction in FRACTIONS:
        bits, _ = model.run_model(dict(parameters, noise=False), folder, "dc_sweep",
                                  [f"periods={density.DISCARD + density.COUNTED}",
                                   f"period_ns={1e9 * blocks.FULL_RATE_TCLK:.9g}", f"vdd={vdd}",
                                   f"offset={fraction * vdd}", "amplitude=0"])
        errors.append(density.ones_density(np.asarray(bits)) - fraction)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(FRACTIONS, errors, marker=".", label="model, noise off")
    axes.plot([point[0] for point in transistor_points], [point[1] for point in transistor_points], "s",
              color="C3", label="extracted leaves")
    for bound in (-0.02, 0.02):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VIN / VDD")
    axes.set_ylabel("Ones density less VIN/VDD")
    axes.set_title(f"Density over 256 periods after 64, tt, {vdd:.2f} V")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4, 5):
        raise SystemExit("usage: plots.py RUNS OUTPUT_FOLDER [RUN_NAME [SCRATCH_FOLDER]]")
    runs_folder, output = Path(argv[1]), Path(argv[2])
    run_name = argv[3] if len(argv) >= 4 else str(runs_folder)
    scratch = Path(argv[4]) if len(argv) == 5 else ROOT / "build" / "plots"
    scratch.mkdir(parents=True, exist_ok=True)

    # WORST CORNER AT 1.5 V
    runs = corner_runs(runs_folder)
    corner = min(runs, key=lambda name: runs[name][1])
    parameters, sndr, log = runs[corner]
    fraction = worst_fraction(log)
    bits = sine_bits(parameters, fraction, model.AMPLITUDE, scratch, "spectrum")
    spectrum_plot(bits, corner.split("_vdd")[0], sndr, output / "model_spectrum.png")

    points = amplitude_sweep(widened(parameters, log.parent, scratch), fraction, AMPLITUDES_DB, scratch)
    for level, value in points:
        print(f"{corner}: {level:+.1f} dB, SNDR {value:.2f} dB")
    amplitude_plot(points, corner.split("_vdd")[0], output / "model_sndr_amplitude.png")

    # PEAK AND OVERLOAD AT EVERY CORNER
    amplitude_table(runs, run_name, scratch, output / "sndr_amplitude.md")

    # DENSITY AT TT
    # The agreement run at tt holds the model's parameters at 1.8 V.
    typical = runs_folder / "agreement" / "tt_input_fraction_0.3"
    if not (typical / "parameters.json").is_file():
        raise SystemExit(f"plots: {typical / 'parameters.json'} is missing")
    typical_parameters = widened(run_parameters(typical), typical, scratch)
    transistor_points = []
    # The full-rate runs alone: the quarter-rate runs' names go on with their clock and step.
    for run in sorted(runs_folder.glob("density/tt_input_fraction_*")):
        if not re.fullmatch(r"tt_input_fraction_[0-9.]+", run.name):
            continue
        fraction = float(run.name.rsplit("_", 1)[1])
        transistor_points.append((fraction, printed(run / "post.log", "density") - fraction))
    if len(transistor_points) != 2:
        raise SystemExit(f"plots: {runs_folder} holds {len(transistor_points)} density runs at tt, not 2")
    density_plot(typical_parameters, transistor_points, scratch, output / "model_density.png")


if __name__ == "__main__":
    main(sys.argv)
