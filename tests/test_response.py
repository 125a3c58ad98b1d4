"""Response figure tests"""

import math

import numpy as np
import pytest

from measure import (
    MeasurementError,
    f3db_hz,
    gain_db,
    low_frequency_gain,
    peaking_db,
    q_estimate,
    q_rise_pct,
    response_figures,
)

F0 = 1e6
BUTTERWORTH_Q = 1 / math.sqrt(2)

# Sweep 50 and 20 points a decade, off the grid of f0
SWEEP = np.logspace(3.013, 8.013, 251)
COARSE = np.logspace(3.013, 8.013, 101)


def _biquad(frequency, q, gain=1.0, f0=F0):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def _magnitude_db(frequency, q):
    return 20 * math.log10(abs(_biquad(frequency, q)))


@pytest.mark.parametrize("sweep", [SWEEP, COARSE], ids=["50_per_decade", "20_per_decade"])
def test_butterworth(sweep):
    response = _biquad(sweep, BUTTERWORTH_Q)
    figures = response_figures(sweep, response)
    print(f"Butterworth figures {figures}")
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["q"] == pytest.approx(0.7071, abs=1e-4)
    assert figures["q_rise_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["peaking_db"] == 0.0
    assert figures["gain_100k_db"] == pytest.approx(10 * math.log10(1 / (1 + 1e-4)), abs=1e-4)
    assert figures["gain_lf"] == pytest.approx(1.0, abs=1e-6)


def test_narrow_reference():
    response = _biquad(SWEEP, 1.0, f0=F0 / 2)

    # Peak of the Q = 1 response above DC, less the gain at 50 kHz, a tenth of its f0
    expected_peaking = 20 * math.log10(1 / math.sqrt(0.75)) - _magnitude_db(100e3, 1.0)
    figures = response_figures(SWEEP, response, reference_hz=50e3)
    print(f"Q = 1 at 500 kHz, figures {figures}")
    assert "gain_100k_db" not in figures
    assert figures["gain_50k_db"] == pytest.approx(_magnitude_db(100e3, 1.0), abs=1e-4)
    assert figures["peaking_db"] == pytest.approx(expected_peaking, abs=0.002)
    assert figures["f3db_mhz"] == pytest.approx(0.5 * math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-4)

    # Taken against the 100 kHz gain, the same peak reads lower
    assert peaking_db(SWEEP, response) < expected_peaking - 0.01


@pytest.mark.parametrize("sweep", [SWEEP, COARSE], ids=["50_per_decade", "20_per_decade"])
def test_q_of_one(sweep):
    response = _biquad(sweep, 1.0)

    # Peak of Q / sqrt(1 - 1/4Q^2) above DC, less the gain at 100 kHz
    expected_peaking = 20 * math.log10(1 / math.sqrt(0.75)) - _magnitude_db(100e3, 1.0)
    expected_f3db = F0 * math.sqrt((1 + math.sqrt(5)) / 2)

    peaking = peaking_db(sweep, response)
    print(f"Q = 1 peaking {peaking:.4f} dB, expected {expected_peaking:.4f} dB")
    assert peaking == pytest.approx(expected_peaking, abs=0.002)
    assert f3db_hz(sweep, response) == pytest.approx(expected_f3db, rel=1e-4)
    assert q_estimate(sweep, response) == pytest.approx(1.0, abs=1e-4)
    assert q_rise_pct(1.0) == pytest.approx(41.421, abs=1e-3)


def test_q_below_butterworth():
    response = _biquad(SWEEP, 0.5)
    assert peaking_db(SWEEP, response) == 0.0
    assert q_estimate(SWEEP, response) == pytest.approx(0.5, abs=1e-4)
    assert q_rise_pct(0.5) < 0


@pytest.mark.parametrize("gain", [2.0, -2.0])
def test_gain_and_sign(gain):
    response = _biquad(SWEEP, BUTTERWORTH_Q, gain=gain)
    assert low_frequency_gain(SWEEP, response) == pytest.approx(2.0, rel=1e-6)
    assert gain_db(SWEEP, response, 100e3) == pytest.approx(6.0206, abs=1e-3)
    assert f3db_hz(SWEEP, response) == pytest.approx(F0, rel=1e-4)
    assert q_estimate(SWEEP, response) == pytest.approx(BUTTERWORTH_Q, abs=1e-4)


def test_corner_scales():
    response = _biquad(SWEEP, BUTTERWORTH_Q, f0=2 * F0)
    assert f3db_hz(SWEEP, response) == pytest.approx(2 * F0, rel=1e-4)


def test_single_pole():
    response = 1 / (1 + 1j * SWEEP / 300e3)
    assert f3db_hz(SWEEP, response) == pytest.approx(300e3, rel=1e-4)
    with pytest.raises(MeasurementError, match="short of 90"):
        q_estimate(SWEEP, response)


def test_sweep_short_of_corner():
    sweep = SWEEP[SWEEP <= 500e3]
    with pytest.raises(MeasurementError, match="-3 dB"):
        f3db_hz(sweep, _biquad(sweep, BUTTERWORTH_Q))
    with pytest.raises(MeasurementError, match="short of 90"):
        q_estimate(sweep, _biquad(sweep, BUTTERWORTH_Q))


def test_gain_outside_sweep():
    sweep = SWEEP[SWEEP >= 200e3]
    with pytest.raises(MeasurementError, match="outside"):
        gain_db(sweep, _biquad(sweep, BUTTERWORTH_Q), 100e3)


def test_not_finite():
    response = _biquad(SWEEP, BUTTERWORTH_Q)
    response[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        f3db_hz(SWEEP, response)
