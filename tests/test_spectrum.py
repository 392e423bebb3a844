import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import spectrum  # noqa: E402

FS = 1.024e6
LENGTH = 64000
DISCARD = 2000
FREQUENCY = 400.0
BAND = 3000.0


def tone_in_noise(amplitude, sigma, seed=1, frequency=FREQUENCY):
    time = np.arange(DISCARD + LENGTH) / FS
    noise = np.random.default_rng(seed).normal(0.0, sigma, len(time))
    return amplitude * np.sin(2 * np.pi * frequency * time) + noise


def white_noise_sndr_db(amplitude, sigma, band):
    """Tone power over the share of the noise variance that falls in the band's noise bins."""
    edge = int(np.floor(band * LENGTH / FS))
    noise_bins = (edge - spectrum.LOW_BINS + 1) - (2 * spectrum.LOBE + 1)
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / LENGTH))


def second_order_bits(amplitude, frequency=FREQUENCY):
    """A second-order delta-sigma modulator with one-bit feedback, input in units of full scale."""
    time = np.arange(DISCARD + LENGTH) / FS
    drive = amplitude * np.sin(2 * np.pi * frequency * time)
    bits = np.zeros(len(drive), dtype=int)
    first = second = 0.0
    feedback = -1.0
    for index, value in enumerate(drive):
        first += value - feedback
        second += first - feedback
        feedback = 1.0 if second >= 0 else -1.0
        bits[index] = feedback > 0
    return bits


def sndr(record, band=BAND, frequency=FREQUENCY, bitstream=False):
    return spectrum.sndr_db(record, FS, frequency, band, discard=DISCARD, bitstream=bitstream)


# MEASURED FIGURES
# One record's noise estimate scatters by about 0.46 dB (60 seeds), so each figure is a mean over
# eight fixed seeds.
SEEDS = range(1, 9)


@pytest.mark.parametrize("sigma", [3e-3, 3e-2])
def test_white_noise_gives_the_computed_sndr(sigma):
    measured = np.mean([sndr(tone_in_noise(0.3, sigma, seed)) for seed in SEEDS])
    assert measured == pytest.approx(white_noise_sndr_db(0.3, sigma, BAND), abs=0.5)


def test_half_band_gains_three_db():
    records = [tone_in_noise(0.3, 3e-3, seed) for seed in SEEDS]
    gain = np.mean([sndr(record, band=1500.0) - sndr(record) for record in records])
    expected = white_noise_sndr_db(0.3, 3e-3, 1500.0) - white_noise_sndr_db(0.3, 3e-3, BAND)
    assert expected == pytest.approx(3.16, abs=0.01)
    assert gain == pytest.approx(expected, abs=0.5)


def test_double_amplitude_gives_six_db():
    noise = tone_in_noise(0.0, 3e-3)
    time = np.arange(DISCARD + LENGTH) / FS
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    gain = sndr(0.4 * tone + noise) - sndr(0.2 * tone + noise)
    assert gain == pytest.approx(20 * np.log10(2), abs=0.05)


def test_second_order_bitstream():
    bits = second_order_bits(0.6)
    assert set(np.unique(bits)) == {0, 1}
    assert sndr(bits, bitstream=True) > 70


# TONE AND BAND
def test_tone_off_its_bin_fails():
    with pytest.raises(spectrum.MeasurementError, match="whole bin"):
        sndr(tone_in_noise(0.3, 3e-3, frequency=410.0), frequency=410.0)


def test_tone_that_is_not_the_largest_bin_fails():
    with pytest.raises(spectrum.MeasurementError, match="largest bin"):
        sndr(tone_in_noise(0.3, 3e-3), frequency=800.0)


@pytest.mark.parametrize("band", [3.0, 300.0, 500.0, 600e3, -3000.0])
def test_band_that_misses_the_tone_or_holds_few_bins_fails(band):
    with pytest.raises(spectrum.MeasurementError):
        sndr(tone_in_noise(0.3, 3e-3), band=band)


