"""DNL and INL from the code density of a ramp that overdrives both ends."""

import numpy as np


def code_density(codes, bits):
    """Hits of every code; fails on a code outside the range or a short record."""
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("need a one-dimensional record of codes")
    if not np.all(np.equal(np.mod(record, 1), 0)):
        raise ValueError("record holds a code that is not a whole number")
    record = record.astype(int)
    top = (1 << bits) - 1
    if record.min() < 0 or record.max() > top:
        raise ValueError(f"record holds a code outside 0 to {top}")
    return np.bincount(record, minlength=top + 1)


def dnl_inl(codes, bits, least_hits=8):
    """DNL and INL in LSB of codes 1 to 2^bits - 2. The end codes are open bins,
    so the ramp must reach past them, and the mean width comes from the inner
    codes alone. INL is the end-point sum of the DNL up to each code's upper
    transition."""
    hits = code_density(codes, bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean < least_hits:
        raise ValueError(f"only {mean:.1f} hits a code on average, {least_hits} needed")
    dnl = inner / mean - 1.0
    inl = np.cumsum(dnl)
    return dnl, inl


def largest(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[int(np.argmax(np.abs(values)))])
