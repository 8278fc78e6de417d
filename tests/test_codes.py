import pytest

from adcmeasure import codes


def test_ideal_code_at_the_dc_inputs():
    assert codes.ideal_code(0.25) == 512
    assert codes.ideal_code(-499.75) == 12
    assert codes.ideal_code(499.25) == 1011


def test_ideal_code_either_side_of_an_edge():
    # the edge of code 512 lies at -0.25 LSB
    assert codes.ideal_code(-0.26) == 511
    assert codes.ideal_code(-0.24) == 512
    assert codes.ideal_code(0.74) == 512
    assert codes.ideal_code(0.76) == 513


def test_ideal_code_clamps():
    assert codes.ideal_code(-600) == 0
    assert codes.ideal_code(600) == 1023


def test_code_error_sign_and_size():
    assert codes.code_error_lsb(512, 0.25) == 0.0
    assert codes.code_error_lsb(513, 0.25) == 1.0
    assert codes.code_error_lsb(510, 0.25) == -2.0
    assert codes.code_error_lsb(12, -499.75) == 0.0
    assert codes.code_error_lsb(14, -499.75) == 2.0


def test_code_from_levels_msb_first():
    low, high = 0.05, 1.15
    assert codes.code_from_levels([high] + [low] * 9, 1.2) == 512
    assert codes.code_from_levels([low] * 9 + [high], 1.2) == 1
    assert codes.code_from_levels([high, low] * 5, 1.2) == 0b1010101010


def test_code_from_levels_refuses_a_mid_rail_bit():
    with pytest.raises(ValueError):
        codes.code_from_levels([0.6] + [0.0] * 9, 1.2)


def test_code_from_levels_refuses_a_short_word():
    with pytest.raises(ValueError):
        codes.code_from_levels([0.0] * 9, 1.2)
