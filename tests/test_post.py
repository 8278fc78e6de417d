import numpy as np
import pytest

from adcmeasure import post


def run_step(monkeypatch, folder, step, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", step])
    return status, capsys.readouterr()


def figures(text):
    out = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_sampler_known_answer(tmp_path, monkeypatch, capsys):
    n = np.arange(64)
    record = 0.6 * np.sin(2 * np.pi * 31 * n / 64) + 0.6e-3 * np.sin(2 * np.pi * 29 * n / 64)
    (tmp_path / "samples.txt").write_text("\n".join(f"{v:.9e}" for v in record) + "\n")
    status, captured = run_step(monkeypatch, tmp_path, "sampler", capsys)
    assert status == 0
    assert figures(captured.out)["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_sampler_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "samples.txt").write_text("0.1\nError: timestep too small\n")
    status, _ = run_step(monkeypatch, tmp_path, "sampler", capsys)
    assert status == 1


def test_sampler_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_step(monkeypatch, tmp_path, "sampler", capsys)
    assert status == 1


def converter_file(folder, vin_lsb, code, vdd=1.2, drop=None):
    lines = [f"vin_lsb {vin_lsb}", f"vdd {vdd}"]
    for bit in range(9, -1, -1):
        if f"d{bit}" != drop:
            lines.append(f"d{bit} {vdd if code >> bit & 1 else 0.0}")
    (folder / "converter.txt").write_text("\n".join(lines) + "\n")


def test_converter_known_answer(tmp_path, monkeypatch, capsys):
    converter_file(tmp_path, -499.75, 13)
    status, captured = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 0
    result = figures(captured.out)
    assert result["code"] == 13
    assert result["code_error_lsb"] == pytest.approx(1.0)


def test_converter_missing_bit_fails(tmp_path, monkeypatch, capsys):
    converter_file(tmp_path, 0.25, 512, drop="d4")
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_unknown_step_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "nothing"]) == 2
