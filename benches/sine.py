#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import spectrum  # noqa: E402
from density import MeasurementError, decisions, read_columns, read_named_values  # noqa: E402

# RECORD
# 400 Hz falls on bin 3 of 7680 periods at 1.024 MHz. Its lobe takes bins 2 to 4, so only DC and
# the bin that the window spreads it into are left out below it, and the 3 kHz band ends at bin 22,
# which leaves 18 bins of noise and distortion.
PERIODS = 7744
DISCARD = 64
COUNTED = 7680
LOW_BINS = 2
MIN_NOISE_BINS = 16
FULL_RATE_PERIOD = 976.5625e-9


def plan(tclk):
    """Sample rate, tone and band in Hz for a clock period in s, as the model bench scales them."""
    scale = FULL_RATE_PERIOD / tclk
    return 1 / tclk, 400.0 * scale, 3000.0 * scale


def measure(bits, tclk):
    """SNDR, HD2, HD3 and the noise without them, in dB and dBc, of a record of PERIODS decisions."""
    if len(bits) != PERIODS:
        raise MeasurementError(f"{len(bits)} decisions, where the record holds {PERIODS}")
    sample_rate, frequency, band = plan(tclk)
    try:
        return spectrum.tone_analysis(bits, sample_rate, frequency, band, discard=DISCARD, length=COUNTED,
                                      low_bins=LOW_BINS, min_noise_bins=MIN_NOISE_BINS)
    except spectrum.MeasurementError as error:
        raise MeasurementError(str(error)) from None


def read_run(path):
    """The supply and the clock period that the deck ran at, written as 'name value' lines."""
    values = read_named_values(path, ("supply", "tclk"))
    return values["supply"], values["tclk"]


def format_figures(figures):
    lines = []
    for name in ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbc"):
        value = figures[name]
        if value is None:
            raise MeasurementError(f"{name} falls outside the band")
        lines.append(f"{name} = {value:.2f}")
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    supply, tclk = read_run(folder / "sine_run.txt")
    columns = read_columns(folder / "sine.txt", ("time", "v(clk_src)", "v(dout)"))
    bits = decisions(columns["time"], columns["v(clk_src)"], columns["v(dout)"], supply)
    (folder / "sine_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    print(f"decisions = {len(bits)}")
    print(f"ones_density = {np.mean(bits[DISCARD:]):.6f}")
    for line in format_figures(measure(bits, tclk)):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"sine: {error}", file=sys.stderr)
        sys.exit(1)
