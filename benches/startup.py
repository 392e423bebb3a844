#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from density import MeasurementError, decisions, read_columns, read_named_values

WINDOW = 256
TOLERANCE = 0.02
HELD_WINDOWS = 256        # windows that must follow the figure, all held, for the record to show it
START_TOLERANCE = 1e-3
SHOWN = 16
COLUMNS = ("v(clk_src)", "v(dout)", "v(vin_src)", "v(bench_vdd)")
EMPTY_NETS = ("v1", "v2", "plate_in", "plate_fb", "plate_r2")


def read_start(path):
    """Start voltages, written by the deck as 'net value' lines."""
    return read_named_values(path, EMPTY_NETS + ("vref",), extra_allowed=True)


def check_empty_start(start, supply, tolerance=START_TOLERANCE):
    """The capacitors must start at VSS and VREF at mid-supply, or the run is not the specified one."""
    for name in EMPTY_NETS:
        if not abs(start[name]) <= tolerance:
            raise MeasurementError(f"{name} starts at {start[name]:.6f} V, not at VSS")
    if not abs(start["vref"] - supply / 2) <= tolerance:
        raise MeasurementError(f"VREF starts at {start['vref']:.6f} V, not at mid-supply")


def window_errors(bits, target, window=WINDOW):
    """Distance from target of the ones density of every window, by its first period."""
    bits = np.asarray(bits)
    if len(bits) < window:
        raise MeasurementError(f"{len(bits)} decisions, fewer than one window of {window}")
    sums = np.concatenate(([0], np.cumsum(bits)))
    return np.abs((sums[window:] - sums[:-window]) / window - target)


def settling_period(bits, target, window=WINDOW, tolerance=TOLERANCE, held=HELD_WINDOWS):
    """The first period from which every window of the record holds within tolerance.

    Periods count from zero at the first decision, so the figure is also the number of periods
    that pass before a window that holds begins. At least `held` windows must follow it, or the
    record is too short to show that the density stays.
    """
    errors = window_errors(bits, target, window)
    failing = np.nonzero(errors > tolerance)[0]
    first = int(failing[-1]) + 1 if len(failing) else 0
    if len(errors) - first < held:
        raise MeasurementError(f"the windows hold from period {first}, which leaves {len(errors) - first} "
                               f"windows in a record of {len(bits)} decisions, fewer than {held}")
    return first, float(np.max(errors[first:]))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    columns = read_columns(folder / "startup.txt", ("time",) + COLUMNS)
    supply = float(np.median(columns["v(bench_vdd)"]))
    check_empty_start(read_start(folder / "startup_start.txt"), supply)
    target = float(np.median(columns["v(vin_src)"])) / supply
    bits = decisions(columns["time"], columns["v(clk_src)"], columns["v(dout)"], supply)
    first, worst = settling_period(bits, target)

    # The bit file keeps the decisions, and the waveform is dropped for its size.
    (folder / "startup_bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    (folder / "startup.txt").unlink()

    print(f"input_fraction = {target:.6f}")
    print(f"decisions = {len(bits)}")
    print(f"first {SHOWN} decisions: " + " ".join(str(bit) for bit in bits[:SHOWN]))
    print(f"held_window_error = {worst:.6f}")
    print(f"last_window_error = {window_errors(bits, target)[-1]:.6f}")
    print(f"settled_window_end = {first + WINDOW}")
    print(f"startup_periods = {first}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
