"""The model bench: this corner's transistor runs size the real-number model,
which then converts a sine at each speed and a ramp for DNL and INL."""

import os
import re
import subprocess
import sys

import numpy as np

from . import linearity, modelparams, records, spectrum

BITS = 10
SPEEDS = {"fast": 0, "slow": 1}
SETS = ("a", "b")
SINE_SAMPLES = 4096
# prime, so every sample falls on its own phase; 124.5 kHz at 250 kS/s, 15.6 kHz at 31.25 kS/s
SINE_CYCLES = 2039
RAMP_SAMPLES = 1 << 16
SEED = 1
MODEL_SOURCES = ["model/adc_model.sv", "model/converter_tb.sv"]


def run(command, folder, log_name):
    """Runs one step with its output kept in the run folder; a failed step stops the bench."""
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        raise records.RecordError(f"{' '.join(command)} exited with {result.returncode}, see {log_name}")
    # vvp reports some run-time faults and carries on with exit status 0
    if "VVP ERROR" in result.stdout:
        raise records.RecordError(f"{' '.join(command)} reported an error, see {log_name}")
    return result.stdout


def model_gains(output):
    """Interstage gain of each capacitor set, as the model printed it."""
    gains = {}
    for capacitor_set in SETS:
        found = re.findall(rf"^interstage_gain_{capacitor_set} = (\S+)$", output, flags=re.MULTILINE)
        if len(found) != 1:
            raise records.RecordError(f"the model printed no single interstage gain of set {capacitor_set}")
        gains[capacitor_set] = records.number(found[0], "model output")
    return gains


def gain_agreement_pct(model, transistors):
    """Largest relative difference over the sets and speeds, in percent."""
    if not model or set(model) != set(transistors):
        raise ValueError("model and transistor gains must cover the same sets and speeds")
    return max(100.0 * abs(model[key] / transistors[key] - 1.0) for key in model)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise records.RecordError("SIGNOFF_DIR is not set")

    # transistor runs of this corner
    run([sys.executable, "model/extract.py"], folder, "extract.log")
    params_path = os.path.join(folder, "model_params.txt")
    transistor_names = [f"gain_{capacitor_set}_{speed}" for capacitor_set in SETS for speed in SPEEDS]
    swing_names = [f"swing_{name}_{speed}" for speed in SPEEDS for name in ("v0_high", "v1_high", "v0_low", "v1_low")]
    params = records.read_pairs(params_path, transistor_names + swing_names + ["noise_input_vrms"])

    binary = os.path.join(folder, "converter_model")
    run(["iverilog", "-g2012", "-o", binary] + MODEL_SOURCES, folder, "iverilog.log")

    figures = {}
    gains = {}
    worst_dnl = worst_inl = 0.0
    for speed, pin in SPEEDS.items():
        common = [binary, f"+params={params_path}", f"+slow={pin}", f"+seed={SEED}"]

        sine_path = os.path.join(folder, f"sine_{speed}.txt")
        output = run(["vvp", "-n"] + common + ["+mode=sine", f"+samples={SINE_SAMPLES}",
                                               f"+cycles={SINE_CYCLES}", f"+out={sine_path}"],
                     folder, f"sine_{speed}.log")
        for capacitor_set, gain in model_gains(output).items():
            gains[f"gain_{capacitor_set}_{speed}"] = gain
        codes = records.read_column(sine_path)
        if len(codes) != SINE_SAMPLES:
            raise records.RecordError(f"{sine_path}: {len(codes)} codes, {SINE_SAMPLES} expected")
        if spectrum.fundamental_bin(codes) != SINE_CYCLES:
            raise records.RecordError(f"{sine_path}: the fundamental is not in bin {SINE_CYCLES}")
        figures[f"sndr_{speed}_db"] = spectrum.sndr_db(codes)
        figures[f"sfdr_{speed}_db"] = spectrum.sfdr_db(codes)

        ramp_path = os.path.join(folder, f"ramp_{speed}.txt")
        run(["vvp", "-n"] + common + ["+mode=ramp", f"+samples={RAMP_SAMPLES}", f"+out={ramp_path}"],
            folder, f"ramp_{speed}.log")
        dnl, inl = linearity.dnl_inl(records.read_column(ramp_path), BITS)
        np.savetxt(os.path.join(folder, f"linearity_{speed}.txt"), np.column_stack([dnl, inl]), fmt="%.4f")
        worst_dnl = max(worst_dnl, abs(linearity.largest(dnl)))
        worst_inl = max(worst_inl, abs(linearity.largest(inl)))

        # set B's residues at +-0.5 V, from the held V0 that the transistors gave
        swing = {name: params[f"swing_{name}_{speed}"] for name in ("v0_high", "v1_high", "v0_low", "v1_low")}
        inputs_path = os.path.join(folder, f"swing_inputs_{speed}.txt")
        with open(inputs_path, "w") as handle:
            handle.write(f"{swing['v0_high']:.9f} 1\n{swing['v0_low']:.9f} -1\n")
        swing_path = os.path.join(folder, f"swing_{speed}.txt")
        run(["vvp", "-n"] + common + ["+mode=residue", f"+inputs={inputs_path}", f"+out={swing_path}"],
            folder, f"swing_{speed}.log")
        model_swing = records.read_column(swing_path)
        if len(model_swing) != 2:
            raise records.RecordError(f"{swing_path}: {len(model_swing)} residues, 2 expected")
        figures[f"swing_{speed}"] = (model_swing, (swing["v1_high"], swing["v1_low"]))

    transistors = {name: params[name] for name in transistor_names}
    for name in transistor_names:
        print(f"model_{name} = {gains[name]:.6f}")
        print(f"transistor_{name} = {transistors[name]:.6f}")
    agreement = gain_agreement_pct(gains, transistors)
    for speed in SPEEDS:
        model_swing, transistor_swing = figures[f"swing_{speed}"]
        print(f"model_swing_{speed}_v = {model_swing[0] - model_swing[1]:.6f}")
        print(f"transistor_swing_{speed}_v = {transistor_swing[0] - transistor_swing[1]:.6f}")
        agreement = max(agreement, modelparams.swing_agreement_pct(model_swing, transistor_swing))
    print(f"gain_agreement_pct = {agreement:.4f}")
    for name in ("sndr_fast_db", "sndr_slow_db", "sfdr_fast_db", "sfdr_slow_db"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"dnl_lsb = {worst_dnl:.3f}")
    print(f"inl_lsb = {worst_inl:.3f}")
    # ngspice has no periodic noise analysis, so this is a .noise estimate
    print(f"noise_input_estimate_uvrms = {1e6 * params['noise_input_vrms']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (records.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
