#!/usr/bin/env python3
"""Parameters of the real-number model from transistor runs at one corner."""

import math
import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from adcmeasure import modelparams as mp  # noqa: E402
from adcmeasure.records import RecordError, read_pairs, read_table  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
EDGE = 1e-9

# Noise is integrated from here up. Lower frequencies act as a slowly moving offset
# within a record, and below about 1 kHz the leakage of the floating summing node,
# which the real loop never sees, starts to shape the spectrum.
NOISE_LOW_HZ = 1e3
NOISE_TEMP = 85.0

# Differential input of each MDAC point, the decision that set B amplifies V0 with,
# and the one that set A amplifies V1 with (None for no amplify of set A). Set A's
# slope needs its two V1 in one decision's range, so a and b sit at 0.23 and 0.37 V.
# Then V1 is -0.14 and +0.14 V and set A's d = 0 gives V2 of -0.28 and +0.28 V,
# well inside the output swing. The hold gain comes from high, low and zero, and
# high and low also leave residues of +0.5 and -0.5 V. Each track begins with the
# sequencer's reset of both sets, so a held V0 no longer depends on the residue
# before it, and the hold points need no copy of c in front of them.
POINTS = [("a", 0.23, 1, 0), ("b", 0.37, 1, 0), ("c", -0.23, -1, None),
          ("high", 0.55, 1, None), ("low", -0.55, -1, None), ("zero", 0.0, 0, None)]
HOLD_POINTS = ("high", "low", "zero")

