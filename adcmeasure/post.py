"""Post steps of the benches: read what a deck left in its run folder and
print figures as 'name = value'. A missing or garbled file exits non-zero."""

import os
import sys

# One BLAS thread, since the pole fit is small. On a loaded machine, threads made it
# minutes instead of a second.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import codes, poles, records, settling, spectrum, thresholds  # noqa: E402
from . import conversions as conversions_module  # noqa: E402


def _run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise records.RecordError("SIGNOFF_DIR is not set")
    return folder


def sampler(folder):
    """samples.txt: one held differential value a line, in sample order."""
    samples = records.read_column(os.path.join(folder, "samples.txt"))
    if len(samples) < 32:
        raise records.RecordError(f"only {len(samples)} samples")
    print(f"sfdr_db = {spectrum.sfdr_db(samples):.3f}")
    print(f"sndr_db = {spectrum.sndr_db(samples):.3f}")


def converter(folder):
    """Conversions from power-up without reset: a code for each of conversions 2
    to n, judged, and for the first one none or one that is not judged (at the
    slow speed the first conversion is a speed change, so valid stays low)."""
    found, timing = conversions_module.read(folder)
    count = int(timing["conversions"])
    indices = [conversions_module.conversion_index(instant, timing) for instant, _, _ in found]
    judged = [entry for entry, index in zip(found, indices) if index >= 2]
    if sorted(index for index in indices if index >= 2) != list(range(2, count + 1)) or min(indices, default=1) < 1:
        raise records.RecordError(f"codes of conversions {indices}, expected one for each of 2 to {count}")
    for _, code, vin_lsb in judged:
        print(f"code = {code}")
        print(f"vin_lsb = {vin_lsb:.3f}")
        print(f"code_error_lsb = {codes.code_error_lsb(code, vin_lsb):.3f}")


def converter_sequence(folder):
    """Over-range inputs and a reset: every code given with valid high is
    judged, an over-range one against the end code. conversions is the least
    number of codes the run must give."""
    found, timing = conversions_module.read(folder)
    conversions = int(timing["conversions"])
    if len(found) < conversions:
        raise records.RecordError(f"{len(found)} codes given with valid high, expected at least {conversions}")
    for _, code, vin_lsb in found:
        print(f"code = {code}")
        print(f"vin_lsb = {vin_lsb:.3f}")
        print(f"code_error_lsb = {codes.code_error_clamped_lsb(code, vin_lsb):.3f}")


def mdac_settle(folder):
    """residues.txt: held input V0 and residue V1 of two inputs, each after a
    160 ns and a 1 us amplify, differential volts."""
    names = ["v0_a", "v1_a_short", "v1_a_long", "v0_b", "v1_b_short", "v1_b_long"]
    r = records.read_pairs(os.path.join(folder, "residues.txt"), names)
    error_a = 1000.0 * abs(r["v1_a_short"] - r["v1_a_long"])
    error_b = 1000.0 * abs(r["v1_b_short"] - r["v1_b_long"])
    print(f"settle_error_mv = {max(error_a, error_b):.6f}")
    print(f"gain_static = {settling.interstage_gain(r['v0_a'], r['v1_a_long'], r['v0_b'], r['v1_b_long']):.6f}")
    print(f"gain_160ns = {settling.interstage_gain(r['v0_a'], r['v1_a_short'], r['v0_b'], r['v1_b_short']):.6f}")


def mdac_gain(folder):
    """caps.txt: Cs and Cf of each set and side in farads, as benches/model/caps.sp
    writes them. Prints the error of each interstage gain (Cs + Cf)/Cf against 2, in
    percent, set A p and n side, then set B."""
    names = [f"{kind}_{group}_{side}" for group in ("a", "b") for side in ("p", "n")
             for kind in ("cs", "cf")]
    caps = records.read_pairs(os.path.join(folder, "caps.txt"), names)
    for group in ("a", "b"):
        for side in ("p", "n"):
            cs, cf = caps[f"cs_{group}_{side}"], caps[f"cf_{group}_{side}"]
            print(f"gain_error_pct = {settling.gain_error_pct(cs, cf):.4f}")


def threshold_core(folder):
    """decisions.txt: a row a held residue, with its kind (+1 near +Vref/4, -1 near
    -Vref/4), the differential residue before the strobe, both comparator outputs
    after it and the supply, in volts."""
    rows = records.read_table(os.path.join(folder, "decisions.txt"), 5)
    found = {}
    for kind, name, target in ((1, "hi", 0.15), (-1, "lo", -0.15)):
        picked = [row for row in rows if row[0] == kind]
        column = 2 if kind > 0 else 3
        decisions = [codes.logic_level(row[column], row[4]) for row in picked]
        found[name] = 1000.0 * thresholds.threshold([row[1] for row in picked], decisions)
        print(f"threshold_{name}_mv = {found[name]:.2f}")
    error = max(abs(found["hi"] - 150.0), abs(found["lo"] + 150.0))
    print(f"threshold_error_mv = {error:.2f}")


def ota_cm_ac(folder):
    """cm_ac.txt: wrdata of four AC responses (o1 and output common mode, vl,
    vpref), each as frequency, real and imaginary part."""
    rows = np.array(records.read_table(os.path.join(folder, "cm_ac.txt"), 12))
    freq = rows[:, 0]
    if np.any(rows[:, 3::3] != freq[:, None]):
        raise records.RecordError("cm_ac.txt: responses at different frequencies")
    responses = (rows[:, 1::3] + 1j * rows[:, 2::3]).T
    found = poles.loop_margin(freq, responses, band=(5 * freq[0], freq[-1] / 5))
    print(f"cm_pole_mhz = {found['pole_mhz']:.4f}")
    print(f"cm_damping = {found['damping']:.4f}")
    print(f"fit_error = {found['fit_error']:.2e}")
    print(f"phase_margin_deg = {found['margin_deg']:.3f}")


STEPS = {"sampler": sampler, "ota_cm_ac": ota_cm_ac, "converter": converter,
         "converter_sequence": converter_sequence, "mdac_settle": mdac_settle,
         "mdac_gain": mdac_gain,
         "threshold_core": threshold_core}


def main(argv):
    if len(argv) != 2 or argv[1] not in STEPS:
        names = "|".join(STEPS)
        print(f"usage: python3 -m adcmeasure.post {{{names}}}", file=sys.stderr)
        return 2
    try:
        STEPS[argv[1]](_run_dir())
    except (records.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
