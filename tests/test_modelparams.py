import cmath
import importlib.util
import math
import os

import pytest

from adcmeasure import modelparams as mp
from adcmeasure.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIBRARY = os.path.join(CASES, "model_cornerCAP.lib")
UNIT_TYP = 1.5e-15 * 8.11 * 8.11 + 2 * 40e-18 * (8.11 + 8.11)


def case(name):
    return os.path.join(CASES, name)


def netlist(name):
    with open(case(name)) as handle:
        return handle.read()


# logs and records

def test_clean_log_passes():
    mp.check_log("Circuit: x\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n")


def test_error_log_fails():
    with pytest.raises(RecordError, match="no such variable"):
        mp.check_log(netlist("model_ngspice_error.log"))
    with pytest.raises(RecordError):
        mp.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    with pytest.raises(RecordError):
        mp.check_log("")


def test_waveforms_known_answer():
    waves = mp.read_waveforms(case("model_waves.txt"), ["v(xcore.outp)", "v(xcore.outn)"])
    assert mp.differential_at(waves, "v(xcore.outp)", "v(xcore.outn)", 2e-9) == pytest.approx(0.3)
    assert mp.differential_at(waves, "v(xcore.outn)", "v(xcore.outp)", 2e-9) == pytest.approx(-0.3)


def test_waveforms_garbled_or_missing():
    with pytest.raises(RecordError):
        mp.read_waveforms(case("model_waves_garbled.txt"), ["v(xcore.outp)"])
    with pytest.raises(RecordError, match="no column"):
        mp.read_waveforms(case("model_waves.txt"), ["v(xcore.sump)"])
    with pytest.raises(RecordError):
        mp.read_waveforms(case("no_such_file.txt"), ["v(xcore.outp)"])


# capacitor model and array

def test_cmim_known_answer():
    model = mp.cmim_model(LIBRARY, "cap_typ")
    assert mp.cmim_capacitance(8.11e-6, 8.11e-6, model, 27) == pytest.approx(UNIT_TYP, rel=1e-9)
    worst = mp.cmim_model(LIBRARY, "cap_wcs")
    area = 1.1 * 1.5e-15 * 8.11 * 8.11
    assert mp.cmim_capacitance(8.11e-6, 8.11e-6, worst, 27) == pytest.approx(area + 2 * 40e-18 * 16.22, rel=1e-9)
    hot = mp.cmim_capacitance(8.11e-6, 8.11e-6, model, 85)
    assert hot / UNIT_TYP == pytest.approx(1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2, rel=1e-12)


def test_cmim_missing_section_or_area():
    with pytest.raises(RecordError):
        mp.cmim_model(LIBRARY, "cap_bcs")
    with pytest.raises(RecordError):
        mp.cmim_model(LIBRARY, "cap_broken")
    with pytest.raises(RecordError):
        mp.cmim_model(case("no_such.lib"), "cap_typ")


def test_header_corner():
    text = f"* tt\n.lib {LIBRARY} cap_typ\n.option seed=1\n.temp 85\n.param vdd=1.2\n"
    assert mp.header_corner(text) == (LIBRARY, "cap_typ", 85.0)
    with pytest.raises(RecordError):
        mp.header_corner(".option seed=1\n.temp 85\n")


def test_set_capacitors_known_answer():
    model = mp.cmim_model(LIBRARY, "cap_typ")
    pairs = mp.subckt_capacitors(netlist("model_caps_netlist.spice"), "mdac_caps", model, 27)
    cs, cf = mp.set_capacitors(pairs, "p", "a")
    assert cs == pytest.approx(2 * UNIT_TYP + 1.0e-15, rel=1e-9)
    assert cf == pytest.approx(2 * UNIT_TYP + 2.0e-15, rel=1e-9)
    cs_b, cf_b = mp.set_capacitors(pairs, "p", "b")
    assert cs_b == pytest.approx(2 * UNIT_TYP, rel=1e-9)
    assert cf_b == pytest.approx(2 * UNIT_TYP + 0.75e-15, rel=1e-9)


