import pytest

from adcmeasure import model_bench, records


def test_gain_agreement_known_answer():
    model = {"gain_a_fast": 2.002, "gain_b_fast": 1.999}
    transistors = {"gain_a_fast": 2.000, "gain_b_fast": 2.000}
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


def test_model_gains_are_read_from_their_lines():
    gains = model_bench.model_gains("x\ninterstage_gain_a = 1.998765432\ninterstage_gain_b = 2.0375\n")
    assert gains == {"a": pytest.approx(1.998765432), "b": pytest.approx(2.0375)}


@pytest.mark.parametrize("output", ["", "interstage_gain_a = 2.0\n", "interstage_gain_a = nan\ninterstage_gain_b = 2\n",
                                    "interstage_gain_a = two\ninterstage_gain_b = 2\n",
                                    "interstage_gain_a = 2.0\ninterstage_gain_a = 2.0\ninterstage_gain_b = 2\n"])
def test_model_gains_missing_or_garbled_fail(output):
    with pytest.raises(records.RecordError):
        model_bench.model_gains(output)
