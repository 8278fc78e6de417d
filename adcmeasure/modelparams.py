"""Parameters of the real-number model from the model bench's transistor runs."""

import math
import os
import re

import numpy as np

from .records import RecordError
from .settling import interstage_gain, value_at

BOLTZMANN = 1.380649e-23


# ngspice logs

ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
]


def check_log(text, where="ngspice"):
    """Raise on the first line of a log that reports an error or a failed step."""
    if not text.strip():
        raise RecordError(f"{where}: empty log")
    for n, line in enumerate(text.splitlines(), 1):
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise RecordError(f"{where}:{n}: {line.strip()}")


def read_waveforms(path, names):
    """wrdata output with one scale column and a header of vector names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise RecordError(f"{path}: no waveform")
    header = lines[0]
    columns = {}
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name}")
        columns[name] = header.index(name)
    rows = []
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{n}: expected {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{n}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{n}: not finite")
        rows.append(values)
    waves = {"time": [row[0] for row in rows]}
    for name, column in columns.items():
        waves[name] = [row[column] for row in rows]
    return waves


def differential_at(waves, positive, negative, t):
    return value_at(waves["time"], waves[positive], t) - value_at(waves["time"], waves[negative], t)


# Kit capacitor model

def _evaluate(expression, params):
    """A product or quotient of numbers and known parameters, as the kit's corner
    sections write them (0.9*1.5E-15)."""
    value = None
    for operator, term in re.findall(r"([*/]?)\s*([^*/\s]+)", expression.strip()):
        term = term.strip()
        if term in params:
            number = params[term]
        else:
            try:
                number = float(term)
            except ValueError:
                raise RecordError(f"cannot evaluate {expression!r}") from None
        if value is None:
            if operator:
                raise RecordError(f"cannot evaluate {expression!r}")
            value = number
        elif operator == "*":
            value *= number
        elif operator == "/":
            value /= number
        else:
            raise RecordError(f"cannot evaluate {expression!r}")
    if value is None:
        raise RecordError(f"cannot evaluate {expression!r}")
    return value


def _joined_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def header_corner(header_text):
    """Capacitor library, its section and the temperature from a corner header."""
    library = section = temp = None
    for line in _joined_lines(header_text):
        fields = line.split()
        if fields[0].lower() == ".lib" and len(fields) == 3 and "cornerCAP" in fields[1]:
            library, section = fields[1], fields[2]
        elif fields[0].lower() == ".temp" and len(fields) == 2:
            temp = float(fields[1])
    if library is None or temp is None:
        raise RecordError("the header names no capacitor corner or no temperature")
    return library, section, temp


def cmim_model(library, section):
    """cap_carea of the corner section and the cmim_core model it includes."""
    try:
        with open(library) as handle:
            lines = _joined_lines(handle.read())
    except OSError as error:
        raise RecordError(f"{library}: {error.strerror}") from None
    params = {}
    include = None
    inside = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2 and fields[1] == section:
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".param":
            name, _, expression = line[len(".param"):].partition("=")
            params[name.strip()] = _evaluate(expression, params)
        elif inside and keyword == ".include":
            include = fields[1].strip("'\"")
    if "cap_carea" not in params or include is None:
        raise RecordError(f"{library}: section {section} sets no cap_carea or includes no model")

    path = os.path.join(os.path.dirname(library), include)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    found = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.IGNORECASE)
    if not found:
        raise RecordError(f"{path}: no cmim_core model")
    model = {}
    for name, expression in re.findall(r"(\w+)\s*=\s*([^\s)]+)", found.group(1)):
        model[name.upper()] = _evaluate(expression, params)
    for name in ("CJ", "CJSW", "TC1", "TC2", "TNOM"):
        if name not in model:
            raise RecordError(f"{path}: cmim_core has no {name}")
    return model


def cmim_capacitance(width, length, model, temp):
    """Value of one cap_cmim in farads: area and perimeter terms of cmim_core with
    w and l in um, as the kit's subcircuit scales them, and its temperature
    coefficients."""
    if width <= 0 or length <= 0:
        raise RecordError(f"cap_cmim of {width} by {length} m")
    w_um, l_um = width * 1e6, length * 1e6
    nominal = model["CJ"] * w_um * l_um + 2 * model["CJSW"] * (w_um + l_um)
    delta = temp - model["TNOM"]
    return nominal * (1 + model["TC1"] * delta + model["TC2"] * delta * delta)


# Extracted netlist

SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip())
    if not found:
        raise RecordError(f"not a SPICE number: {text!r}")
    value = float(found.group(1))
    if found.group(2):
        value *= SI_SUFFIX[found.group(2).lower()]
    return value


def subckt_capacitors(netlist_text, name, model, temp):
    """Two-terminal capacitances of one subcircuit as {(net, net): farads}, net
    pairs sorted. Plain C elements and cap_cmim instances are read, and any other
    element in the subcircuit is refused."""
    lines = _joined_lines(netlist_text)
    body = None
    for n, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
            for inner in lines[n + 1:]:
                if inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            else:
                raise RecordError(f"subcircuit {name} has no .ends")
            break
    if body is None:
        raise RecordError(f"no subcircuit {name} in the netlist")

    pairs = {}
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C" and len(fields) >= 4:
            value = spice_number(fields[3])
        elif kind == "X" and len(fields) >= 4 and fields[3] == "cap_cmim":
            params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in params or "l" not in params:
                raise RecordError(f"cap_cmim without w and l: {line!r}")
            value = cmim_capacitance(spice_number(params["w"]), spice_number(params["l"]), model, temp)
            if "m" in params:
                value *= spice_number(params["m"])
        elif kind == "R":
            # extraction ties its substrate net with resistors, which carry no capacitance
            continue
        else:
            raise RecordError(f"unexpected element in {name}: {line!r}")
        key = tuple(sorted(fields[1:3]))
        if key[0] == key[1]:
            continue
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise RecordError(f"subcircuit {name} holds no capacitor")
    return pairs


def between(pairs, net, others):
    """Total capacitance from one net to a list of nets."""
    total = 0.0
    for other in others:
        total += pairs.get(tuple(sorted((net, other))), 0.0)
    if total <= 0:
        raise RecordError(f"no capacitor between {net} and {', '.join(others)}")
    return total


def set_capacitors(pairs, side, bank="a"):
    """Cs (both halves) and Cf of one set and side, from the summing plate net."""
    summing = f"s{bank}_{side}"
    cs = between(pairs, summing, [f"c{bank}1_{side}", f"c{bank}2_{side}"])
    feedback = f"f{bank}_{side}" if bank == "a" else f"out{side}"
    cf = between(pairs, summing, [feedback])
    return cs, cf


# MDAC transients

def settle_fraction(v_start, v_short, v_long):
    """Residue error at the end of the amplify as a signed fraction of the step."""
    step = v_long - v_start
    if abs(step) < 1e-3:
        raise RecordError(f"an output step of {step:.2e} V is too small to refer the error to")
    return (v_short - v_long) / step


def reference_step(gain, cs, cf, point_up, point_down):
    """DAC reference from a d = +1 and a d = -1 point, each (V0, V1).

    With V1 = gain (V0 - d cs/(cs+cf) vref) + offset, the two intercepts differ by
    2 gain cs/(cs+cf) vref, and the offset drops out.
    """
    v0_up, v1_up = point_up
    v0_down, v1_down = point_down
    share = cs / (cs + cf)
    if gain <= 0 or share <= 0:
        raise RecordError("gain and capacitor share must be positive")
    return ((v1_down - gain * v0_down) - (v1_up - gain * v0_up)) / (2 * gain * share)


def mdac_figures(points, cs, cf, amplify_a=None):
    """Gain, settling and reference from the points of one MDAC run.

    points: {name: (d, v0, v1_short, v1_long)} of set B's amplify, with 'a' and 'b'
    at d = +1, and 'c' at d = -1 if the reference is wanted. cs and cf are set B's.
    Settling is taken on point a. amplify_a: {name: (d, v2_short, v2_long)} of set
    A's amplify of the settled V1 of points 'a' and 'b', at one decision, if set A's
    gain is wanted.
    """
    for name in ("a", "b"):
        if name not in points or points[name][0] != 1:
            raise RecordError(f"point {name} at d = +1 is missing")
    _, v0_a, short_a, long_a = points["a"]
    _, v0_b, _, long_b = points["b"]
    figures = {"gain_b": interstage_gain(v0_a, long_a, v0_b, long_b),
               "settle": settle_fraction(v0_a, short_a, long_a)}
    if "c" in points:
        d_c, v0_c, _, long_c = points["c"]
        if d_c != -1:
            raise RecordError("point c must be at d = -1")
        figures["vref"] = reference_step(figures["gain_b"], cs, cf, (v0_a, long_a), (v0_c, long_c))
    if amplify_a is not None:
        for name in ("a", "b"):
            if name not in amplify_a:
                raise RecordError(f"set A's amplify of point {name} is missing")
        if amplify_a["a"][0] != amplify_a["b"][0]:
            raise RecordError("set A's amplifies of points a and b differ in their decision")
        figures["gain_a"] = interstage_gain(long_a, amplify_a["a"][2], long_b, amplify_a["b"][2])
    return figures


# Small-signal figures

def gain_db(output, input_):
    """Magnitude of a complex gain in dB."""
    if abs(input_) == 0:
        raise RecordError("zero input in a gain")
    return 20 * math.log10(abs(output / input_))


def summing_parasitic(frequency, v_sum, v_out, v_ota, i_ota, cs, cf):
    """Capacitance on the summing node beside Cs and Cf, per side, from one AC
    point of the amplify loop broken at the OTA inputs (differential phasors).

    The OTA's input capacitance is i_ota / (j w v_ota). The network's own part
    follows from the summing node's current balance,
    j w (cs + cf + c_net) v_sum - j w cf v_out + i_ota = 0.
    """
    omega = 2 * math.pi * frequency
    if abs(v_sum) == 0 or abs(v_ota) == 0:
        raise RecordError("zero summing or OTA input voltage")
    c_ota = (i_ota / (1j * omega * v_ota)).real
    c_total = ((1j * omega * cf * v_out - i_ota) / (1j * omega * v_sum)).real
    return c_total - cs - cf + c_ota


def input_offset(out_difference, gain):
    """Input-referred offset of an amplifier held open-loop at a zero input."""
    if gain <= 0:
        raise RecordError("gain must be positive")
    return out_difference / gain


# Noise

def ktc_vrms(capacitance, temp_c):
    """Differential kT/C noise of two equal sides."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def worst(first, second):
    """The larger of two noise figures."""
    if first < 0 or second < 0:
        raise RecordError("a negative noise figure")
    return max(first, second)


