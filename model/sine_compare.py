#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sine  # noqa: E402
import sine_model  # noqa: E402
import spectrum  # noqa: E402

FIGURES = ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbc", "floor_dbc")
HARMONICS = ("hd2_dbc", "hd3_dbc")
FRACTIONS = (100, 50, 25, 0)
# The model is held at its measured dead zone: SNDR within 1 dB of its median, and each harmonic
# within 2 dB where either record holds it 3 dB or more over its floor.
SNDR_TOLERANCE_DB = 1.0
HARMONIC_TOLERANCE_DB = 2.0
RESOLVED_DB = 3.0
RUNS = (("tt_vdd_1.5", "tt, 1.5 V, about 0.75 V"), ("ff_hot_low_vdd_1.5", "ff_hot_low, 1.5 V, about 0.75 V"),
        ("tt", "tt, 1.8 V, about 0.9 V"))


class CompareError(Exception):
    pass


def block_parameters(path):
    """The model's parameters that the block runs of the model run wrote."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: {error}") from None


def need(found, name, path):
    if name not in found:
        raise CompareError(f"{path} gives no {name}")
    return found[name]


def measured(path):
    """The record's figures from its bits."""
    try:
        figures = sine.measure(spectrum.read_bits(path), sine.FULL_RATE_PERIOD)
    except (spectrum.MeasurementError, sine.MeasurementError) as error:
        raise CompareError(f"{path}: {error}") from None
    missing = [name for name in FIGURES if figures.get(name) is None]
    if missing:
        raise CompareError(f"{path}: {', '.join(missing)} falls outside the band")
    return figures


def model_figures(folder, fraction, phases=sine_model.THREE_PHASES_DEG):
    """Median, least and greatest of each figure over the model's phases at one dead-zone fraction."""
    runs = [measured(Path(folder) / f"sine_{fraction}_phase_{int(phase)}_bits.txt") for phase in phases]
    return {name: (float(np.median([run[name] for run in runs])), min(run[name] for run in runs),
                   max(run[name] for run in runs)) for name in FIGURES}


def resolved(figures, name):
    return bool(figures[name] >= figures["floor_dbc"] + RESOLVED_DB)


def compare(transistor, model):
    """(name, difference of the model's median less the transistors', held or None when not compared)."""
    median = {name: values[0] for name, values in model.items()}
    rows = [("sndr_db", median["sndr_db"] - transistor["sndr_db"],
             bool(abs(median["sndr_db"] - transistor["sndr_db"]) <= SNDR_TOLERANCE_DB))]
    for name in HARMONICS:
        difference = median[name] - transistor[name]
        if resolved(transistor, name) or resolved(median, name):
            rows.append((name, difference, bool(abs(difference) <= HARMONIC_TOLERANCE_DB)))
        else:
            rows.append((name, difference, None))
    return rows


def table(sine_runs, model_runs):
    lines = ["| Run | Dead zone | SNDR dB (least to greatest) | HD2 dBc | HD3 dBc | Noise dBc | Floor dBc | Held | "
             "Twelve phases: SNDR dB (least to greatest), HD3 dBc |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses, unresolved, summaries = [], [], []
    for folder, label in RUNS:
        transistor = measured(Path(sine_runs) / "sine" / folder / "sine_bits.txt")
        model_folder = Path(model_runs) / "sine_model" / folder
        record = block_parameters(model_folder / "parameters.json")
        dead_zone = 1e3 * need(record, "dead_zone", model_folder / "parameters.json")
        at_resolution = bool(need(record, "dead_zone_at_resolution", model_folder / "parameters.json"))
        lines.append(f"| {label}: transistors | | {transistor['sndr_db']:.2f} | "
                     + " | ".join(f"{transistor[name]:.2f}" for name in FIGURES[1:]) + " | | |")
        for fraction in FRACTIONS:
            model = model_figures(model_folder, fraction)
            zone = f"{fraction / 100 * dead_zone:.4f} mV"
            held = ""
            if fraction == 100:
                zone += " (measured, at the resolution)" if at_resolution else " (measured)"
                rows = compare(transistor, model)
                held = "yes" if all(ok is not False for _, _, ok in rows) else "no"
                for name, difference, ok in rows:
                    if ok is False:
                        misses.append(f"{label}: {name} of the model's median is {difference:+.2f} dB from the "
                                      "transistors'")
                    elif ok is None:
                        unresolved.append(f"{label}: {name} is under 3 dB over the floor in both records "
                                          f"({transistor[name]:.2f} and {model[name][0]:.2f} dBc), so it is not "
                                          "compared")
            sndr = model["sndr_db"]
            twelve = model_figures(model_folder, fraction, sine_model.PHASES_DEG)
            if fraction == 100:
                wide = compare(transistor, twelve)
                summaries.append(f"{label}: over twelve phases the model's median SNDR is "
                                 f"{wide[0][1]:+.2f} dB from the transistors' and its HD3 {wide[2][1]:+.2f} dB")
            lines.append(f"| {label}: model, {fraction} % | {zone} | {sndr[0]:.2f} ({sndr[1]:.2f} to {sndr[2]:.2f}) | "
                         + " | ".join(f"{model[name][0]:.2f}" for name in FIGURES[1:]) + f" | {held} | "
                         f"{twelve['sndr_db'][0]:.2f} ({twelve['sndr_db'][1]:.2f} to {twelve['sndr_db'][2]:.2f}), "
                         f"{twelve['hd3_dbc'][0]:.2f} |")
    return lines, misses, unresolved, summaries


def main(argv):
    if len(argv) != 5:
        print("usage: sine_compare.py SINE_RUNS MODEL_RUNS OUTPUT NAME", file=sys.stderr)
        return 2
    try:
        lines, misses, unresolved, summaries = table(argv[1], argv[2])
    except CompareError as error:
        print(f"sine_compare: {error}", file=sys.stderr)
        return 1
    text = [f"<!-- Generated by model/sine_compare.py from {argv[4]}; do not edit. -->", "",
            "# The transistor sine record and the model", "",
            f"Runs: {argv[4]}. The transistors are the extracted leaves, noiseless, since ngspice's devices make "
            "no noise in a transient (make sine). The model runs without noise on the same record, with the "
            "block runs of the same corner and supply as the sign-off run takes them, from three start phases "
            "of the sine a third of a period apart (make sine-model). One measurement reads both from their "
            "bits: 7744 periods, the first 64 discarded, Hann window, 3 kHz band, the tone on bin 3. The "
            "model's figures are the median of its three phases, and its SNDR gives their range as well. Noise "
            "is the in-band power without the tone and the second and third harmonics, and the floor is that "
            "noise's mean power in a lobe of three bins, all against the tone. Held: at the measured dead "
            f"zone, SNDR within {SNDR_TOLERANCE_DB:g} dB of the model's median, and each harmonic within "
            f"{HARMONIC_TOLERANCE_DB:g} dB where either record holds it {RESOLVED_DB:g} dB or more over its "
            "floor.", ""] + lines + [""]
    text += (["Not held:", ""] + [f"- {miss}" for miss in misses] + [""]) if misses else ["Every run is held.", ""]
    if unresolved:
        text += ["Not compared:", ""] + [f"- {item}" for item in unresolved] + [""]
    text += ["The held column judges the median of the three phases 0, 120 and 240 degrees. The last column "
             "gives the median of twelve phases 30 degrees apart, the three among them, which moves less "
             "with the record's idle tones; it judges nothing:", ""] + [f"- {item}" for item in summaries] + [""]
    Path(argv[3]).write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
