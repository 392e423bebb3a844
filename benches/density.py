#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

DISCARD = 64
COUNTED = 256
SHOWN = 16
START_TOLERANCE = 1e-3
COLUMNS = ("v(clk_src)", "v(dout)", "v(vin_src)", "v(bench_vdd)", "start_v1", "start_v2", "start_vref")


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


def read_named_values(path, names, extra_allowed=False):
    """Numbers that a deck echoed as 'name value' lines, each of the names once.

    A name outside names is refused unless extra_allowed, and a missing one always is.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] in values or not (extra_allowed or words[0] in names):
            raise MeasurementError(f"{path}: can't read '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: '{words[1]}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    return values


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


def check_start(v1, v2, reference, tolerance=START_TOLERANCE):
    """V1 and V2 must start at VREF, or the run is not the specified one."""
    for name, level in (("V1", v1), ("V2", v2)):
        if not abs(level - reference) <= tolerance:
            raise MeasurementError(f"{name} starts at {level:.6f} V, {1e3 * (level - reference):+.3f} mV from VREF")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    columns = read_columns(folder / "density.txt", ("time",) + COLUMNS)
    check_start(columns["start_v1"][0], columns["start_v2"][0], columns["start_vref"][0])
    time, clock = columns["time"], columns["v(clk_src)"]
    supply = float(np.median(columns["v(bench_vdd)"]))
    bits = decisions(time, clock, columns["v(dout)"], supply)
    density = ones_density(bits)
    target = float(np.median(columns["v(vin_src)"])) / supply
    print(f"density = {density:.6f}")
    print(f"input_fraction = {target:.6f}")
    print(f"first {SHOWN} decisions: " + " ".join(str(bit) for bit in bits[:SHOWN]))
    print(f"error = {abs(density - target):.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"density: {error}", file=sys.stderr)
        sys.exit(1)
