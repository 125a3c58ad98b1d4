"""Integrated output noise"""

import numpy as np

from measure.errors import MeasurementError

EDGE_TOLERANCE = 1e-6


def integrated_noise_vrms(frequency, density, f_low, f_high):
    """Return the noise in Vrms between f_low and f_high (Hz) of a density in V/sqrt(Hz).

    The power density is taken as a power law between sweep points, which is
    exact for white and 1/f noise on any grid. The band edges are interpolated
    the same way.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # Check the spectrum
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be 1-D arrays of equal length, 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")

    # Check the band
    if not (0 < f_low < f_high):
        raise MeasurementError(f"bad band {f_low!r} to {f_high!r} Hz")
    if f_low < frequency[0] * (1 - EDGE_TOLERANCE) or f_high > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise MeasurementError(
            f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
            f"does not span {f_low:.4g} to {f_high:.4g} Hz"
        )
    f_low = max(f_low, frequency[0])
    f_high = min(f_high, frequency[-1])

    # Cut the spectrum at the edges
    power = density**2
    inside = (frequency > f_low) & (frequency < f_high)
    edges = _power_at(frequency, power, np.array([f_low, f_high]))
    band = np.concatenate(([f_low], frequency[inside], [f_high]))
    band_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))

    total = np.sum(_segment_power(band[:-1], band[1:], band_power[:-1], band_power[1:]))
    return float(np.sqrt(total))


def _power_at(frequency, power, points):
    upper = np.clip(np.searchsorted(frequency, points), 1, frequency.size - 1)
    lower = upper - 1
    f1, f2 = frequency[lower], frequency[upper]
    p1, p2 = power[lower], power[upper]
    fraction = np.log(points / f1) / np.log(f2 / f1)

    # Fall back to linear where the density is zero
    positive = (p1 > 0) & (p2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = p1 * (p2 / p1) ** fraction
    linear = p1 + (p2 - p1) * (points - f1) / (f2 - f1)
    return np.where(positive, logarithmic, linear)


def _segment_power(f1, f2, p1, p2):
    positive = (p1 > 0) & (p2 > 0)
    ratio = np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(p2 / p1) / ratio + 1

        # Use expm1 so that a slope near 1/f keeps its precision
        scaled = np.where(
            np.abs(exponent * ratio) > 1e-12,
            np.expm1(exponent * ratio) / exponent,
            ratio,
        )
    logarithmic = p1 * f1 * scaled
    trapezoid = 0.5 * (p1 + p2) * (f2 - f1)
    return np.where(positive, logarithmic, trapezoid)
