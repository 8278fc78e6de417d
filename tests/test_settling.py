import pytest

from adcmeasure import settling


def test_settle_error_in_millivolts():
    times = [0.0, 100e-9, 200e-9]
    values = [0.0, 0.5, 0.6]
    assert settling.value_at(times, values, 150e-9) == pytest.approx(0.55)
    assert settling.settle_error_mv(times, values, 150e-9, 0.5506) == pytest.approx(0.6, abs=1e-6)
    assert settling.settle_error_mv(times, values, 150e-9, 0.5494) == pytest.approx(0.6, abs=1e-6)


def test_settle_error_outside_the_record_fails():
    with pytest.raises(ValueError):
        settling.settle_error_mv([0.0, 1e-9], [0.0, 0.1], 2e-9, 0.1)


def test_non_monotonic_time_fails():
    with pytest.raises(ValueError):
        settling.value_at([0.0, 2e-9, 1e-9], [0.0, 0.1, 0.2], 1.5e-9)


def test_interstage_gain_slope_in_either_order():
    assert settling.interstage_gain(0.1, 0.21, 0.2, 0.41) == pytest.approx(2.0)
    assert settling.interstage_gain(0.2, 0.41, 0.1, 0.21) == pytest.approx(2.0)
    assert settling.interstage_gain(0.1, -0.19, 0.2, -0.39) == pytest.approx(-2.0)


def test_interstage_gain_needs_two_inputs():
    with pytest.raises(ValueError):
        settling.interstage_gain(0.1, 0.2, 0.1, 0.2)
