"""Closed-loop poles from AC responses, and the damping of the least damped pair."""

import math

import numpy as np

from .records import RecordError


def fit_poles(freq_hz, responses, order=24, iterations=30):
    """Common poles of several responses sampled at freq_hz (vector fitting).

    responses has one row a response. The data are mirrored to negative
    frequencies, so the fitted poles come in conjugate pairs. Unstable poles
    are kept where they fall, since a right-half-plane pair is what the
    caller has to see.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    responses = np.atleast_2d(np.asarray(responses, dtype=complex))
    if freq_hz.ndim != 1 or responses.shape[1] != freq_hz.size or freq_hz.size < 2 * order:
        raise RecordError("pole fit needs more frequency points than twice the order")
    if not np.all(np.isfinite(responses)) or np.any(np.abs(responses) == 0):
        raise RecordError("pole fit: response is not finite or is zero")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise RecordError("pole fit: frequencies must be positive and rising")

    scale = 2 * math.pi * math.sqrt(freq_hz[0] * freq_hz[-1])
    s = 1j * 2 * math.pi * np.concatenate([-freq_hz[::-1], freq_hz]) / scale
    data = np.concatenate([np.conj(responses[:, ::-1]), responses], axis=1)
    weight = 1.0 / np.abs(data)

    # starting pairs, log spaced over the band, lightly damped
    imag = np.geomspace(2 * math.pi * freq_hz[0], 2 * math.pi * freq_hz[-1], order // 2) / scale
    poles = np.concatenate([-imag / 100 + 1j * imag, -imag / 100 - 1j * imag])

    count = len(responses)
    for _ in range(iterations):
        basis = 1.0 / (s[:, None] - poles[None, :])
        rows = []
        right = []
        for m in range(count):
            block = np.zeros((s.size, count * (order + 1) + order), dtype=complex)
            block[:, m * (order + 1):m * (order + 1) + order] = basis
            block[:, m * (order + 1) + order] = 1.0
            block[:, count * (order + 1):] = -data[m][:, None] * basis
            rows.append(block * weight[m][:, None])
            right.append(data[m] * weight[m])
        matrix = np.vstack(rows)
        norms = np.linalg.norm(matrix, axis=0)
        norms[norms == 0] = 1.0
        solution = np.linalg.lstsq(matrix / norms, np.concatenate(right), rcond=None)[0] / norms
        sigma = solution[count * (order + 1):]
        poles = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(order), sigma))

    basis = 1.0 / (s[:, None] - poles[None, :])
    residues = []
    for m in range(count):
        matrix = np.hstack([basis, np.ones((s.size, 1))]) * weight[m][:, None]
        solution = np.linalg.lstsq(matrix, data[m] * weight[m], rcond=None)[0]
        residues.append(solution[:order])
    return poles * scale, np.array(residues) * scale


def damping(pole):
    """Damping ratio of a pole: -Re/|p|, negative in the right half plane."""
    return -pole.real / abs(pole)


def margin_from_damping(zeta):
    """Phase margin of the two-pole loop whose closed-loop pair has damping zeta,
    L(s) = wn^2 / (s (s + 2 zeta wn)), in degrees. 45 deg is zeta = 0.42."""
    if zeta <= 0:
        return -90.0 if zeta < 0 else 0.0
    z2 = zeta * zeta
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * z2 * z2) - 2 * z2)))


def least_damped(freq_hz, responses, poles, residues, band=(None, None), floor=1e-3):
    """The least damped pole inside band (Hz, on |p|) among those
    whose own peak, |r| / |Re p|, reaches floor times the largest magnitude of
    its response. Returns (pole, damping)."""
    responses = np.atleast_2d(np.asarray(responses, dtype=complex))
    peak = np.max(np.abs(responses), axis=1)
    low = band[0] if band[0] is not None else freq_hz[0]
    high = band[1] if band[1] is not None else freq_hz[-1]
    found = None
    for k, pole in enumerate(poles):
        if pole.imag < -1e-9 * abs(pole):
            continue
        hz = abs(pole) / (2 * math.pi)
        if not low <= hz <= high:
            continue
        size = np.abs(residues[:, k]) / max(abs(pole.real), 1e-12 * abs(pole))
        if not np.any(size >= floor * peak):
            continue
        zeta = damping(pole)
        if found is None or zeta < found[1]:
            found = (pole, zeta)
    if found is None:
        raise RecordError("no closed-loop pole in the band")
    return found


def fit_error(freq_hz, responses, poles, residues):
    """Largest misfit of the fitted poles and residues against the peak of each
    response, each response with its own constant term."""
    responses = np.atleast_2d(np.asarray(responses, dtype=complex))
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    worst = 0.0
    for m, response in enumerate(responses):
        poles_part = (residues[m][None, :] / (s[:, None] - poles[None, :])).sum(axis=1)
        constant = np.mean(response - poles_part)
        worst = max(worst, float(np.max(np.abs(poles_part + constant - response)) / np.max(np.abs(response))))
    return worst


def loop_margin(freq_hz, responses, band, order=24, tolerance=1e-3):
    """Pole frequency, damping and phase-margin equivalent of the least damped
    closed-loop pole in band. A fit that misses the data by more than
    tolerance is refused."""
    poles, residues = fit_poles(freq_hz, responses, order=order)
    error = fit_error(freq_hz, responses, poles, residues)
    if not error <= tolerance:
        raise RecordError(f"pole fit misses the response by {error:.2e}")
    pole, zeta = least_damped(freq_hz, responses, poles, residues, band=band)
    return {"pole_mhz": abs(pole) / (2e6 * math.pi), "damping": zeta,
            "margin_deg": margin_from_damping(zeta), "fit_error": error}
