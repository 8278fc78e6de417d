import math

import numpy as np
import pytest

from adcmeasure import poles, post
from adcmeasure.records import RecordError


FREQ = np.logspace(3, 9, 241)


def responses(pair_hz, zeta):
    """Two responses of a system with real poles at 1 and 300 MHz and one pair."""
    wn = 2 * math.pi * pair_hz
    s = 2j * math.pi * FREQ
    real_low = 2 * math.pi * 1e6
    real_high = 2 * math.pi * 300e6
    pair = wn * wn / (s * s + 2 * zeta * wn * s + wn * wn)
    first = pair / (1 + s / real_low) * 0.5 + 0.2 / (1 + s / real_high)
    second = -1.5 * pair * (1 + s / (2 * math.pi * 40e6)) / (1 + s / real_high)
    return np.array([first, second])


def test_margin_of_two_pole_loop():
    assert poles.margin_from_damping(0.4204) == pytest.approx(45.0, abs=0.05)
    assert poles.margin_from_damping(1 / math.sqrt(2)) == pytest.approx(65.5, abs=0.1)
    assert poles.margin_from_damping(-0.3) < 0


def test_known_pair_is_found():
    data = responses(8e6, 0.42)
    found = poles.loop_margin(FREQ, data, band=(5e3, 2e8))
    assert found["pole_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert found["damping"] == pytest.approx(0.42, abs=2e-3)
    assert found["margin_deg"] == pytest.approx(45.0, abs=0.3)


def test_half_the_damping_reads_low():
    found = poles.loop_margin(FREQ, responses(8e6, 0.21), band=(5e3, 2e8))
    assert found["damping"] == pytest.approx(0.21, abs=2e-3)
    assert found["margin_deg"] < 30


def test_unstable_pair_gives_negative_margin():
    found = poles.loop_margin(FREQ, responses(8e6, -0.1), band=(5e3, 2e8))
    assert found["damping"] == pytest.approx(-0.1, abs=2e-3)
    assert found["margin_deg"] < 0


def test_noisy_response_is_refused():
    data = responses(8e6, 0.42)
    rng = np.random.default_rng(1)
    data = data * (1 + 0.05 * rng.standard_normal(data.shape))
    with pytest.raises(RecordError):
        poles.loop_margin(FREQ, data, band=(5e3, 2e8))


def write_wrdata(path, data):
    lines = []
    for k, f in enumerate(FREQ):
        fields = []
        for response in data:
            fields += [f"{f:.10e}", f"{response[k].real:.10e}", f"{response[k].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def run_post(monkeypatch, folder, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", "ota_cm_ac"])
    return status, capsys.readouterr()


def test_post_known_answer(tmp_path, monkeypatch, capsys):
    data = responses(8e6, 0.42)
    write_wrdata(tmp_path / "cm_ac.txt", np.vstack([data, data * 0.3]))
    status, captured = run_post(monkeypatch, tmp_path, capsys)
    assert status == 0
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(45.0, abs=0.3)


def test_post_garbled_or_missing_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_post(monkeypatch, tmp_path, capsys)
    assert status == 1
    data = responses(8e6, 0.42)
    write_wrdata(tmp_path / "cm_ac.txt", np.vstack([data, data]))
    text = (tmp_path / "cm_ac.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "cm_ac.txt").write_text("\n".join(text) + "\n")
    status, _ = run_post(monkeypatch, tmp_path, capsys)
    assert status == 1
