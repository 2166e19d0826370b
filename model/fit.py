"""Zeros and poles of a measured frequency response, by a weighted linear least-squares fit."""

import numpy as np

from model.loop import ModelError, rational


def fit_rational(frequency, response, zeros, poles, iterations=8):
    """Gain, zeros and poles (rad/s, positive in the left half plane) of response(j 2 pi f).

    Sanathanan-Koerner iteration: N(s) - H D'(s) = H is solved for the coefficients of N and of D = 1 + D'
    with each point weighted by 1 / |H D_previous|, so that the fit converges on the relative error. The
    frequency is scaled to the geometric middle of the band to keep the powers of s in range.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2 * (zeros + poles + 1):
        raise ModelError(f"{len(frequency)} points do not fit {zeros} zeros and {poles} poles")
    if not np.all(np.isfinite(response)) or np.any(response == 0) or np.any(frequency <= 0):
        raise ModelError("the response has a zero, a nonfinite value or a frequency of zero or less")
    scale = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    numerator_powers = np.stack([s ** k for k in range(zeros + 1)], axis=1)
    denominator_powers = np.stack([s ** k for k in range(1, poles + 1)], axis=1)
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        rows = np.concatenate([numerator_powers, -response[:, None] * denominator_powers], axis=1) * weight[:, None]
        target = response * weight
        matrix = np.concatenate([rows.real, rows.imag])
        solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], s))
    gain = numerator[0]
    zero_roots = np.roots(numerator[::-1]) if zeros else np.array([])
    pole_roots = np.roots(denominator[::-1])
    return gain, sorted(-zero_roots * scale, key=abs), sorted(-pole_roots * scale, key=abs)


def fit_error(frequency, response, gain, zeros, poles, high):
    """Largest error of the fit up to `high` Hz, in dB of magnitude and degrees of phase."""
    band = frequency <= high
    fitted = rational(2j * np.pi * frequency[band], gain, zeros, poles)
    ratio = fitted / response[band]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))