# output swing over which the OTA's static transfer is fitted
SWING = 0.6


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise RecordError(f"{name}: no file {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    """The kit's .spiceinit with its paths spelled out, on one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RecordError("PDK_ROOT is not set")
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(kit) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{kit}: {error.strerror}") from None
    text = text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
    if "osdi" not in text:
        raise RecordError(f"{kit} loads no OSDI model")
    path = os.path.join(folder, ".spiceinit")
    with open(path, "w") as handle:
        handle.write(text + "\nset num_threads=1\nset ng_nomodcheck\n")
    return path


def cpu_seconds():
    """User and system time of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Runner:
    """Runs one deck at a time, each in a folder of its own under the run folder."""

    def __init__(self, env):
        self.env = env
        self.folder = env["SIGNOFF_DIR"]
        self.spiceinit = write_spiceinit(self.folder)
        self.times = {}

    def run(self, name, body, params=None, csparams=None, core=False, temp=None):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(self.spiceinit, os.path.join(folder, ".spiceinit"))
        lines = [f"model bench {name}",
                 f".include {self.env['SIGNOFF_HEADER']}",
                 f".include {self.env['SIGNOFF_NETLIST']}"]
        if core:
            lines.append(f".include {os.path.join(ROOT, 'circuits', 'adc_core.sp')}")
        if temp is not None:
            lines.append(f".temp {temp:g}")
        for key, value in (params or {}).items():
            lines.append(f".param {key}={value}")
        for key, value in (csparams or {}).items():
            lines.append(f".csparam {key}={value}")
        lines += body
        lines.append(".end")
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")

        start = time.monotonic()
        cpu_start = cpu_seconds()
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        self.times[name] = (time.monotonic() - start, cpu_seconds() - cpu_start)
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(result.stdout)
        if result.returncode != 0:
            raise RecordError(f"{name}: ngspice exited with {result.returncode}")
        mp.check_log(result.stdout, name)
        return folder


# Capacitor array

def capacitors(runner, env):
    with open(env["SIGNOFF_HEADER"]) as handle:
        library, section, temp = mp.header_corner(handle.read())
    model = mp.cmim_model(library, section)
    with open(env["SIGNOFF_NETLIST"]) as handle:
        pairs = mp.subckt_capacitors(handle.read(), "mdac_caps", model, temp)

    sets = {(bank, side): mp.set_capacitors(pairs, side, bank) for bank in ("a", "b") for side in ("p", "n")}
    halves_a = [mp.between(pairs, "sa_p", [f"ca{k}_p"]) for k in (1, 2)]
    halves_b = [mp.between(pairs, "sb_p", [f"cb{k}_p"]) for k in (1, 2)]

    # The same array in ngspice, so a misread netlist or kit model cannot pass.
    folder = runner.run("caps", [f".include {DECKS}/caps.sp"])
    names = [f"{name}_{bank}_{side}" for bank in ("a", "b") for side in ("p", "n") for name in ("cs", "cf")]
    simulated = read_pairs(os.path.join(folder, "caps.txt"), names)
    for (bank, side), values in sets.items():
        for index, name in enumerate(("cs", "cf")):
            read = values[index]
            check = simulated[f"{name}_{bank}_{side}"]
            if abs(read / check - 1) > 1e-4:
                raise RecordError(f"{name}_{bank}_{side}: {read:.5e} F from the netlist, "
                                  f"{check:.5e} F in ngspice")

    caps = {}
    for bank in ("a", "b"):
        caps[f"cs_{bank}"] = (sets[bank, "p"][0] + sets[bank, "n"][0]) / 2
        caps[f"cf_{bank}"] = (sets[bank, "p"][1] + sets[bank, "n"][1]) / 2
    total_a = sum(halves_a) + sets["a", "p"][1]
    total_b = sum(halves_b) + sets["b", "p"][1]
    caps["weights_a"] = [halves_a[0] / total_a, halves_a[1] / total_a, sets["a", "p"][1] / total_a]
    caps["weights_b"] = [halves_b[0] / total_b, halves_b[1] / total_b, sets["b", "p"][1] / total_b]
    return caps


# Held-phase runs

AMPLIFY = {"a_res_f": 1, "a_sum": 1, "a_d1p": 1, "a_d2n": 1, "b_ref": 1, "b_res_s": 1}
TRACK = {"a_in": 1, "a_ref": 1, "b_sum": 1, "b_res_s": 1}
PHASES = ["a_in", "a_res_s", "a_res_f", "a_sum", "a_ref", "a_d1p", "a_d1n", "a_d2p", "a_d2n",
          "b_res_s", "b_sum", "b_ref"]


def held_params(levels, slow, caps):
    params = {name: levels.get(name, 0) for name in PHASES}
    params["slow"] = slow
    for prefix, weights in (("wa", caps["weights_a"]), ("wb", caps["weights_b"])):
        for suffix, weight in zip(("cs1", "cs2", "cf"), weights):
            params[f"{prefix}_{suffix}"] = f"{weight:.9f}"
    return params


def amplify_ac(runner, caps, slow):
    name = f"ac_{'slow' if slow else 'fast'}"
    folder = runner.run(name, [f".include {DECKS}/held.sp", f".include {DECKS}/held_ac.sp"],
                        held_params(AMPLIFY, slow, caps))
    names = ["out_difference", "temp_c", "gain_re", "gain_im", "v_sum_re", "v_sum_im", "v_out_re",
             "v_out_im", "v_ota_re", "v_ota_im", "i_ota_re", "i_ota_im"]
    r = read_pairs(os.path.join(folder, "ac.txt"), names)
    gain = complex(r["gain_re"], r["gain_im"])
    if gain.real <= 0:
        raise RecordError(f"{name}: the OTA gain has the wrong sign at 10 Hz ({gain:.4g})")
    cp = mp.summing_parasitic(100e3, complex(r["v_sum_re"], r["v_sum_im"]),
                              complex(r["v_out_re"], r["v_out_im"]), complex(r["v_ota_re"], r["v_ota_im"]),
                              complex(r["i_ota_re"], r["i_ota_im"]), caps["cs_a"], caps["cf_a"])
    # Open-loop at DC, so the output difference is the offset times the gain. It
    # must stay in the linear range for that to hold.
    if abs(r["out_difference"]) > 0.2:
        raise RecordError(f"{name}: output difference of {r['out_difference']:.3f} V at the operating point")
    return {"gain_db": 20 * math.log10(abs(gain)), "gain": abs(gain), "cp": cp,
            "vos": mp.input_offset(r["out_difference"], abs(gain))}


def static_transfer(runner, caps, slow, small_signal):
    """OTA input against output in set A's held amplify phase, over the output swing
    and a little beyond, centred on the offset that the AC run found."""
    name = f"dc_{'slow' if slow else 'fast'}"
    half = 1.5 * SWING / small_signal["gain"]
    centre = -small_signal["vos"]
    sweep = {"sweep_low": f"{centre - half:.6e}", "sweep_high": f"{centre + half:.6e}",
             "sweep_step": f"{half / 100:.6e}"}
    folder = runner.run(name, [f".include {DECKS}/held.sp", f".include {DECKS}/held_dc.sp"],
                        held_params(AMPLIFY, slow, caps), sweep)
    rows = read_table(os.path.join(folder, "dc.txt"), 3)
    found = mp.static_transfer([row[1] for row in rows], [row[2] for row in rows], SWING)
    # The sweep's slope at zero and the AC run's gain at 10 Hz are one figure.
    if abs(found["gain"] / small_signal["gain"] - 1) > 0.05:
        raise RecordError(f"{name}: static gain {found['gain']:.1f} against {small_signal['gain']:.1f} at 10 Hz")
    return found


def held_noise(runner, caps, levels, slow, held_set, name):
    body = [f"Bheld held 0 v=v(held_{held_set})",
            f".include {DECKS}/held.sp", f".include {DECKS}/held_noise.sp"]
    folder = runner.run(name, body, held_params(levels, slow, caps), {"noise_low": NOISE_LOW_HZ},
                        temp=NOISE_TEMP)
    r = read_pairs(os.path.join(folder, "noise.txt"), ["temp_c", "noise_vrms"])
    if abs(r["temp_c"] - NOISE_TEMP) > 1e-6:
        raise RecordError(f"{name}: ran at {r['temp_c']} C, not {NOISE_TEMP} C")
    if not r["noise_vrms"] > 0:
        raise RecordError(f"{name}: no noise")
    return r["noise_vrms"]


def resistor_noise_check(runner):
    """The poly resistors must make thermal noise, or the ladder and bias would read quiet."""
    folder = runner.run("rnoise", [f".include {DECKS}/rnoise.sp"], temp=NOISE_TEMP)
    r = read_pairs(os.path.join(folder, "rnoise.txt"), ["temp_c", "resistance", "density"])
    expected = math.sqrt(4 * mp.BOLTZMANN * (r["temp_c"] + 273.15) * r["resistance"])
    ratio = r["density"] / expected
    if not 0.9 < ratio < 1.5:
        raise RecordError(f"rppd noise is {ratio:.3f} times its thermal noise")
    return ratio


# MDAC transients

# The power-up wait and the first track up to half-clock 21 come from
# benches/include/start_phases.sp on the wait's grid. Each of its sources ends at the
# level below, and the schedule adds its later edges in series.
START_LEVELS = {"a_ref": 1, "a_sum": 0, "a_res_s": 0, "a_d1p": 0, "a_d2n": 0, "a_in": 1,
                "b_sum": 1, "b_ref": 0, "b_res_s": 1, "cm_p1": 1, "cm_init": 0}
START_NODES = {"a_d1p": "a_dac_start", "a_d2n": "a_dac_start"}
HANDOVER = 21

# Half-clocks of the sequencer's track (phases_at in rtl/sequencer.sv) and where the
# tracks after the first place them. Every edge keeps its order and each step takes one
# half-clock, except that set B samples for 4 half-clocks instead of 8 and set A tracks
# the input for 3 instead of 68. Whole tracks make the runs 1.5 to 2.3 times longer, and
# at tt and 25 MHz they moved no held V0 by more than 3 uV.
SHORT_TRACK = {0: 0, 3: 1, 4: 2, 5: 3, 6: 4, 7: 5, 15: 9, 17: 10, 18: 11, 20: 12, 21: 13,
               88: 15, 89: 16, 90: 17}


class Schedule:
    """Phase intervals of the sequencer after the shared start table for a list of
    points, each a track, the hold slot, set B's amplify slot and, where the point names
    a decision for it, set A's amplify slot. The amplifies of such a point, whose
    residues set the gains, are stretched by `stretch`, and the others are not."""

    def __init__(self, wait_hc, hc, stretch, points):
        self.intervals = {}
        self.times = {}
        self.amplify_a = {}
        self.inputs = []
        self.wait_hc = wait_hc
        c0 = 64 * wait_hc
        self.handover = c0 + HANDOVER * wait_hc

        start = c0
        for index, (name, vin, d, d_a) in enumerate(points):
            if index == 0:
                at = {h: start + h * wait_hc for h in SHORT_TRACK}
                first = self.handover

                # strobe_even ends in half-clock 0 of every conversion
                self.add("strobe_even", start, at[0] + wait_hc)
            else:
                at = {h: start + step * hc for h, step in SHORT_TRACK.items()}
                first = start

                # set A's Cs take the d = 0 charge and close around the OTA, set B samples the output
                self.add("a_ref", start, at[4])
                self.add("a_d1p", at[3], at[5])
                self.add("a_d2n", at[3], at[5])
                self.add("a_sum", at[5], at[17])
                self.add("a_res_s", at[6], at[18])
                self.add("b_sum", start, at[6])
                self.add("b_ref", at[7], at[15])

            # set B back on the summing node, set A tracks the input
            s0 = at[90]
            s1 = s0 + 11 * hc
            extra = stretch if d_a is not None else 0.0
            s2 = s1 + 11 * hc + extra
            self.add("b_sum", first if index == 0 else at[18], at[88])
            self.add("a_ref", first if index == 0 else at[20], at[88])
            self.add("a_in", first if index == 0 else at[21], at[89])
            self.add("b_res_s", first if index == 0 else at[7], s0 + 11 * hc)

            # hold slot, set B samples V0
            self.add("a_sum", at[89], s1)
            self.add("b_ref", at[89], s0 + 9 * hc)
            self.add("a_res_s", s0 + 2 * hc, s2)
            self.add("strobe_odd", s0 + 10 * hc, s1 + hc)

            # set B amplifies, set A samples V1
            self.add("b_sum", s1 + hc, s2)
            for phase in self.dac("b", d):
                self.add(phase, s1 + hc, s2)
            self.add("a_ref", s1 + hc, s1 + 9 * hc + extra)
            self.add("strobe_even", s1 + 10 * hc + extra, s2 + hc)
            self.times[name] = (d, s0 + 9 * hc, s1 + 9 * hc, s1 + 9 * hc + extra)
            self.stop = s1 + 10 * hc + extra
            end = s2
            self.add("cm_p1", first, s2)

            # set A amplifies V1, set B samples V2, CMFB refresh on its second phase
            if d_a is not None:
                end = s2 + 11 * hc + extra
                self.add("a_sum", s2 + hc, end)
                for phase in self.dac("a", d_a):
                    self.add(phase, s2 + hc, end)
                self.add("b_ref", s2 + hc, s2 + 9 * hc + extra)
                self.add("b_res_s", s2 + 3 * hc, end)
                self.add("strobe_odd", s2 + 10 * hc + extra, end + hc)
                self.add("cm_p2", s2 + hc, end)
                self.amplify_a[name] = (d_a, s2 + 9 * hc, s2 + 9 * hc + extra)
                self.stop = s2 + 10 * hc + extra

            # set A's Cf on the output until the next track
            self.add("a_res_f", s0, end)

            # a new input arrives while the input switches are open
            self.inputs.append((0.0 if index == 0 else s1_before + 2 * hc, vin))
            s1_before = s1

            # After set A's amplify the next track starts a half-clock late, so set A
            # leaves the summing node before set B joins it, as at a slot boundary.
            start = end if d_a is None else end + hc

    @staticmethod
    def dac(bank, d):
        return {1: (f"{bank}_d1p", f"{bank}_d2p"), 0: (f"{bank}_d1p", f"{bank}_d2n"),
                -1: (f"{bank}_d1n", f"{bank}_d2n")}[d]

    def add(self, phase, begin, end):
        if end <= begin:
            raise ValueError(f"{phase}: empty interval")
        if phase in START_LEVELS and begin < self.handover:
            raise ValueError(f"{phase}: edge at {begin:.4g} s, before the shared start table ends")
        self.intervals.setdefault(phase, []).append((begin, end))

    def merged(self, phase):
        merged = []
        for begin, end in sorted(self.intervals.get(phase, [])):
            if merged and begin <= merged[-1][1] + EDGE:
                merged[-1][1] = max(merged[-1][1], end)
            else:
                merged.append([begin, end])
        return merged

    def pwl(self, phase, ramp):
        """Levels of a phase, or for a phase of the start table the difference from the
        level that the table ends at."""
        base = START_LEVELS.get(phase, 0)
        merged = self.merged(phase)
        if base and (not merged or merged[0][0] != self.handover):
            raise ValueError(f"{phase}: must stay high from the end of the start table")
        low, high = ("{-vdd}", "0") if base else ("0", "{vdd}")
        points = [(0.0, "0")]
        for begin, end in merged:
            if begin == 0:
                points = [(0.0, "0"), (ramp, high)]
            elif not (base and begin == self.handover):
                points += [(begin, low), (begin + EDGE, high)]
            points += [(end, high), (end + EDGE, low)]
        return " ".join(f"{t:.6g} {v}" for t, v in points)

    def source(self, phase, ramp):
        if phase in START_LEVELS:
            node = START_NODES.get(phase, f"{phase}_start")
            if phase not in self.intervals:
                return f"Vp_{phase} p_{phase} {node} 0"
            return f"Vp_{phase} p_{phase} {node} pwl({self.pwl(phase, ramp)})"
        return f"Vp_{phase} p_{phase} 0 pwl({self.pwl(phase, ramp)})"

    def input_pwl(self, sign, ramp):
        points = []
        for index, (t, vin) in enumerate(self.inputs):
            level = 0.6 + sign * vin / 2
            if index == 0:
                points += [(0.0, 0.0), (ramp, level)]
            else:
                points += [(t, previous), (t + EDGE, level)]
            previous = level
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


SEQUENCER_PHASES = ["a_in", "a_res_s", "a_res_f", "a_sum", "a_ref", "a_d1p", "a_d1n", "a_d2p", "a_d2n",
                    "b_res_s", "b_sum", "b_ref", "b_d1p", "b_d1n", "b_d2p", "b_d2n", "strobe_odd",
                    "strobe_even", "cm_p1", "cm_p2", "cm_init", "bias_slow"]


def mdac_schedule(slow):
    """Schedule and transient parameters of one MDAC run."""
    # The step is bounded at 4 ns at the fast speed and 16 ns at the slow one, as in
    # the converter decks. The phase edges set most of the points, and the records at
    # reltol=3e-5 are in doc/notes (a cheaper model bench).
    if slow:
        # The power-up wait and the first track run on the fast grid with the slow
        # bias, which saves a third of the run. Both only bring the bias, the CMFB
        # and the boost capacitors up, and the points that follow are whole slow
        # slots. At tt the whole slow wait moved set B's slow gain by 4e-6 of itself.
        schedule = Schedule(20e-9, 160e-9, 960e-9, POINTS)
        schedule.add("bias_slow", 0, schedule.stop + 160e-9)
        params = {"t_step": "4n", "t_max": "16n"}
    else:
        schedule = Schedule(20e-9, 20e-9, 240e-9, POINTS)
        params = {"t_step": "1n", "t_max": "4n"}
    params["t_stop"] = f"{schedule.stop:.6g}"
    params["hc"] = f"{schedule.wait_hc:.6g}"
    params["e"] = f"{EDGE:.6g}"
    return schedule, params


def mdac(runner, caps, slow, transfer, cp):
    ramp = 50e-9
    schedule, params = mdac_schedule(slow)

    body = [schedule.source(phase, ramp) for phase in SEQUENCER_PHASES]
    body += [f"Vinp vinp_source 0 pwl({schedule.input_pwl(1, ramp)})",
             f"Vinn vinn_source 0 pwl({schedule.input_pwl(-1, ramp)})",
             f".include {DECKS}/mdac.sp",
             f".include {os.path.join(ROOT, 'benches', 'include', 'start_phases.sp')}"]
    name = f"mdac_{'slow' if slow else 'fast'}"
    folder = runner.run(name, body, params, core=True)
    waves = mp.read_waveforms(os.path.join(folder, "mdac.txt"), ["v(xcore.outp)", "v(xcore.outn)"])

    def at(t):
        return mp.differential_at(waves, "v(xcore.outp)", "v(xcore.outn)", t)

    points = {point: (d, at(t_hold), at(t_short), at(t_long))
              for point, (d, t_hold, t_short, t_long) in schedule.times.items()}
    amplify_a = {point: (d, at(t_short), at(t_long))
                 for point, (d, t_short, t_long) in schedule.amplify_a.items()}
    with open(os.path.join(folder, "points.txt"), "w") as handle:
        for point, (d, v0, short, long_) in points.items():
            handle.write(f"{point} d={d} v0={v0:.9f} v1_short={short:.9f} v1_long={long_:.9f}\n")
        for point, (d, short, long_) in amplify_a.items():
            handle.write(f"{point} d_a={d} v2_short={short:.9f} v2_long={long_:.9f}\n")
    figures = mp.mdac_figures(points, caps["cs_b"], caps["cf_b"], amplify_a)

    # linear hold gain, set A flipped around with the summing node's parasitic
    inputs = {point: vin for point, vin, _, _ in POINTS}
    beta_hold = (caps["cs_a"] + caps["cf_a"]) / (caps["cs_a"] + caps["cf_a"] + cp)
    figures["hold_gain"] = mp.hold_gain([(inputs[point], points[point][1]) for point in HOLD_POINTS],
                                        transfer["cubic"], transfer["quintic"], beta_hold)
    figures["swing"] = {"v0_high": points["high"][1], "v1_high": points["high"][3],
                        "v0_low": points["low"][1], "v1_low": points["low"][3]}
    return figures


# Comparators

def thresholds(runner):
    folder = runner.run("thresholds", [f".include {DECKS}/thresholds.sp"])
    r = read_pairs(os.path.join(folder, "thresholds.txt"), ["low_hi", "high_hi", "low_lo", "high_lo"])
    return {"hi": mp.bracket_middle(r["low_hi"], r["high_hi"], (0.075, 0.225)),
            "lo": mp.bracket_middle(r["low_lo"], r["high_lo"], (-0.225, -0.075))}


def main():
    started = time.monotonic()
    env = environment()
    runner = Runner(env)
    values = {}

    caps = capacitors(runner, env)
    for name in ("cs_a", "cf_a", "cs_b", "cf_b"):
        values[f"{name}_ff"] = caps[name] * 1e15

    fast = amplify_ac(runner, caps, 0)
    slow = amplify_ac(runner, caps, 1)
    values["cp_ff"] = fast["cp"] * 1e15
    values["ota_gain_fast_db"] = fast["gain_db"]
    values["ota_gain_slow_db"] = slow["gain_db"]
    values["vos_mv"] = fast["vos"] * 1e3

    found = thresholds(runner)
    values["vth_hi_mv"] = found["hi"] * 1e3
    values["vth_lo_mv"] = found["lo"] * 1e3

    resistor_noise_check(runner)
    values["noise_sample_vrms"] = held_noise(runner, caps, TRACK, 0, "a", "noise_track")
    values["noise_residue_vrms"] = mp.worst(held_noise(runner, caps, AMPLIFY, 0, "b", "noise_amplify_fast"),
                                            held_noise(runner, caps, AMPLIFY, 1, "b", "noise_amplify_slow"))
    values["noise_input_vrms"] = mp.input_noise(values["noise_sample_vrms"], values["noise_residue_vrms"])

    transfers = {}
    for pin, speed, small_signal in ((0, "fast", fast), (1, "slow", slow)):
        transfers[speed] = static_transfer(runner, caps, pin, small_signal)
        values[f"ota_cubic_{speed}"] = transfers[speed]["cubic"]
        values[f"ota_quintic_{speed}"] = transfers[speed]["quintic"]

    for slow, speed in ((0, "fast"), (1, "slow")):
        figures = mdac(runner, caps, slow, transfers[speed], fast["cp"])
        for name, value in figures["swing"].items():
            values[f"swing_{name}_{speed}"] = value
        values[f"gain_a_{speed}"] = figures["gain_a"]
        values[f"gain_b_{speed}"] = figures["gain_b"]
        values[f"hold_gain_{speed}"] = figures["hold_gain"]
        values[f"settle_{speed}"] = figures["settle"]
        if not slow:
            values["vref_v"] = figures["vref"]

    text = mp.format_params(values)
    with open(os.path.join(env["SIGNOFF_DIR"], "model_params.txt"), "w") as handle:
        handle.write(text)
    with open(os.path.join(env["SIGNOFF_DIR"], "run_times.txt"), "w") as handle:
        # wall and CPU seconds
        for name, (wall, cpu) in runner.times.items():
            handle.write(f"{name} {wall:.1f} {cpu:.1f}\n")
        handle.write(f"total {time.monotonic() - started:.1f} {cpu_seconds():.1f}\n")
    sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
