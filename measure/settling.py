"""Settling time"""

import numpy as np

from measure.errors import MeasurementError
from measure.thd import checked_waveform


def settling_time(time, value, start, end, tolerance):
    """Return the time after start at which value last enters final +/- tolerance.

    final is the mean over the last fifth of the window from start to end, over which
    the waveform must already hold within the tolerance.
    """
    time, value = checked_waveform(time, value)
    if not (tolerance > 0 and time[0] <= start < end <= time[-1]):
        raise MeasurementError("start and end must lie inside the waveform, in order, with a positive tolerance")

    # Take the final value where the waveform must already have settled
    window = (time >= start) & (time <= end)
    tail = window & (time >= end - 0.2 * (end - start))
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("too few samples in the last fifth of the window")
    final = float(value[tail].mean())
    if np.ptp(value[tail]) > tolerance:
        raise MeasurementError(f"the waveform moves by {np.ptp(value[tail]):.3g} over the last fifth of the window")

    # Find the last sample outside the band
    outside = np.flatnonzero(window & (np.abs(value - final) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= end or last + 1 >= time.size:
        raise MeasurementError("the waveform is still outside its band at the end of the window")

    # Interpolate the entry into the band
    error_before = abs(value[last] - final) - tolerance
    error_after = abs(value[last + 1] - final) - tolerance
    fraction = error_before / (error_before - error_after) if error_before != error_after else 1.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
