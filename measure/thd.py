"""Total harmonic distortion"""

import numpy as np
from scipy.interpolate import CubicSpline

from measure.errors import MeasurementError


def thd_dbc(time, value, frequency, periods=10, highest_harmonic=9, samples_per_period=64):
    """Return the THD in dBc of the last whole periods of a transient waveform.

    Harmonics 2 to highest_harmonic are summed in power against the
    fundamental at frequency (Hz). The time steps can be non-uniform.
    """
    if highest_harmonic < 2 or samples_per_period <= 2 * highest_harmonic:
        raise MeasurementError("samples_per_period must exceed twice the highest harmonic")
    uniform, periods = _last_periods(time, value, frequency, periods, samples_per_period)

    # Sum the harmonics
    count = uniform.size
    spectrum = np.abs(np.fft.rfft(uniform))
    fundamental = 2 * spectrum[periods] / count
    if fundamental <= 1e-9 * np.max(np.abs(uniform)):
        raise MeasurementError("no fundamental in the waveform")
    bins = periods * np.arange(2, int(highest_harmonic) + 1)
    ratio = np.sum(spectrum[bins] ** 2) / spectrum[periods] ** 2
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(ratio))


def tone_amplitude(time, value, frequency, periods=4, samples_per_period=64):
    """Return the peak amplitude of the component at frequency in the last whole periods."""
    uniform, periods = _last_periods(time, value, frequency, periods, samples_per_period)
    spectrum = np.fft.rfft(uniform)
    return float(2 * np.abs(spectrum[periods]) / uniform.size)


def spectrum_dbc(time, value, frequency, periods, samples_per_period=64):
    """Return bin frequencies (Hz) and levels in dBc of the last whole periods, against the fundamental."""
    uniform, periods = _last_periods(time, value, frequency, periods, samples_per_period)
    magnitude = np.abs(np.fft.rfft(uniform - uniform.mean()))
    if magnitude[periods] <= 0:
        raise MeasurementError("no fundamental in the waveform")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude / magnitude[periods])
    return np.arange(magnitude.size) * frequency / periods, level


def checked_waveform(time, value):
    """Return time and value as float arrays, refusing a short, non-finite or non-monotonic waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("time and value must be 1-D arrays of equal length, 4 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def _last_periods(time, value, frequency, periods, samples_per_period):
    """The last whole periods of a waveform, resampled uniformly, and their count."""
    time, value = checked_waveform(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"bad fundamental frequency {frequency!r}")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number, not {periods!r}")
    periods = int(periods)

    # Place the window at the end
    window = periods / frequency
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        held = (time[-1] - time[0]) * frequency
        raise MeasurementError(f"record holds {held:.2f} periods, {periods} asked")

    # Drop repeated time points
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    value = value[keep]
    if time.size < 4:
        raise MeasurementError("waveform has fewer than 4 distinct time points")

    # Resample uniformly
    count = periods * samples_per_period
    samples = start + window * np.arange(count) / count
    samples = np.clip(samples, time[0], time[-1])
    return CubicSpline(time, value)(samples), periods