def input_noise(sample, residue, decisions=10):
    """Input-referred rms of one conversion. The sampled noise enters whole, and the
    noise of each of the decisions' residues V0 to V9 enters over the interstage
    gain 2 to its power, so residue noise counts 1 + 1/4 + ... + 1/4^9 times."""
    if sample < 0 or residue < 0:
        raise RecordError("a negative noise figure")
    weight = sum(0.25 ** k for k in range(decisions))
    return math.sqrt(sample ** 2 + weight * residue ** 2)


# Large-signal figures

def static_transfer(v_in, v_out, swing=0.6):
    """OTA gain and large-signal error from a DC sweep of its differential input.

    The input is fitted as a fifth-order polynomial of the output over
    |v_out| <= swing. Returns the small-signal gain 1/e1 and the odd terms e3 and e5
    (V per V^3 and per V^5), the input error beyond the linear one that an output
    v needs, e3 v^3 + e5 v^5.
    """
    pairs = [(x, y) for x, y in zip(v_in, v_out) if abs(y) <= swing]
    if len(pairs) < 12:
        raise RecordError(f"only {len(pairs)} sweep points inside +-{swing} V of output")
    outputs = [y for _, y in pairs]
    if min(outputs) > -0.9 * swing or max(outputs) < 0.9 * swing:
        raise RecordError(f"the sweep does not reach +-{0.9 * swing:.2f} V of output")
    order = sorted(pairs, key=lambda pair: pair[1])
    if any(b[0] <= a[0] for a, b in zip(order, order[1:])):
        raise RecordError("the output does not rise with the input")
    coefficients = _polyfit([y for _, y in pairs], [x for x, _ in pairs], 5)
    if not coefficients[1] > 0:
        raise RecordError("the fitted gain is not positive")
    return {"gain": 1.0 / coefficients[1], "cubic": coefficients[3], "quintic": coefficients[5]}


