import pathlib
import shutil

import numpy as np
import pytest

from adcmeasure import post


CASES = pathlib.Path(__file__).parent / "cases"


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
    shutil.copy(CASES / "samples_with_error_line.txt", tmp_path / "samples.txt")
    status, _ = run_step(monkeypatch, tmp_path, "sampler", capsys)
    assert status == 1


def test_sampler_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_step(monkeypatch, tmp_path, "sampler", capsys)
    assert status == 1


def test_unknown_step_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "nothing"]) == 2


def residues_file(folder, values):
    (folder / "residues.txt").write_text("\n".join(f"{name} {value}" for name, value in values.items()) + "\n")


def test_mdac_settle_known_answer(tmp_path, monkeypatch, capsys):
    residues_file(tmp_path, {
        "v0_a": 0.16, "v1_a_short": -0.2795, "v1_a_long": -0.2800,
        "v0_b": 0.30, "v1_b_short": -0.0002, "v1_b_long": 0.0000,
    })
    status, captured = run_step(monkeypatch, tmp_path, "mdac_settle", capsys)
    assert status == 0
    result = figures(captured.out)
    assert result["settle_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_static"] == pytest.approx(2.0, abs=1e-6)
    assert result["gain_160ns"] == pytest.approx(0.2793 / 0.14, abs=1e-6)


def test_mdac_settle_takes_the_larger_error_of_either_input(tmp_path, monkeypatch, capsys):
    residues_file(tmp_path, {
        "v0_a": 0.16, "v1_a_short": -0.2800, "v1_a_long": -0.2800,
        "v0_b": 0.30, "v1_b_short": 0.0004, "v1_b_long": 0.0000,
    })
    _, captured = run_step(monkeypatch, tmp_path, "mdac_settle", capsys)
    assert figures(captured.out)["settle_error_mv"] == pytest.approx(0.4, abs=1e-6)


def test_mdac_settle_missing_residue_fails(tmp_path, monkeypatch, capsys):
    residues_file(tmp_path, {"v0_a": 0.16, "v1_a_short": -0.28, "v1_a_long": -0.28, "v0_b": 0.30})
    status, _ = run_step(monkeypatch, tmp_path, "mdac_settle", capsys)
    assert status == 1


def caps_file(folder, values):
    (folder / "caps.txt").write_text("\n".join(f"{name} {value:.6e}" for name, value in values.items()) + "\n")


def nominal_caps():
    return {f"{kind}_{group}_{side}": 200e-15 for group in "ab" for side in "pn" for kind in ("cs", "cf")}


def test_mdac_gain_known_answer_in_array_order(tmp_path, monkeypatch, capsys):
    caps = nominal_caps()
    caps["cs_a_p"] = 210e-15   # gain 2.05: +2.5 %
    caps["cf_b_n"] = 210e-15   # gain 1.952: -2.381 %
    caps_file(tmp_path, caps)
    status, captured = run_step(monkeypatch, tmp_path, "mdac_gain", capsys)
    assert status == 0
    values = [float(line.split(" = ")[1]) for line in captured.out.splitlines()]
    assert values == pytest.approx([2.5, 0.0, 0.0, -2.381], abs=1e-3)


def test_mdac_gain_missing_capacitor_fails(tmp_path, monkeypatch, capsys):
    caps = nominal_caps()
    del caps["cf_a_n"]
    caps_file(tmp_path, caps)
    status, _ = run_step(monkeypatch, tmp_path, "mdac_gain", capsys)
    assert status == 1


def test_mdac_gain_garbled_or_zero_capacitor_fails(tmp_path, monkeypatch, capsys):
    caps_file(tmp_path, nominal_caps())
    with open(tmp_path / "caps.txt", "a") as handle:
        handle.write("cs_b_p nan-ish\n")
    assert run_step(monkeypatch, tmp_path, "mdac_gain", capsys)[0] == 1
    caps = nominal_caps()
    caps["cf_b_p"] = 0.0
    caps_file(tmp_path, caps)
    assert run_step(monkeypatch, tmp_path, "mdac_gain", capsys)[0] == 1
