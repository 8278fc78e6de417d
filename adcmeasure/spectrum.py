"""Spectral figures of coherently sampled records."""

import numpy as np


def power_bins(samples):
    """Power of each FFT bin, mean removed and DC zeroed; fails on a bad record."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a value that is not finite")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    if power.max() <= 0.0:
        raise ValueError("record has no signal")
    return power


def fundamental_bin(samples):
    return int(np.argmax(power_bins(samples)))


def sfdr_db(samples):
    """Fundamental over the largest other bin, DC left out. No window: the
    record must hold a whole number of input cycles."""
    power = power_bins(samples)
    fund = int(np.argmax(power))
    spurs = np.delete(power, [0, fund])
    largest = spurs.max()
    if largest <= 0.0:
        return float("inf")
    return float(10.0 * np.log10(power[fund] / largest))


def sndr_db(samples):
    """Fundamental over the sum of every other bin, DC left out."""
    power = power_bins(samples)
    fund = int(np.argmax(power))
    rest = power.sum() - power[fund]
    if rest <= 0.0:
        return float("inf")
    return float(10.0 * np.log10(power[fund] / rest))