def test_array_garbled_or_missing():
    model = mp.cmim_model(LIBRARY, "cap_typ")
    with pytest.raises(RecordError, match="unexpected element"):
        mp.subckt_capacitors(netlist("model_caps_stray.spice"), "mdac_caps", model, 27)
    with pytest.raises(RecordError, match="no subcircuit"):
        mp.subckt_capacitors(netlist("model_caps_netlist.spice"), "ota", model, 27)
    pairs = mp.subckt_capacitors(netlist("model_caps_netlist.spice"), "mdac_caps", model, 27)
    with pytest.raises(RecordError):
        mp.set_capacitors(pairs, "n", "a")
    with pytest.raises(RecordError):
        mp.spice_number("8.1.1u")


# MDAC figures

def synthetic_points(gain, share, vref, offset):
    points = {}
    for name, v0, d in (("a", 0.16, 1), ("b", 0.30, 1), ("c", -0.16, -1)):
        v1 = gain * (v0 - d * share * vref) + offset
        points[name] = (d, v0, v1 + 1e-4, v1)
    return points


def synthetic_amplify_a(points, gain, share, vref, offset):
    amplify = {}
    for name in ("a", "b"):
        v2 = gain * (points[name][3] - share * vref) + offset
        amplify[name] = (1, v2 - 2e-4, v2)
    return amplify


def test_mdac_known_answer():
    points = synthetic_points(1.9993, 0.5, 0.6, 0.002)
    figures = mp.mdac_figures(points, 200e-15, 200e-15)
    assert figures["gain_b"] == pytest.approx(1.9993, rel=1e-9)
    assert figures["vref"] == pytest.approx(0.6, rel=1e-9)
    step = points["a"][3] - points["a"][1]
    assert figures["settle"] == pytest.approx(1e-4 / step, rel=1e-9)
    assert figures["settle"] < 0
    assert "gain_a" not in figures


@pytest.mark.parametrize("gain_a,gain_b", [(2.04, 1.9993), (1.9993, 2.04)])
def test_mdac_gain_of_each_set(gain_a, gain_b):
    points = synthetic_points(gain_b, 0.5, 0.6, 0.002)
    amplify_a = synthetic_amplify_a(points, gain_a, 0.49, 0.6, -0.003)
    figures = mp.mdac_figures(points, 200e-15, 200e-15, amplify_a)
    assert figures["gain_a"] == pytest.approx(gain_a, rel=1e-9)
    assert figures["gain_b"] == pytest.approx(gain_b, rel=1e-9)


def test_mdac_amplify_a_missing_or_mixed():
    points = synthetic_points(2.0, 0.5, 0.6, 0.0)
    amplify_a = synthetic_amplify_a(points, 2.0, 0.5, 0.6, 0.0)
    del amplify_a["b"]
    with pytest.raises(RecordError, match="point b"):
        mp.mdac_figures(points, 200e-15, 200e-15, amplify_a)
    amplify_a = synthetic_amplify_a(points, 2.0, 0.5, 0.6, 0.0)
    amplify_a["b"] = (0,) + amplify_a["b"][1:]
    with pytest.raises(RecordError, match="decision"):
        mp.mdac_figures(points, 200e-15, 200e-15, amplify_a)


def test_settle_sign_follows_the_step():
    assert mp.settle_fraction(0.0, 0.399, 0.4) == pytest.approx(-0.0025)
    assert mp.settle_fraction(0.0, -0.399, -0.4) == pytest.approx(-0.0025)
    assert mp.settle_fraction(0.0, 0.401, 0.4) == pytest.approx(0.0025)
    with pytest.raises(RecordError):
        mp.settle_fraction(0.2, 0.2, 0.2)


def test_mdac_points_missing_or_wrong_decision():
    points = synthetic_points(2.0, 0.5, 0.6, 0.0)
    del points["b"]
    with pytest.raises(RecordError):
        mp.mdac_figures(points, 200e-15, 200e-15)
    points = synthetic_points(2.0, 0.5, 0.6, 0.0)
    points["c"] = (1,) + points["c"][1:]
    with pytest.raises(RecordError):
        mp.mdac_figures(points, 200e-15, 200e-15)


