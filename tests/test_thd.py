"""THD tests"""

import numpy as np
import pytest

from measure import MeasurementError, spectrum_dbc, thd_dbc, tone_amplitude

FUNDAMENTAL_HZ = 200e3
AMPLITUDE = 0.05
VCM = 0.9
PERIOD = 1 / FUNDAMENTAL_HZ


def _tone(harmonics_dbc, periods=15.0, settle=0.0, seed=7):
    """Return a sine on vcm with harmonics {order: dBc or (dBc, sign)} on non-uniform steps."""
    rng = np.random.default_rng(seed)

    # Draw non-uniform steps like a transient
    steps = rng.uniform(0.2, 1.0, size=int(periods * 200)) * PERIOD / 100
    time = np.concatenate(([0.0], np.cumsum(steps)))
    end = periods * PERIOD
    time = np.append(time[time < end], end)

    # Build the tone
    phase = 2 * np.pi * FUNDAMENTAL_HZ * time
    value = VCM + AMPLITUDE * np.sin(phase + 0.3)
    for order, level in harmonics_dbc.items():
        level, sign = level if isinstance(level, tuple) else (level, 1)
        value += sign * AMPLITUDE * 10 ** (level / 20) * np.sin(order * phase + 0.1 * order)

    # Add a start-up transient that must stay outside the window
    value += settle * np.exp(-time / (0.3 * PERIOD))
    return time, value


def test_third_harmonic():
    time, value = _tone({3: -46.0}, settle=0.5)
    thd = thd_dbc(time, value, FUNDAMENTAL_HZ)
    print(f"third harmonic at -46 dBc reads {thd:.3f} dBc")
    assert thd == pytest.approx(-46.0, abs=0.2)


def test_harmonic_sign():
    positive = thd_dbc(*_tone({3: (-46.0, 1)}), FUNDAMENTAL_HZ)
    negative = thd_dbc(*_tone({3: (-46.0, -1)}), FUNDAMENTAL_HZ)
    print(f"positive {positive:.3f} dBc, negative {negative:.3f} dBc")
    assert negative == pytest.approx(positive, abs=0.02)


def test_doubled_harmonic():
    single = thd_dbc(*_tone({3: -46.0}), FUNDAMENTAL_HZ)
    doubled = thd_dbc(*_tone({3: -46.0 + 20 * np.log10(2)}), FUNDAMENTAL_HZ)
    print(f"single {single:.3f} dBc, doubled {doubled:.3f} dBc")
    assert doubled - single == pytest.approx(6.02, abs=0.05)


def test_harmonics_summed():
    thd = thd_dbc(*_tone({2: -50.0, 3: -46.0, 9: -52.0}), FUNDAMENTAL_HZ)
    expected = 10 * np.log10(10**-5.0 + 10**-4.6 + 10**-5.2)
    print(f"harmonics 2, 3 and 9 read {thd:.3f} dBc, expected {expected:.3f} dBc")
    assert thd == pytest.approx(expected, abs=0.2)


def test_tenth_harmonic_ignored():
    thd = thd_dbc(*_tone({3: -46.0, 10: -30.0}), FUNDAMENTAL_HZ)
    assert thd == pytest.approx(-46.0, abs=0.2)


def test_window_at_end():
    # A record that starts with a large transient must read as clean
    time, value = _tone({3: -60.0}, settle=0.5)
    thd = thd_dbc(time, value, FUNDAMENTAL_HZ)
    assert thd == pytest.approx(-60.0, abs=0.5)
    assert thd_dbc(time[time < 3 * PERIOD], value[time < 3 * PERIOD], FUNDAMENTAL_HZ, periods=2) > -40


def test_exact_record_length():
    thd = thd_dbc(*_tone({3: -46.0}, periods=10.0), FUNDAMENTAL_HZ, periods=10)
    assert thd == pytest.approx(-46.0, abs=0.2)


def test_too_few_periods():
    time, value = _tone({3: -46.0}, periods=9.5)
    with pytest.raises(MeasurementError, match="9.50 periods"):
        thd_dbc(time, value, FUNDAMENTAL_HZ, periods=10)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(bad):
    time, value = _tone({3: -46.0})
    value[len(value) // 2] = bad
    with pytest.raises(MeasurementError, match="non-finite"):
        thd_dbc(time, value, FUNDAMENTAL_HZ)


def test_flat_waveform():
    time, _ = _tone({})
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_dbc(time, np.full_like(time, VCM), FUNDAMENTAL_HZ)
    with pytest.raises(MeasurementError, match="no fundamental"):
        thd_dbc(time, np.zeros_like(time), FUNDAMENTAL_HZ)


def test_tone_amplitude():
    time, value = _tone({3: -20.0}, settle=0.5)
    amplitude = tone_amplitude(time, value, FUNDAMENTAL_HZ, periods=4)
    print(f"tone of {AMPLITUDE * 1e3:.1f} mV reads {amplitude * 1e3:.4f} mV")
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_tone_amplitude_half():
    time, value = _tone({})
    half = tone_amplitude(time, VCM + (value - VCM) / 2, FUNDAMENTAL_HZ, periods=4)
    assert half == pytest.approx(AMPLITUDE / 2, rel=1e-3)


def test_tone_too_short():
    time, value = _tone({}, periods=3.5)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, value, FUNDAMENTAL_HZ, periods=4)


def test_spectrum_levels():
    frequency = 200e3
    time = np.linspace(0, 12 / frequency, 6001)
    value = np.sin(2 * np.pi * frequency * time) + 0.01 * np.sin(4 * np.pi * frequency * time)
    bins, level = spectrum_dbc(time, value, frequency, periods=8)
    second = int(np.argmin(np.abs(bins - 2 * frequency)))
    print(f"second harmonic at {bins[second] / 1e3:.1f} kHz, {level[second]:.2f} dBc")
    assert bins[8] == pytest.approx(frequency)
    assert level[8] == pytest.approx(0.0, abs=1e-9)
    assert level[second] == pytest.approx(-40.0, abs=0.05)
