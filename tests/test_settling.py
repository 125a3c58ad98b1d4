"""Settling time and corner tests"""

import math

import numpy as np
import pytest

from measure import MeasurementError, butterworth_corner_hz, settling_time

TAU = 1e-6


def _kick(time, start=2e-6, size=-0.4):
    """A step of size at start that decays with TAU."""
    return 0.82 + np.where(time >= start, size * np.exp(-(time - start) / TAU), 0.0)


def test_exponential():
    time = np.linspace(0, 20e-6, 20001)
    settled = settling_time(time, _kick(time), 2e-6, 20e-6, 1e-3)
    expected = TAU * math.log(0.4 / 1e-3)
    print(f"settling {settled * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert settled == pytest.approx(expected, rel=1e-3)


def test_tolerance_and_sign():
    time = np.linspace(0, 20e-6, 20001)

    # Ten times the band is ln(10) time constants sooner, whichever the sign of the kick
    wide = settling_time(time, _kick(time, size=0.4), 2e-6, 20e-6, 10e-3)
    assert wide == pytest.approx(TAU * math.log(40), rel=1e-3)


def test_ringing_counts_last_exit():
    time = np.linspace(0, 20e-6, 40001)
    ringing = 0.82 + np.where(time >= 2e-6, 0.1 * np.exp(-(time - 2e-6) / TAU) * np.cos(2 * np.pi * 1e6 * (time - 2e-6)), 0)
    settled = settling_time(time, ringing, 2e-6, 20e-6, 1e-3)
    print(f"ringing settles in {settled * 1e6:.3f} us")
    assert TAU * math.log(0.1 / 1e-3) - 1e-6 < settled <= TAU * math.log(0.1 / 1e-3) + 1e-8


def test_never_settles():
    time = np.linspace(0, 20e-6, 2001)
    ramp = 0.82 + 0.01 * time / 1e-6
    with pytest.raises(MeasurementError):
        settling_time(time, ramp, 2e-6, 19e-6, 1e-3)


def test_garbled_inputs():
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, _kick(time)[:-1], 2e-6, 20e-6, 1e-3)
    with pytest.raises(MeasurementError):
        settling_time(time[::-1], _kick(time), 2e-6, 20e-6, 1e-3)
    with pytest.raises(MeasurementError):
        settling_time(time, _kick(time), 2e-6, 30e-6, 1e-3)
    broken = _kick(time)
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, broken, 2e-6, 20e-6, 1e-3)


@pytest.mark.parametrize("corner", [0.5e6, 1e6])
def test_butterworth_corner(corner):
    frequency = 0.5e6
    gain = -10 * math.log10(1 + (frequency / corner) ** 4)
    assert butterworth_corner_hz(frequency, gain) == pytest.approx(corner, rel=1e-9)

    # A gain 0.1 dB lower reads a lower corner, not a higher one
    assert butterworth_corner_hz(frequency, gain - 0.1) < corner


def test_butterworth_corner_refuses_gain():
    with pytest.raises(MeasurementError):
        butterworth_corner_hz(0.5e6, 0.0)
    with pytest.raises(MeasurementError):
        butterworth_corner_hz(-1.0, -3.0)
