import pytest

from adcmeasure import model_bench, records


def test_gain_agreement_known_answer():
    model = {"fast": 2.002, "slow": 1.999}
    transistors = {"fast": 2.000, "slow": 2.000}
    assert model_bench.gain_agreement_pct(model, transistors) == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("fast,slow", [(2.0004, 2.0010), (2.0010, 2.0004)])
def test_gain_agreement_takes_the_worse_speed_in_either_order(fast, slow):
    transistors = {"fast": 2.0, "slow": 2.0}
    assert model_bench.gain_agreement_pct({"fast": fast, "slow": slow}, transistors) == pytest.approx(0.05)


def test_gain_agreement_needs_both_speeds():
    with pytest.raises(ValueError):
        model_bench.gain_agreement_pct({"fast": 2.0}, {"fast": 2.0, "slow": 2.0})
    with pytest.raises(ValueError):
        model_bench.gain_agreement_pct({}, {})


def test_model_gain_is_read_from_the_line():
    assert model_bench.model_gain("x\ninterstage_gain = 1.998765432\ndone\n") == pytest.approx(1.998765432)


@pytest.mark.parametrize("output", ["", "interstage_gain = nan\n", "interstage_gain = two\n",
                                    "interstage_gain = 2.0\ninterstage_gain = 2.0\n"])
def test_model_gain_missing_or_garbled_fails(output):
    with pytest.raises(records.RecordError):
        model_bench.model_gain(output)
