import math

import numpy as np
import pytest

from adcmeasure import spectrum

N = 64
CYCLES = 31


def tone(bin_index, amplitude):
    n = np.arange(N)
    return amplitude * np.sin(2 * np.pi * bin_index * n / N + 0.3)


def test_third_harmonic_at_minus_70_dbc():
    # the third harmonic of bin 31 folds to bin 29
    record = tone(CYCLES, 0.6) + tone(3 * CYCLES % N, 0.6 * 10 ** (-70 / 20))
    assert spectrum.fundamental_bin(record) == CYCLES
    assert spectrum.sfdr_db(record) == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("first,second", [(-60.0, -66.0), (-66.0, -60.0)])
def test_sfdr_takes_the_largest_spur_in_either_order(first, second):
    record = tone(CYCLES, 0.6) + tone(5, 0.6 * 10 ** (first / 20)) + tone(11, 0.6 * 10 ** (second / 20))
    assert spectrum.sfdr_db(record) == pytest.approx(60.0, abs=0.01)


def test_sndr_adds_every_spur():
    record = tone(CYCLES, 0.6) + tone(5, 0.6e-3) + tone(11, 0.6 * 10 ** (-66 / 20))
    expected = -10 * math.log10(10 ** -6 + 10 ** -6.6)
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=0.01)


def test_dc_offset_is_not_a_spur():
    record = tone(CYCLES, 0.6) + 0.3 + tone(7, 0.6e-3)
    assert spectrum.sfdr_db(record) == pytest.approx(60.0, abs=0.01)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        spectrum.sfdr_db([0.1, 0.2])
    with pytest.raises(ValueError):
        spectrum.sfdr_db([float("nan")] * N)
    with pytest.raises(ValueError):
        spectrum.sfdr_db([0.5] * N)
