"""Spectrum and SNDR measurement tests"""

import numpy as np
import pytest

from model import spectrum
from model.spectrum import RecordError

COUNT = 128


def quantized_sine(amplitude, signal_bin=9, noise=0.0, seed=1, phase=0.0, range_fraction=1.0):
    """Codes of an ideal 8-bit converter of the given range for a sine of peak amplitude volts."""
    rng = np.random.default_rng(seed)
    n = np.arange(COUNT)
    volts = amplitude * np.sin(2 * np.pi * signal_bin * n / COUNT + phase) + noise * rng.standard_normal(COUNT)
    lsb = 1.6 * range_fraction / 256
    return np.clip(np.floor((volts + 0.8 * range_fraction) / lsb), 0, 255).astype(int)


def test_full_scale_quantization_only():
    # Print the figure so a run shows it
    value = spectrum.sndr_db(quantized_sine(0.8 - 1e-9), 9, COUNT)
    print(f"ideal 8-bit full scale: {value:.2f} dB")
    assert 49.0 < value < 51.0


def test_known_noise_level():
    # Use a long record so the estimate scatters by well under the 3 dB of a factor-2 slip
    sigma_lsb = 4.0
    lsb = 1.6 / 256
    amplitude = 0.5
    count = 8192
    rng = np.random.default_rng(7)
    n = np.arange(count)
    volts = amplitude * np.sin(2 * np.pi * 301 * n / count) + sigma_lsb * lsb * rng.standard_normal(count)
    codes = np.clip(np.floor((volts + 0.8) / lsb), 0, 255)
    expected = 10 * np.log10((amplitude / lsb) ** 2 / 2 / (sigma_lsb ** 2 + 1 / 12))
    value = spectrum.sndr_db(codes, 301, count)
    print(f"noise {sigma_lsb} LSB: {value:.2f} dB, expected {expected:.2f} dB")
    assert abs(value - expected) < 0.4


def test_half_amplitude_costs_six_db():
    lsb = 1.6 / 256
    full = spectrum.sndr_db(quantized_sine(0.6, noise=4 * lsb, seed=3), 9)
    half = spectrum.sndr_db(quantized_sine(0.3, noise=4 * lsb, seed=3), 9)
    assert 4.5 < full - half < 7.5


def test_tone_in_another_bin_is_refused():
    with pytest.raises(RecordError):
        spectrum.sndr_db(quantized_sine(0.5, signal_bin=9), 10, COUNT)


def test_range_fraction_known_answer():
    codes = quantized_sine(0.7, range_fraction=0.99)
    value = spectrum.range_fraction(codes, 9, 0.7)
    assert abs(value - 0.99) < 0.004


def test_range_fraction_catches_inverted_codes():
    codes = 255 - quantized_sine(0.7)
    with pytest.raises(RecordError):
        spectrum.range_fraction(codes, 9, 0.7)


@pytest.mark.parametrize("record", [
    np.arange(100) % 256,
    [float("nan")] * COUNT,
    [300] * COUNT,
    [1.5] * COUNT,
    [],
])
def test_garbled_records_fail(record):
    with pytest.raises(RecordError):
        spectrum.sndr_db(record, 9, COUNT)


def test_spur_picks_largest_in_either_order():
    n = np.arange(4096)
    record = 128 + 100 * np.sin(2 * np.pi * 9 * n / 4096) + 0.5 * np.sin(2 * np.pi * 128 * n / 4096) \
        + 0.2 * np.sin(2 * np.pi * 256 * n / 4096)
    codes = np.round(record)
    first = spectrum.spur_dbfs(codes, [128, 256])
    second = spectrum.spur_dbfs(codes, [256, 128])
    expected = 20 * np.log10(0.5 / 128)
    assert first == second
    assert abs(first - expected) < 1.5