# RECORDS
@pytest.mark.parametrize("record", [
    None,
    [],
    np.zeros(DISCARD + LENGTH - 1),
    np.zeros(DISCARD + LENGTH + 1),
    np.zeros((2, (DISCARD + LENGTH) // 2)),
    ["1"] * 10 + ["a"] * (DISCARD + LENGTH - 10),
])
def test_missing_or_malformed_record_fails(record):
    with pytest.raises(spectrum.MeasurementError):
        sndr(record)


def test_non_finite_sample_fails():
    record = tone_in_noise(0.3, 3e-3)
    record[DISCARD + 100] = np.nan
    with pytest.raises(spectrum.MeasurementError, match="finite"):
        sndr(record)


@pytest.mark.parametrize("stray", [2, 0.5, -1])
def test_bitstream_with_other_values_fails(stray):
    bits = second_order_bits(0.6).astype(float)
    bits[DISCARD + 7] = stray
    with pytest.raises(spectrum.MeasurementError, match="other than 0 and 1"):
        sndr(bits, bitstream=True)


# BITSTREAM FILES
def test_reads_lines_or_one_line(tmp_path):
    lines = tmp_path / "lines.txt"
    lines.write_text("0\n1\n1\n0\n")
    crlf = tmp_path / "crlf.txt"
    crlf.write_bytes(b"0\r\n1\r\n1\r\n0\r\n")
    single = tmp_path / "single.txt"
    single.write_text("0110")
    for path in (lines, crlf, single):
        assert list(spectrum.read_bits(path)) == [0, 1, 1, 0]


def test_bitstream_file_round_trip(tmp_path):
    bits = second_order_bits(0.6)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    assert sndr(spectrum.read_bits(path), bitstream=True) == pytest.approx(sndr(bits, bitstream=True), abs=1e-9)


@pytest.mark.parametrize("text", ["0\n1\nx\n0\n", "0 1 1 0", "0\n2\n", "", "\n\n", "0,1"])
def test_bitstream_file_with_other_characters_or_no_bits_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_bits(path)


def test_missing_bitstream_file_fails(tmp_path):
    with pytest.raises(spectrum.MeasurementError, match="missing"):
        spectrum.read_bits(tmp_path / "none.txt")


# PEAK AND OVERLOAD
def sweep(levels):
    """SNDR rising 1 dB per dB up to +1 dB, 61 dB there, then falling 10 dB per dB."""
    levels = np.asarray(levels, dtype=float)
    return np.where(levels <= 1.0, 60.0 + levels, 61.0 - 10.0 * (levels - 1.0))


def test_peak_and_overload_of_a_known_sweep():
    levels = [-6.0, -3.0, 0.0, 1.0, 1.5, 2.0, 3.0]
    peak_level, peak, overload = spectrum.peak_and_overload(levels, sweep(levels))
    assert (peak_level, peak) == (1.0, 61.0)
    assert overload == pytest.approx(1.6)


def test_peak_and_overload_in_any_order():
    levels = np.array([3.0, -6.0, 1.5, 0.0, 2.0, 1.0, -3.0])
    assert spectrum.peak_and_overload(levels, sweep(levels)) == pytest.approx((1.0, 61.0, 1.6))
    assert spectrum.peak_and_overload(levels[::-1], sweep(levels)[::-1]) == pytest.approx((1.0, 61.0, 1.6))


def test_overload_takes_the_first_fall_after_the_peak():
    levels = [-10.0, -8.0, 0.0, 1.0, 2.0]
    values = [40.0, 56.0, 58.0, 57.0, 48.0]
    _, _, overload = spectrum.peak_and_overload(levels, values)
    assert overload == pytest.approx(1.0 + 5.0 / 9.0)


def test_no_overload_inside_the_sweep():
    levels = [-6.0, -3.0, 0.0, 1.0]
    assert spectrum.peak_and_overload(levels, sweep(levels)) == (1.0, 61.0, None)
    assert spectrum.peak_and_overload([0.0, 1.0, 2.0], [60.0, 59.0, 56.0])[2] is None


@pytest.mark.parametrize("levels, values", [([0.0, 1.0], [50.0, 51.0]), ([0.0, 1.0, 2.0], [50.0, 51.0]),
                                            ([0.0, 1.0, 2.0], [50.0, np.nan, 40.0]),
                                            ([0.0, 1.0, 1.0], [50.0, 51.0, 40.0]),
                                            ([0.0, "x", 2.0], [50.0, 51.0, 40.0])])
def test_short_or_garbled_sweep_fails(levels, values):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.peak_and_overload(levels, values)
