#!/usr/bin/env python3
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

SIGNAL_RMS = model.AMPLITUDE / math.sqrt(2)

# TERMS
# Each term is switched on alone over the ideal loop, which keeps the nominal ratios 10:10:1 of
# the units with C1 = C2 = 100 units, and carries the kT/C noise of every sampling event. Without
# that noise the ideal loop falls into idle tones, and any term that dithers it then seems to cost
# far more than its own power. kT/C itself is worked out from the capacitances.
LEAKAGE = ("leak_in_table", "leak_fb_high", "leak_fb_low", "leak_r2")
PLATES = ("in_error0", "in_error1", "in_error2", "in_error3", "in_error_fb", "fb_error_high", "fb_error_low",
          "r2_step", "v2_step", "p2_step_v1", "p2_step_in", "p2_step_fb", "p2_step_r2")
COUPLING = ("r2_coupled", "r2_coupled_in", "v2_held_high", "v2_held_low")
COMPARATOR_STATIC = ("trip", "vref_shift", "hysteresis", "dead_zone", "start_charge")
CAPACITORS = ("c1", "c2", "c_in", "c_fb", "c_r2")
TERMS = {
    "comparator dead zone, hysteresis, trip and VREF": COMPARATOR_STATIC,
    "comparator noise (estimate)": ("comparator_noise",),
    "leakage": LEAKAGE,
    "capacitor ratio": CAPACITORS,
    "plates after their gates open": PLATES,
    "coupled charge (L1, L2)": COUPLING,
}
# With three seeds a term under about 0.2 mV could not be told from the spread between seeds (the
# leakage term read 0.15 mV at tt, 27 C), so each term is the mean of eight.
SEEDS = tuple(range(1, 9))
BOLTZMANN = 1.380649e-23
SUPPLY = 1.5


def ideal(parameters):
    unit = parameters["c_in"] / 10
    base = dict(parameters, noise=True, comparator_noise=0.0, leak_in_table="")
    base.update({name: 0.0 for name in LEAKAGE[1:] + PLATES + COUPLING + COMPARATOR_STATIC})
    base.update(c_in=10 * unit, c_fb=10 * unit, c_r2=unit, c1=100 * unit, c2=100 * unit)
    return base


def error_mv(parameters, folder, name):
    """In-band noise and distortion of the sine run, in mV rms at the input, over the seeds."""
    vdd = parameters["vdd"]
    powers = []
    for seed in SEEDS:
        bits, _ = model.run_model(dict(parameters, seed=seed), folder, name,
                                  model.sine_plusargs(vdd, blocks.FULL_RATE_TCLK))
        sndr = spectrum.sndr_db(bits, model.SAMPLE_RATE, model.FREQUENCY, model.BAND, discard=model.DISCARD)
        powers.append((SIGNAL_RMS * 10 ** (-sndr / 20)) ** 2)
    rms = math.sqrt(sum(powers) / len(powers))
    return 1e3 * rms, 20 * math.log10(SIGNAL_RMS / rms)


def ktc_mv(parameters):
    """Input-referred kT/C of the input and feedback units, white over half the clock, in the band."""
    density = BOLTZMANN * parameters["kelvin"] * (parameters["c_in"] + parameters["c_fb"]) / parameters["c_in"] ** 2
    return 1e3 * math.sqrt(density * 2 * model.BAND / model.SAMPLE_RATE)


def corner_budget(parameters, folder):
    base = ideal(parameters)
    quantisation, _ = error_mv(base, folder, "ideal")
    rows = [("quantisation of the ideal loop with kT/C noise", quantisation),
            ("kT/C of the input and feedback units, worked out", ktc_mv(parameters))]
    for label, names in TERMS.items():
        trial = dict(base)
        for name in names:
            trial[name] = parameters[name]
        total, _ = error_mv(trial, folder, "term")
        rows.append((label, math.sqrt(max(total ** 2 - quantisation ** 2, 0.0))))
    measured, sndr = error_mv(dict(parameters, noise=True), folder, "all")
    return rows, measured, sndr


def decibels(millivolts):
    return 20 * math.log10(SIGNAL_RMS / (1e-3 * millivolts)) if millivolts > 0 else float("inf")


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit("usage: budget.py MODEL_RUNS OUTPUT RUN_NAME [SCRATCH_FOLDER]")
    # The budget is made at 1.5 V and the full rate, where the sndr rows are.
    runs = []
    for path in sorted(Path(argv[1]).glob("model/*/parameters.json")):
        found = json.loads(path.read_text())
        if found["vdd"] == SUPPLY and found.get("tclk", blocks.FULL_RATE_TCLK) == blocks.FULL_RATE_TCLK:
            runs.append(path)
    if not runs:
        raise SystemExit(f"budget: no model runs at {SUPPLY} V and the full rate under {argv[1]}")
    scratch = Path(argv[4]) if len(argv) == 5 else ROOT / "build" / "budget"
    scratch.mkdir(parents=True, exist_ok=True)
    # Each distinct corner runs in its own process and scratch folder. ff_hot at 1.5 V is ff_hot_low.
    corners, labels_by_key, jobs = [], {}, {}
    for path in runs:
        corner = path.parent.name.split("_vdd")[0]
        parameters = {key: value for key, value in json.loads(path.read_text()).items() if not isinstance(value, dict)}
        key = json.dumps({name: value for name, value in parameters.items() if name != "leak_in_table"}, sort_keys=True)
        if key in labels_by_key:
            if corner not in labels_by_key[key]:
                labels_by_key[key].append(corner)
            continue
        labels_by_key[key] = [corner]
        folder = scratch / corner
        folder.mkdir(parents=True, exist_ok=True)
        jobs[key] = (parameters, folder)
    table = {}
    with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {key: pool.submit(corner_budget, *job) for key, job in jobs.items()}
        for key, future in futures.items():
            label = ", ".join(labels_by_key[key])
            rows, measured, sndr = future.result()
            corners.append(label)
            table[label] = (rows, measured, sndr)
            print(f"{label}: {measured:.3f} mV, {sndr:.2f} dB", file=sys.stderr)

    lines = ["<!-- Generated by doc/budget.py from the model runs in " + argv[3] + "; do not edit. -->", "",
             "| Term, mV rms at the input (dB for the term alone) | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    labels = [label for label, _ in table[corners[0]][0]]
    for index, label in enumerate(labels):
        cells = [f"{table[corner][0][index][1]:.3f} ({decibels(table[corner][0][index][1]):.1f})" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    total = {corner: math.sqrt(sum(value ** 2 for _, value in table[corner][0])) for corner in corners}
    lines.append("| root sum of squares | " + " | ".join(f"{total[c]:.3f} ({decibels(total[c]):.1f})" for c in corners) + " |")
    lines.append(f"| whole model, mean of {len(SEEDS)} seeds | " + " | ".join(
        f"{table[c][1]:.3f} ({table[c][2]:.1f})" for c in corners) + " |")
    Path(argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
