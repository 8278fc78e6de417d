import numpy as np
import pytest

from adcmeasure import linearity

BITS = 4


def ramp(widths, hits_per_lsb=100, over=3):
    """Codes of a ramp across a converter whose inner codes have the given
    widths in LSB, with `over` LSB of overdrive at each end."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    span = edges[-1]
    levels = np.arange(-over * hits_per_lsb, (span + over) * hits_per_lsb) / hits_per_lsb + 0.5 / hits_per_lsb
    return np.searchsorted(edges, levels, side="right")


def test_ideal_ramp_has_no_dnl():
    dnl, inl = linearity.dnl_inl(ramp([1.0] * 14), BITS)
    assert np.allclose(dnl, 0.0)
    assert np.allclose(inl, 0.0)


def test_wide_and_narrow_code():
    widths = [1.0] * 14
    widths[4] = 1.5
    widths[9] = 0.5
    dnl, inl = linearity.dnl_inl(ramp(widths), BITS)
    # codes 5 and 10 are entries 4 and 9
    assert dnl[4] == pytest.approx(0.5, abs=0.011)
    assert dnl[9] == pytest.approx(-0.5, abs=0.011)
    assert inl[6] == pytest.approx(0.5, abs=0.02)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_missing_code_reads_minus_one():
    widths = [1.0] * 14
    widths[6] = 0.0
    widths[7] = 2.0
    dnl, _ = linearity.dnl_inl(ramp(widths), BITS)
    assert dnl[6] == pytest.approx(-1.0)
    assert dnl[7] == pytest.approx(1.0, abs=0.011)


@pytest.mark.parametrize("values,expected", [([0.3, -0.7, 0.5], -0.7), ([0.7, -0.3, 0.5], 0.7),
                                             ([-0.5, 0.6], 0.6), ([0.6, -0.5], 0.6)])
def test_largest_keeps_sign_in_either_order(values, expected):
    assert linearity.largest(values) == expected


def test_ramp_short_of_an_end_fails():
    codes = ramp([1.0] * 14)
    with pytest.raises(ValueError):
        linearity.dnl_inl(codes[codes < 15], BITS)


def test_code_out_of_range_fails():
    codes = ramp([1.0] * 14)
    codes[10] = 16
    with pytest.raises(ValueError):
        linearity.dnl_inl(codes, BITS)


def test_too_few_hits_fail():
    with pytest.raises(ValueError):
        linearity.dnl_inl(ramp([1.0] * 14, hits_per_lsb=4), BITS)


def test_garbled_and_empty_records_fail():
    with pytest.raises(ValueError):
        linearity.dnl_inl([], BITS)
    with pytest.raises(ValueError):
        linearity.dnl_inl([1, 2.5, 3], BITS)
    with pytest.raises(ValueError):
        linearity.largest([])