# small-signal figures

def test_summing_parasitic_known_answer():
    cs, cf, c_net, c_in = 200e-15, 200e-15, 20e-15, 30e-15
    frequency = 100e3
    omega = 2 * math.pi * frequency
    v_out = 2.1 * cmath.exp(-0.01j)
    v_ota = -0.0004 - 0.0068j
    i_ota = 1j * omega * c_in * v_ota
    v_sum = (1j * omega * cf * v_out - i_ota) / (1j * omega * (cs + cf + c_net))
    cp = mp.summing_parasitic(frequency, v_sum, v_out, v_ota, i_ota, cs, cf)
    assert cp == pytest.approx(c_net + c_in, rel=1e-9)
    with pytest.raises(RecordError):
        mp.summing_parasitic(frequency, 0, v_out, v_ota, i_ota, cs, cf)


def test_offset_and_gain():
    assert mp.input_offset(0.05, 5000.0) == pytest.approx(1e-5)
    assert mp.input_offset(-0.05, 5000.0) == pytest.approx(-1e-5)
    assert mp.gain_db(-1000 + 0j, 1) == pytest.approx(60.0)
    with pytest.raises(RecordError):
        mp.input_offset(0.05, 0)


# noise

def test_ktc_known_answer():
    assert mp.ktc_vrms(400e-15, 85.0) ** 2 == pytest.approx(2 * 1.380649e-23 * 358.15 / 400e-15)


def test_worst_in_both_orders():
    assert mp.worst(386e-6, 360e-6) == 386e-6
    assert mp.worst(360e-6, 386e-6) == 386e-6
    with pytest.raises(RecordError):
        mp.worst(-1e-6, 1e-6)


def test_input_noise_known_answer():
    weight = (1 - 0.25 ** 10) / 0.75
    assert mp.input_noise(3e-4, 4e-4) == pytest.approx(math.sqrt(9e-8 + weight * 16e-8))
    assert mp.input_noise(3e-4, 0.0) == pytest.approx(3e-4)
    with pytest.raises(RecordError):
        mp.input_noise(3e-4, -1e-4)


def test_bracket():
    assert mp.bracket_middle(0.1537, 0.1539, (0.075, 0.225)) == pytest.approx(0.1538)
    with pytest.raises(RecordError):
        mp.bracket_middle(0.075, 0.0765, (0.075, 0.225))
    with pytest.raises(RecordError):
        mp.bracket_middle(0.2, 0.1, (0.075, 0.225))


# output

def test_format_params():
    values = {name: float(index) for index, name in enumerate(mp.NAMES)}
    lines = mp.format_params(values).splitlines()
    assert lines[0] == "cs_a_ff = 0"
    assert len(lines) == len(mp.NAMES)
    del values["vref_v"]
    with pytest.raises(RecordError, match="vref_v"):
        mp.format_params(values)
    values["vref_v"] = 0.6
    del values["gain_a_slow"]
    with pytest.raises(RecordError, match="gain_a_slow"):
        mp.format_params(values)
    values["gain_a_slow"] = 2.0
    values["vref_v"] = float("nan")
    with pytest.raises(RecordError):
        mp.format_params(values)


# MDAC schedule

