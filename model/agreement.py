#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import density  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DENSITY = ROOT / "benches" / "density.sp"
TCLK_NS = 1e9 * blocks.FULL_RATE_TCLK


class MeasurementError(Exception):
    pass


def transistor_deck(header, netlist, input_fraction):
    """The density bench's deck on the sign-off run's cells."""
    deck = DENSITY.read_text()
    for line in (".include ../spice/psdm_core.spice", ".include density_loop.inc", ".include density_measure.inc"):
        if line not in deck:
            raise MeasurementError(f"the density deck no longer has the line '{line}'")
    if "window_v1_start" not in deck:
        raise MeasurementError("the density deck no longer reads V1 and V2 at the window's ends")
    deck = deck.replace(".include ../spice/psdm_core.spice",
                        f".include {header}\n.include {netlist}\n.include {blocks.CORE}")
    deck = deck.replace(".include density_loop.inc", f".include {DENSITY.parent / 'density_loop.inc'}")
    deck = deck.replace(".include density_measure.inc", f".include {DENSITY.parent / 'density_measure.inc'}")
    deck = re.sub(r"^\.param vdd=\S+$", "", deck, flags=re.MULTILINE)
    deck = re.sub(r"^\.param input_fraction=\S+$", f".param input_fraction={input_fraction}", deck,
                  flags=re.MULTILINE)
    return deck.replace(".control\n", ".control\nset num_threads=1\n", 1)


def density_run_of_this_signoff_run(folder, header, netlist):
    """The density bench's finished run of the same corner and input in the same sign-off run, or None.

    signoff keeps each bench's runs side by side (spec/BENCH/RUN), and the density rows run the very
    deck that this bench would run, on the same cells and corner. Its run is taken only when it has
    ended (its post printed the error), printed no error, and holds the same cells and the same
    corner header line for line; otherwise this bench runs the deck itself.
    """
    sibling = Path(folder).resolve().parent.parent / "density" / Path(folder).name
    paths = {name: sibling / name for name in ("post.log", "run.log", "run.sp", "cells.spice", "density.txt")}
    if not all(path.is_file() for path in paths.values()):
        return None
    if not re.search(r"^error = \S+$", paths["post.log"].read_text(), re.MULTILINE):
        return None
    output = paths["run.log"].read_text()
    if re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        return None
    # The first line of each file names its bench; the rest must agree.
    if paths["cells.spice"].read_text().splitlines()[1:] != Path(netlist).read_text().splitlines()[1:]:
        return None
    corner = Path(header).read_text().splitlines()[1:]
    deck = paths["run.sp"].read_text().splitlines()
    if deck[1:1 + len(corner)] != corner or deck[1 + len(corner):2 + len(corner)] != [".include cells.spice"]:
        return None
    return sibling, output


def triangular_density(bits):
    """Ones density under a triangular (sinc squared) weighting of the window."""
    count = len(bits)
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index).astype(float)
    return float(np.dot(weights, bits) / weights.sum())


def window_terms(parameters, start, end, vdd, counted):
    """Change of C1 and C2 charge across the window, in units of the density."""
    scale = parameters["c_fb"] * vdd * counted
    return (parameters["c1"] * (end[0] - start[0]) / scale, parameters["c2"] * (end[1] - start[1]) / scale)


def model_window(output):
    found = {int(edge): (float(v1), float(v2)) for edge, v1, v2 in
             re.findall(r"^window (\d+) v1 = (\S+) v2 = (\S+)$", output, re.MULTILINE)}
    edges = (density.DISCARD, density.DISCARD + density.COUNTED)
    if sorted(found) != list(edges):
        raise MeasurementError("the model did not write V1 and V2 at both ends of the window")
    return found[edges[0]], found[edges[1]]


def main():
    folder, header, netlist, vdd, temp, input_fraction = blocks.run_environment(
        "build/agreement", ("VDD", "TEMP", "INPUT_FRACTION"))
    level = input_fraction * vdd
    if blocks.clock_period() != blocks.FULL_RATE_TCLK:
        raise MeasurementError("the agreement bench runs the density deck at the full-rate clock alone")

    # BLOCK RUNS
    # The settling sweep takes the centred levels and the DC input, so that the fit passes through
    # the level in use and the last period ends with FB at each rail at some level.
    parameters = blocks.model_parameters(header, netlist, folder, vdd, temp,
                                         levels=blocks.centred_levels(vdd) + [round(level, 6)])

    # TRANSISTORS
    # The density bench's run of this corner and input serves when this sign-off run holds it.
    reused = density_run_of_this_signoff_run(folder, header, netlist)
    if reused:
        source, output = reused
        print(f"transistor run: the density bench's, {source}")
    else:
        source = folder
        output = blocks.run_deck(transistor_deck(header, netlist, input_fraction), folder, "transistors")
        print("transistor run: this bench's own")
    columns = density.read_columns(source / "density.txt", ("time",) + density.COLUMNS)
    density.check_start(columns["start_v1"][0], columns["start_v2"][0], columns["start_vref"][0])
    supply = float(np.median(columns["v(bench_vdd)"]))
    transistor_bits = density.decisions(columns["time"], columns["v(clk_src)"], columns["v(dout)"], supply)
    edges = (density.DISCARD, density.DISCARD + density.COUNTED)
    transistor_start = tuple(blocks.printed(output, f"window_{name}_start") for name in ("v1", "v2"))
    transistor_end = tuple(blocks.printed(output, f"window_{name}_end") for name in ("v1", "v2"))
    if abs(float(np.median(columns["v(vin_src)"])) / supply - input_fraction) > 1e-6:
        raise MeasurementError("the transistor run's VIN is not the bench's input fraction")

    # MODEL, NOISE OFF
    model_bits, model_output = model.run_model(
        dict(parameters, noise=False), folder, "dc",
        [f"periods={len(transistor_bits)}", f"period_ns={TCLK_NS:.9g}", f"vdd={vdd}", f"offset={level}", "amplitude=0",
         f"window_start={edges[0]}", f"window_end={edges[1]}"])
    model_start, model_end = model_window(model_output)

    # COMPARISON
    counted = slice(density.DISCARD, density.DISCARD + density.COUNTED)
    shown = density.SHOWN
    print(f"transistor first {shown} decisions: " + " ".join(map(str, transistor_bits[:shown])))
    print(f"model first {shown} decisions: " + " ".join(str(int(bit)) for bit in model_bits[:shown]))
    first_difference = next((index for index in range(len(transistor_bits))
                             if transistor_bits[index] != model_bits[index]), len(transistor_bits))
    print(f"first_difference = {first_difference}")
    transistor_density = density.ones_density(transistor_bits)
    model_density = density.ones_density(np.asarray(model_bits))
    print(f"density_transistors = {transistor_density:.6f}")
    print(f"density_model = {model_density:.6f}")
    weighted_gap = abs(triangular_density(np.asarray(model_bits)[counted])
                       - triangular_density(transistor_bits[counted]))
    print(f"weighted_gap = {weighted_gap:.6f}")
    for name, start, end in (("transistors", transistor_start, transistor_end), ("model", model_start, model_end)):
        c1_term, c2_term = window_terms(parameters, start, end, vdd, density.COUNTED)
        print(f"window_c1_{name} = {c1_term:.6f}")
        print(f"window_c2_{name} = {c2_term:.6f}")
    print(f"density_gap = {abs(model_density - transistor_density):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, blocks.MeasurementError, blocks.comparator_runs.MeasurementError,
            density.MeasurementError, model.MeasurementError, spectrum.MeasurementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
