#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import model  # noqa: E402
import sine  # noqa: E402

# A noiseless record carries idle tones, which move with the sine's phase at the start, so the
# model runs from three phases a third of a period apart and gives their median and spread. Those
# three moved their median by up to 2 dB when any one term changed (design notes), so the model
# also runs from nine more phases, twelve in all, 30 degrees apart, whose median is printed beside.
PHASES_DEG = tuple(30.0 * step for step in range(12))
THREE_PHASES_DEG = (0.0, 120.0, 240.0)
FIGURES = ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbc", "floor_dbc")


def run_phases(parameters, folder, fraction, vdd, tclk, phases=PHASES_DEG):
    """The record's figures at each phase for one dead-zone fraction, a dict of lists in phase order."""
    collected = {name: [] for name in FIGURES}
    _, frequency, _ = sine.plan(tclk)
    for phase in phases:
        trial = dict(parameters, dead_zone=fraction * parameters["dead_zone"], noise=False, seed=1)
        plusargs = [f"periods={sine.PERIODS}", f"period_ns={1e9 * tclk:.9g}", f"vdd={vdd}", f"offset={vdd / 2}",
                    f"amplitude={model.AMPLITUDE}", f"frequency={frequency:.9g}", f"phase={phase:g}"]
        name = f"sine_{int(round(100 * fraction))}_phase_{int(phase)}"
        bits, _ = model.run_model(trial, folder, name, plusargs)
        figures = sine.measure(bits, tclk)
        for key in FIGURES:
            if figures[key] is None:
                raise sine.MeasurementError(f"{key} falls outside the band in {name}")
            collected[key].append(figures[key])
    return collected


def main():
    folder, header, netlist, vdd, temp = blocks.run_environment("build/sine_model", ("VDD", "TEMP"))
    tclk = blocks.clock_period()
    parameters = blocks.model_parameters(header, netlist, folder, vdd, temp, tclk=tclk)
    print(f"dead_zone_mv = {1e3 * parameters['dead_zone']:.4f}")
    print(f"hysteresis_mv = {1e3 * parameters['hysteresis']:.4f}")
    print(f"dead_zone_at_resolution = {int(parameters['dead_zone_at_resolution'])}")
    for fraction in model.DEAD_ZONE_FRACTIONS:
        label = f"dead_zone_{int(round(100 * fraction))}"
        collected = run_phases(parameters, folder, fraction, vdd, tclk)
        three = [PHASES_DEG.index(phase) for phase in THREE_PHASES_DEG]
        for key in FIGURES:
            values = np.array(collected[key])
            print(f"{key}_{label} = {np.median(values[three]):.2f}")
            print(f"{key}_{label}_spread = {np.ptp(values[three]):.2f}")
            print(f"{key}_{label}_twelve = {np.median(values):.2f}")
            print(f"{key}_{label}_twelve_spread = {np.ptp(values):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementError, blocks.MeasurementError, blocks.comparator_runs.MeasurementError,
            sine.MeasurementError) as error:
        print(f"sine_model: {error}", file=sys.stderr)
        sys.exit(1)