def load_extract():
    path = os.path.join(os.path.dirname(os.path.dirname(__file__)), "model", "extract.py")
    spec = importlib.util.spec_from_file_location("extract", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def overlaps(first, second, after):
    return [(a, b) for a in first for b in second if a[1] > after and b[1] > after and a[0] < b[1] and b[0] < a[1]]


def test_schedule_amplify_of_set_a():
    extract = load_extract()
    schedule = extract.Schedule(20e-9, 20e-9, 840e-9, extract.POINTS)
    assert sorted(schedule.amplify_a) == ["a", "b"]
    _, t_short, t_long = schedule.amplify_a["a"]
    assert t_long - t_short == pytest.approx(840e-9)
    assert t_short > schedule.times["a"][3]
    assert schedule.times["b"][1] > t_long

    # After the power-up wait one set at a time is on the summing node, except for the
    # half-clock of each track in which set A's Cs close around the OTA before set B leaves.
    after = 64 * 20e-9
    intervals = schedule.intervals
    both = overlaps(intervals["a_sum"], intervals["b_sum"], after)
    assert len(both) == len(extract.POINTS) - 1
    for a, b in both:
        assert min(a[1], b[1]) - max(a[0], b[0]) == pytest.approx(20e-9)
    assert not overlaps(intervals["a_sum"], intervals["a_ref"], after)
    assert not overlaps(intervals["b_sum"], intervals["b_ref"], after)
    assert not overlaps(intervals["a_res_s"], intervals["a_d1p"], after)
    assert not overlaps(intervals["a_res_f"], intervals["a_in"], after)
    with pytest.raises(ValueError):
        schedule.add("a_sum", 1e-6, 1e-6)

    # the shared start table drives the wait and the first track up to half-clock 21
    with pytest.raises(ValueError):
        schedule.add("a_sum", 1e-6, 2e-6)
    assert schedule.source("cm_init", 50e-9) == "Vp_cm_init p_cm_init cm_init_start 0"
    assert " a_dac_start pwl(" in schedule.source("a_d1p", 50e-9)
    assert schedule.pwl("a_in", 50e-9).split()[2:4] == [f"{schedule.handover + 68 * 20e-9:.6g}", "0"]



@pytest.mark.parametrize("slow,t_max,t_stop", [(0, "4n", 8.84e-6), (1, "16n", 45.32e-6)])
def test_mdac_runs_take_the_converter_step_bounds(slow, t_max, t_stop):
    schedule, params = load_extract().mdac_schedule(slow)
    assert params["t_max"] == t_max
    assert float(params["t_stop"]) == pytest.approx(t_stop, rel=1e-6)
    assert float(params["hc"]) == pytest.approx(20e-9)
    assert ("bias_slow" in schedule.intervals) == bool(slow)


# large-signal figures

def sweep(gain, cubic, quintic, offset=1e-4, points=301):
    v_out = [-0.9 + 1.8 * k / (points - 1) for k in range(points)]
    v_in = [offset + v / gain + cubic * v ** 3 + quintic * v ** 5 for v in v_out]
    return v_in, v_out


def test_static_transfer_known_answer():
    found = mp.static_transfer(*sweep(5000.0, 1e-5, 2e-6))
    assert found["gain"] == pytest.approx(5000.0, rel=1e-6)
    assert found["cubic"] == pytest.approx(1e-5, rel=1e-4)
    assert found["quintic"] == pytest.approx(2e-6, rel=1e-3)


def test_static_transfer_short_or_falling_sweep_fails():
    v_in, v_out = sweep(5000.0, 1e-5, 0.0)
    with pytest.raises(RecordError):
        mp.static_transfer(v_in[100:200], v_out[100:200])
    with pytest.raises(RecordError):
        mp.static_transfer([-x for x in v_in], v_out)


def test_hold_gain_adds_back_the_large_signal_error():
    beta = 0.9
    points = []
    for vin in (-0.55, 0.0, 0.55):
        v0 = 0.998 * vin + 1e-4
        v0 -= mp.ota_error(v0, 1e-3, 1e-3) / beta
        points.append((vin, v0))
    assert mp.hold_gain(points, 1e-3, 1e-3, beta) == pytest.approx(0.998, abs=2e-6)
    assert mp.hold_gain(points, 0.0, 0.0, beta) < 0.9976
    with pytest.raises(RecordError):
        mp.hold_gain(points[:2], 0.0, 0.0, beta)


def test_swing_agreement():
    assert mp.swing_agreement_pct((0.5005, -0.4995), (0.5, -0.5)) == pytest.approx(0.0, abs=1e-9)
    assert mp.swing_agreement_pct((0.501, -0.501), (0.5, -0.5)) == pytest.approx(0.2)
    assert mp.swing_agreement_pct((-0.5, 0.5), (0.5, -0.5)) == pytest.approx(200.0)
    with pytest.raises(RecordError):
        mp.swing_agreement_pct((0.1, -0.1), (0.1, -0.1))
