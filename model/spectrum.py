"""Coherent spectrum and SNDR"""

import numpy as np

CODES = 256
FULL_SCALE_AMPLITUDE = CODES / 2


class RecordError(ValueError):
    """A record that can't give a figure: wrong length, missing or garbled values."""


def check_record(codes, length=None):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise RecordError(f"a record needs at least 8 samples, got shape {record.shape}")
    if length is not None and record.size != length:
        raise RecordError(f"expected {length} samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise RecordError("the record holds values that are not numbers")
    if np.any(record < 0) or np.any(record > CODES - 1) or np.any(record != np.round(record)):
        raise RecordError("the record holds values that are not 8-bit codes")
    return record


def power_spectrum(record):
    """One-sided power of each bin, DC removed, bins 0 to N/2."""
    count = record.size
    spectrum = np.fft.rfft(record - record.mean()) / count
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes, signal_bin, length=None):
    """SNDR of a coherent record whose tone lies exactly in signal_bin."""
    record = check_record(codes, length)
    power = power_spectrum(record)
    if not 0 < signal_bin < power.size:
        raise RecordError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or signal < rest:
        raise RecordError(f"no tone stands in bin {signal_bin}")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def tone(codes, signal_bin, phase=0.0):
    """Amplitude (codes) and sign of the tone against the stimulus sin(2 pi bin n / N + phase)."""
    record = check_record(codes)
    count = record.size
    angle = 2 * np.pi * signal_bin * np.arange(count) / count + phase
    in_phase = 2 * np.mean((record - record.mean()) * np.sin(angle))
    quadrature = 2 * np.mean((record - record.mean()) * np.cos(angle))
    amplitude = float(np.hypot(in_phase, quadrature))
    if amplitude == 0:
        raise RecordError(f"no tone stands in bin {signal_bin}")
    return amplitude, float(np.sign(in_phase) if abs(in_phase) >= abs(quadrature) else 0.0)


def range_fraction(codes, signal_bin, input_amplitude, phase=0.0, nominal_range=1.6):
    """Converter range as a fraction of nominal, from the tone's size against the input's.

    The input must be a sine of peak input_amplitude (volts, differential) with the stated phase at
    sample 0. A tone of the wrong sign means the code falls as the input rises, which is an error.
    """
    amplitude, sign = tone(codes, signal_bin, phase)
    if sign <= 0:
        raise RecordError("the tone is inverted or out of phase with the input")
    lsb = input_amplitude / amplitude
    return float(lsb * CODES / nominal_range)


def spur_dbfs(codes, bins):
    """Largest power among the given bins, relative to a full-scale sine."""
    record = check_record(codes)
    power = power_spectrum(record)
    bins = [int(b) for b in bins]
    if not bins or min(bins) < 1 or max(bins) >= power.size:
        raise RecordError("spur bins must lie between 1 and N/2")
    full_scale = FULL_SCALE_AMPLITUDE ** 2 / 2
    worst = max(power[b] for b in bins)
    return float(10 * np.log10(max(worst, 1e-30) / full_scale))
