import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent

IDEAL = {"cs_a_ff": 200, "cf_a_ff": 200, "cs_b_ff": 200, "cf_b_ff": 200, "cp_ff": 0,
         "ota_gain_fast_db": 300, "ota_gain_slow_db": 300, "settle_fast": 0, "settle_slow": 0,
         "vref_v": 0.6, "vos_mv": 0, "vth_hi_mv": 150, "vth_lo_mv": -150,
         "noise_sample_vrms": 0, "noise_residue_vrms": 0, "hold_gain_fast": 1, "hold_gain_slow": 1,
         "ota_cubic_fast": 0, "ota_quintic_fast": 0, "ota_cubic_slow": 0, "ota_quintic_slow": 0}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("iverilog is not installed")
    binary = tmp_path_factory.mktemp("model") / "converter_model"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/adc_model.sv"),
                    str(ROOT / "model/converter_tb.sv")], check=True)
    return binary


def residues(model, folder, params, inputs, slow=0):
    (folder / "params.txt").write_text("".join(f"{name} = {value}\n" for name, value in params.items()))
    (folder / "inputs.txt").write_text(inputs)
    result = subprocess.run(["vvp", "-n", str(model), f"+params={folder / 'params.txt'}", f"+slow={slow}",
                             "+mode=residue", f"+inputs={folder / 'inputs.txt'}", f"+out={folder / 'out.txt'}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        return None
    return [float(line) for line in (folder / "out.txt").read_text().split()]


def test_large_signal_loss_known_answer(model, tmp_path):
    params = dict(IDEAL, ota_cubic_fast=0.01, ota_cubic_slow=0.04)
    # beta = 1/2, so the residue of 0.5 V loses 0.01 * 0.125 / 0.5
    fast = residues(model, tmp_path, params, "0.25 0\n-0.55 -1\n")
    assert fast == pytest.approx([0.4975, -0.4975], abs=1e-7)
    slow = residues(model, tmp_path, params, "0.25 0\n", slow=1)
    assert slow == pytest.approx([0.49], abs=1e-7)


def test_residue_inputs_garbled_or_parameters_missing(model, tmp_path):
    assert residues(model, tmp_path, IDEAL, "0.25 zero\n") is None
    params = dict(IDEAL)
    del params["ota_quintic_slow"]
    assert residues(model, tmp_path, params, "0.25 0\n") is None