def _polyfit(x, y, degree):
    """Least-squares polynomial, coefficients from the constant up."""
    scale = max(abs(value) for value in x)
    matrix = np.vander(np.asarray(x) / scale, degree + 1, increasing=True)
    solution = np.linalg.lstsq(matrix, np.asarray(y), rcond=None)[0]
    return [value / scale ** power for power, value in enumerate(solution)]


def ota_error(v, cubic, quintic):
    """Input error beyond the linear one for a differential output v."""
    return cubic * v ** 3 + quintic * v ** 5


def hold_gain(points, cubic, quintic, beta):
    """Linear hold gain from (input, held V0) pairs: the slope of V0 with the OTA's
    large-signal error added back, e(V0)/beta for a flip-around of feedback factor
    beta, over every pair."""
    if len({vin for vin, _ in points}) < 3:
        raise RecordError("the hold gain needs at least three inputs")
    corrected = [(vin, v0 + ota_error(v0, cubic, quintic) / beta) for vin, v0 in points]
    mean_in = sum(vin for vin, _ in corrected) / len(corrected)
    mean_out = sum(v0 for _, v0 in corrected) / len(corrected)
    num = sum((vin - mean_in) * (v0 - mean_out) for vin, v0 in corrected)
    den = sum((vin - mean_in) ** 2 for vin, _ in corrected)
    return num / den


