"""Low-pass response figures"""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from measure.errors import MeasurementError

REFERENCE_HZ = 100e3
HALF_POWER_DB = 10 * np.log10(0.5)


def low_frequency_gain(frequency, response):
    """Return the magnitude of the response at the lowest swept frequency."""
    frequency, response = _check(frequency, response)
    return float(np.abs(response[0]))


def gain_db(frequency, response, at_hz=REFERENCE_HZ):
    """Return the gain in dB at at_hz, interpolated in log frequency."""
    frequency, response = _check(frequency, response)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(f"{at_hz:.4g} Hz lies outside the sweep")
    return float(_spline(frequency, _magnitude_db(response))(np.log(at_hz)))


def f3db_hz(frequency, response):
    """Return the first frequency at which the gain is 3 dB below the low-frequency gain.

    Curves are interpolated by a cubic spline in log frequency.
    """
    frequency, response = _check(frequency, response)
    magnitude = _magnitude_db(response)
    target = magnitude[0] + HALF_POWER_DB

    below = np.flatnonzero(magnitude < target)
    if below.size == 0:
        raise MeasurementError(
            f"sweep ends at {frequency[-1]:.4g} Hz before the -3 dB point "
            f"({magnitude[-1] - magnitude[0]:.2f} dB)"
        )
    return _crossing(frequency, magnitude, below[0], target)


def peaking_db(frequency, response, reference_hz=REFERENCE_HZ):
    """Return the largest gain above reference_hz less the gain there in dB, or 0 when none."""
    frequency, response = _check(frequency, response)
    reference = gain_db(frequency, response, reference_hz)
    magnitude = _magnitude_db(response)

    above = np.flatnonzero(frequency > reference_hz)
    if above.size == 0:
        return 0.0
    peak = above[np.argmax(magnitude[above])]
    highest = magnitude[peak]

    # Search the spline between the neighbours of an inner maximum
    if above[0] < peak < frequency.size - 1:
        spline = _spline(frequency, magnitude)
        span = np.linspace(np.log(frequency[peak - 1]), np.log(frequency[peak + 1]), 201)
        highest = max(highest, float(np.max(spline(span))))

    return float(max(0.0, highest - reference))


def q_estimate(frequency, response):
    """Return |H(f90)| / |H(0)|, where f90 is the frequency at which the phase has fallen by 90 degrees."""
    frequency, response = _check(frequency, response)
    magnitude = _magnitude_db(response)
    phase = np.unwrap(np.angle(response))

    # Measure the lag from the DC phase (0 or 180 degrees), not from the
    # first point, because the first point already lags a little
    start = np.pi * np.round(phase[0] / np.pi)
    lag = start - phase
    if lag[0] >= np.pi / 2:
        raise MeasurementError("phase lags 90 degrees at the start of the sweep")

    past = np.flatnonzero(lag >= np.pi / 2)
    if past.size == 0:
        raise MeasurementError(f"phase lag ends at {np.degrees(lag[-1]):.1f} degrees, short of 90")
    f90 = _crossing(frequency, lag, past[0], np.pi / 2)

    at_f90 = _spline(frequency, magnitude)(np.log(f90))
    return float(10 ** ((at_f90 - magnitude[0]) / 20))


def butterworth_corner_hz(frequency_hz, gain_db):
    """Return the -3 dB frequency of a second-order Butterworth low-pass whose gain at frequency_hz,
    against its DC gain, is gain_db."""
    if not (frequency_hz > 0 and np.isfinite(gain_db) and gain_db < 0):
        raise MeasurementError("a low-pass corner needs a positive frequency and a gain below the DC gain")
    return float(frequency_hz / (10 ** (-gain_db / 10) - 1) ** 0.25)


def q_rise_pct(q):
    """Return the rise of Q above 1/sqrt(2) in percent."""
    return float(100 * (q * np.sqrt(2) - 1))


def response_figures(frequency, response, reference_hz=REFERENCE_HZ):
    """Return the response figures of the cal bench as a dict, the passband gain under gain_NNk_db."""
    q = q_estimate(frequency, response)
    return {
        "gain_lf": low_frequency_gain(frequency, response),
        f"gain_{reference_hz / 1e3:g}k_db": gain_db(frequency, response, reference_hz),
        "f3db_mhz": f3db_hz(frequency, response) / 1e6,
        "peaking_db": peaking_db(frequency, response, reference_hz),
        "q": q,
        "q_rise_pct": q_rise_pct(q),
    }


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise MeasurementError("frequency and response must be 1-D arrays of equal length, 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("sweep holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(response == 0):
        raise MeasurementError("response is zero at a sweep point")
    return frequency, response


def _magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def _spline(frequency, curve):
    return CubicSpline(np.log(frequency), curve)


def _crossing(frequency, curve, index, level):
    spline = _spline(frequency, curve)
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(brentq(lambda point: spline(point) - level, low, high)))
