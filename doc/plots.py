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

import density  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

AMPLITUDES_DB = (-60, -50, -40, -30, -20, -12, -6, -3, 0, 1.5, 2.5)
FRACTIONS = np.round(np.arange(0.10, 0.901, 0.02), 3)


def printed(path, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"plots: {path} prints {name} {len(found)} times")
    return float(found[0])


def corner_runs(folder):
    """Parameters and SNDR of each corner's model run."""
    runs = {}
    for run in sorted(Path(folder).glob("model/*")):
        log = run / "command.log"
        if not (run / "parameters.json").is_file() or not log.is_file():
            raise SystemExit(f"plots: {run} holds no finished model run")
        parameters = json.loads((run / "parameters.json").read_text())
        parameters = {key: value for key, value in parameters.items() if not isinstance(value, dict)}
        runs[run.name] = (parameters, printed(log, "sndr_db"), log)
    if not runs:
        raise SystemExit(f"plots: no model runs under {folder}")
    return runs


def worst_fraction(log):
    """The dead-zone fraction whose run gave the lowest SNDR."""
    found = {int(key): float(value) for key, value in
             re.findall(r"^sndr_dead_zone_(\d+)_db = (\S+)$", Path(log).read_text(), re.MULTILINE)}
    key = min(found, key=found.get)
    return key / 100


def sine_bits(parameters, fraction, amplitude, folder, name):
    trial = dict(parameters, dead_zone=fraction * parameters["dead_zone"], noise=True, seed=1)
    vdd = parameters["vdd"]
    bits, _ = model.run_model(trial, folder, name,
                              [f"periods={model.PERIODS}", f"vdd={vdd}", f"offset={vdd / 2}",
                               f"amplitude={amplitude}", f"frequency={model.FREQUENCY}"])
    return bits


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
                                  [f"periods={density.DISCARD + density.COUNTED}", f"vdd={vdd}",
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
    if len(argv) != 3:
        raise SystemExit("usage: plots.py RUNS OUTPUT_FOLDER")
    runs_folder, output = Path(argv[1]), Path(argv[2])
    scratch = ROOT / "build" / "plots"
    scratch.mkdir(parents=True, exist_ok=True)

    # WORST CORNER AT 1.5 V
    runs = corner_runs(runs_folder)
    corner = min(runs, key=lambda name: runs[name][1])
    parameters, sndr, log = runs[corner]
    fraction = worst_fraction(log)
    bits = sine_bits(parameters, fraction, model.AMPLITUDE, scratch, "spectrum")
    spectrum_plot(bits, corner.split("_vdd")[0], sndr, output / "model_spectrum.png")

    points = []
    for level in AMPLITUDES_DB:
        amplitude = model.AMPLITUDE * 10 ** (level / 20)
        bits = sine_bits(parameters, fraction, amplitude, scratch, "amplitude")
        points.append((level, spectrum.sndr_db(bits, model.SAMPLE_RATE, model.FREQUENCY, model.BAND,
                                               discard=model.DISCARD)))
        print(f"{corner}: {level:+.1f} dB, SNDR {points[-1][1]:.2f} dB")
    amplitude_plot(points, corner.split("_vdd")[0], output / "model_sndr_amplitude.png")

    # DENSITY AT TT
    # The agreement run at tt holds the model's parameters at 1.8 V.
    typical = runs_folder / "agreement" / "tt_input_fraction_0.3" / "parameters.json"
    if not typical.is_file():
        raise SystemExit(f"plots: {typical} is missing")
    typical_parameters = {key: value for key, value in json.loads(typical.read_text()).items()
                          if not isinstance(value, dict)}
    transistor_points = []
    for run in sorted(runs_folder.glob("density/tt_input_fraction_*")):
        fraction = float(run.name.rsplit("_", 1)[1])
        transistor_points.append((fraction, printed(run / "post.log", "density") - fraction))
    if len(transistor_points) != 2:
        raise SystemExit(f"plots: {runs_folder} holds {len(transistor_points)} density runs at tt, not 2")
    density_plot(typical_parameters, transistor_points, scratch, output / "model_density.png")


if __name__ == "__main__":
    main(sys.argv)