def swing_agreement_pct(model, transistors):
    """Difference of the residue span between the +0.5 V and -0.5 V points, model
    against transistors, in percent of the transistors' span."""
    span = transistors[0] - transistors[1]
    if not abs(span) > 0.5:
        raise RecordError(f"the transistors' residues span only {span:.3f} V")
    return 100.0 * abs((model[0] - model[1]) / span - 1.0)


# Output

NAMES = ["cs_a_ff", "cf_a_ff", "cs_b_ff", "cf_b_ff", "cp_ff", "ota_gain_fast_db", "ota_gain_slow_db",
         "gain_a_fast", "gain_b_fast", "gain_a_slow", "gain_b_slow", "hold_gain_fast", "hold_gain_slow",
         "settle_fast", "settle_slow", "vref_v", "vos_mv", "vth_hi_mv", "vth_lo_mv",
         "noise_sample_vrms", "noise_residue_vrms", "noise_input_vrms",
         "ota_cubic_fast", "ota_quintic_fast", "ota_cubic_slow", "ota_quintic_slow",
         "swing_v0_high_fast", "swing_v1_high_fast", "swing_v0_low_fast", "swing_v1_low_fast",
         "swing_v0_high_slow", "swing_v1_high_slow", "swing_v0_low_slow", "swing_v1_low_slow"]


def format_params(values):
    """'name = value' lines in the order the model reads them, every name present."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise RecordError(f"missing parameters: {', '.join(missing)}")
    lines = []
    for name in NAMES:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{name} is not a finite number: {value!r}")
        lines.append(f"{name} = {value:.7g}")
    return "\n".join(lines) + "\n"


def bracket_middle(low, high, window):
    """Middle of a bisection bracket, which must have left both ends of its window."""
    if not low < high:
        raise RecordError(f"bracket {low} to {high} is empty")
    if low <= window[0] or high >= window[1]:
        raise RecordError(f"threshold outside the search window {window[0]} to {window[1]} V")
    return (low + high) / 2
