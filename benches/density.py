#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

DISCARD = 64
COUNTED = 256
SHOWN = 16
COLUMNS = ("v(clk_src)", "v(dout_low)", "v(dout_high)", "v(vin_src_low)", "v(vin_src_high)", "v(bench_vdd)")


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} has rows of unequal length or values that are not finite")
    return {name: table[:, header.index(name)] for name in header}


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated between samples."""
    below = clock[:-1] < threshold
    above = clock[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, clock, data, supply):
    """The comparator's decision of each period, read at the next rising clock edge.

    The first edge starts the first period, so it reads no decision. A level
    within a quarter of the supply from mid-supply is not a decision.
    """
    edges = rising_edges(time, clock, supply / 2)
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    levels = np.interp(edges[1:], time, data)
    unclear = np.abs(levels - supply / 2) < supply / 4
    if np.any(unclear):
        first = int(np.argmax(unclear))
        raise MeasurementError(f"decision {first} reads {levels[first]:.3f} V, no logic level")
    return (levels > supply / 2).astype(int)


def ones_density(bits, discard=DISCARD, counted=COUNTED):
    if len(bits) != discard + counted:
        raise MeasurementError(f"{len(bits)} decisions, where the run should give {discard + counted}")
    return float(np.mean(bits[discard:discard + counted]))


def worst_error(pairs):
    """The largest distance of a density from its input, over (density, input/VDD) pairs."""
    if not pairs:
        raise MeasurementError("no density to judge")
    return max(abs(density - target) for density, target in pairs)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    columns = read_columns(folder / "density.txt", ("time",) + COLUMNS)
    time, clock = columns["time"], columns["v(clk_src)"]
    supply = float(np.median(columns["v(bench_vdd)"]))
    pairs = []
    for side in ("low", "high"):
        bits = decisions(time, clock, columns[f"v(dout_{side})"], supply)
        density = ones_density(bits)
        target = float(np.median(columns[f"v(vin_src_{side})"])) / supply
        pairs.append((density, target))
        print(f"density_{side} = {density:.6f}")
        print(f"decisions_{side} = " + " ".join(str(bit) for bit in bits[:SHOWN]))
    print(f"error = {worst_error(pairs):.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"density: {error}", file=sys.stderr)
        sys.exit(1)
