from pathlib import Path

import numpy as np

LENGTH = 64000
LOW_BINS = 3          # DC and the two bins the window spreads it into
LOBE = 1              # Hann main lobe, bins either side of the tone
BIN_TOLERANCE = 1e-6
MIN_NOISE_BINS = 32


class MeasurementError(Exception):
    pass


def read_bits(path):
    """A bitstream written as '0' and '1' characters, on one line or a line each."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace").replace("\r\n", "\n")
    for number, line in enumerate(text.split("\n"), start=1):
        stray = line.strip("01")
        if stray:
            raise MeasurementError(f"{path} line {number} holds {stray[0]!r}, not a bit")
    digits = text.replace("\n", "")
    if not digits:
        raise MeasurementError(f"{path} holds no bits")
    return np.frombuffer(digits.encode("ascii"), dtype=np.uint8).astype(np.int8) - ord("0")


def record_samples(record, discard, length, bitstream):
    """The samples after the discarded ones, checked for length and content."""
    if record is None:
        raise MeasurementError("there is no record")
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record is not numeric: {error}") from None
    if values.ndim != 1:
        raise MeasurementError(f"the record has {values.ndim} dimensions, not one")
    if discard < 0 or len(values) != discard + length:
        raise MeasurementError(f"the record holds {len(values)} samples, where {discard} discarded and "
                               f"{length} analysed make {discard + length}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds values that are not finite")
    if bitstream and not np.all((values == 0) | (values == 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return values[discard:]


def tone_bin(fs, f_signal, length):
    position = f_signal * length / fs
    nearest = int(round(position))
    if abs(position - nearest) > BIN_TOLERANCE:
        raise MeasurementError(f"{f_signal} Hz falls on bin {position:.4f} of {length}, not on a whole bin")
    return nearest


def band_edge_bin(fs, band, length):
    if not 0 < band <= fs / 2:
        raise MeasurementError(f"the band of {band} Hz is not between 0 and {fs / 2} Hz")
    return int(np.floor(band * length / fs + BIN_TOLERANCE))


def power_spectrum(samples):
    """Periodic Hann window, so a tone on a whole bin spreads into its two neighbours alone."""
    length = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    return np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2


def tone_analysis(record, fs, f_signal, band, discard=0, length=LENGTH, bitstream=True, low_bins=LOW_BINS,
                  min_noise_bins=MIN_NOISE_BINS):
    """SNDR, the second and third harmonics and the in-band noise without them, all against the tone.

    The tone is the power in its main lobe. Everything else from bin low_bins to the band edge is
    noise and distortion; a harmonic is the power in the main lobe of its own bin, and is None where
    that lobe leaves the band. The noise is what is left without the harmonics, and the floor is its
    mean power in a lobe's width of bins. A bitstream must hold only 0 and 1; bitstream=False takes any finite
    samples. The figures are in dB (dBc for the harmonics and the noise).
    """
    samples = record_samples(record, discard, length, bitstream)
    tone = tone_bin(fs, f_signal, length)
    edge = band_edge_bin(fs, band, length)
    if tone - LOBE < low_bins or tone + LOBE > edge:
        raise MeasurementError(f"the tone's bins {tone - LOBE} to {tone + LOBE} are not inside bins {low_bins} to {edge}")
    noise_bins = (edge - low_bins + 1) - (2 * LOBE + 1)
    if noise_bins < min_noise_bins:
        raise MeasurementError(f"the band holds {noise_bins} noise bins, fewer than {min_noise_bins}")

    power = power_spectrum(samples)
    in_band = power[low_bins:edge + 1]
    largest = low_bins + int(np.argmax(in_band))
    if largest != tone:
        raise MeasurementError(f"the largest bin in the band is {largest}, not the tone's bin {tone}")
    lobe = np.zeros(len(power), dtype=bool)
    lobe[tone - LOBE:tone + LOBE + 1] = True
    band_bins = np.zeros(len(power), dtype=bool)
    band_bins[low_bins:edge + 1] = True
    signal = float(np.sum(power[lobe]))
    noise = float(np.sum(power[band_bins & ~lobe]))
    if not noise > 0:
        raise MeasurementError("the band holds no noise or distortion")

    result = {"sndr_db": 10 * np.log10(signal / noise)}
    remaining = band_bins & ~lobe
    for order in (2, 3):
        centre = order * tone
        if centre + LOBE > edge:
            result[f"hd{order}_dbc"] = None
            continue
        harmonic = np.zeros(len(power), dtype=bool)
        harmonic[centre - LOBE:centre + LOBE + 1] = True
        result[f"hd{order}_dbc"] = 10 * np.log10(max(float(np.sum(power[harmonic])), 1e-300) / signal)
        remaining &= ~harmonic
    rest = float(np.sum(power[remaining]))
    if not rest > 0:
        raise MeasurementError("the band holds no noise besides the harmonics")
    result["noise_dbc"] = 10 * np.log10(rest / signal)
    # What the noise alone puts into a lobe as wide as a harmonic's: a harmonic near it is not resolved.
    result["floor_dbc"] = 10 * np.log10(rest / int(np.sum(remaining)) * (2 * LOBE + 1) / signal)
    return result


def sndr_db(record, fs, f_signal, band, discard=0, length=LENGTH, bitstream=True):
    """Tone power in its main lobe over all other power from bin LOW_BINS to the band edge.

    A bitstream must hold only 0 and 1; bitstream=False takes any finite samples.
    """
    return tone_analysis(record, fs, f_signal, band, discard, length, bitstream)["sndr_db"]


def peak_and_overload(levels_db, sndr_values_db, drop_db=6.0):
    """Level of the highest SNDR, that SNDR, and the overload level, all from one amplitude sweep.

    The overload level is the first level above the peak at which SNDR has fallen drop_db below
    it, interpolated linearly between sweep points. It is None when SNDR stays within drop_db of
    the peak up to the sweep's last level.
    """
    try:
        levels = np.asarray(levels_db, dtype=float)
        values = np.asarray(sndr_values_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the sweep is not numeric: {error}") from None
    if levels.ndim != 1 or levels.shape != values.shape or len(levels) < 3:
        raise MeasurementError(f"the sweep holds {levels.size} levels and {values.size} SNDR values, "
                               "where at least three pairs were expected")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasurementError("the sweep holds values that are not finite")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) == 0):
        raise MeasurementError("the sweep holds one level twice")
    peak = int(np.argmax(values))
    target = values[peak] - drop_db
    for index in range(peak + 1, len(levels)):
        if values[index] <= target:
            share = (values[index - 1] - target) / (values[index - 1] - values[index])
            return levels[peak], values[peak], levels[index - 1] + share * (levels[index] - levels[index - 1])
    return levels[peak], values[peak], None
