"""Integrated noise tests"""

import math

import numpy as np
import pytest

from measure import MeasurementError, integrated_noise_vrms, read_raw

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
RESISTANCE = 1e3
CORNER_HZ = 1 / (2 * math.pi * RESISTANCE * 1e-9)

# Band edges fall between sweep points
SWEEP = np.geomspace(1.3e3, 9e6, 97)


def test_white_noise():
    density = np.full_like(SWEEP, 20e-9)
    noise = integrated_noise_vrms(SWEEP, density, 10e3, 1e6)
    expected = 20e-9 * math.sqrt(1e6 - 10e3)
    print(f"white noise {noise * 1e6:.4f} uVrms, expected {expected * 1e6:.4f} uVrms")
    assert noise == pytest.approx(expected, rel=1e-9)


def test_flicker_noise():
    density = 1e-6 / np.sqrt(SWEEP)
    noise = integrated_noise_vrms(SWEEP, density, 10e3, 1e6)
    expected = 1e-6 * math.sqrt(math.log(100))
    print(f"1/f noise {noise * 1e6:.4f} uVrms, expected {expected * 1e6:.4f} uVrms")
    assert noise == pytest.approx(expected, rel=1e-9)


def test_bands_add():
    density = np.sqrt((1e-6) ** 2 / SWEEP + (20e-9) ** 2)
    whole = integrated_noise_vrms(SWEEP, density, 10e3, 1e6)
    lower = integrated_noise_vrms(SWEEP, density, 10e3, 123e3)
    upper = integrated_noise_vrms(SWEEP, density, 123e3, 1e6)
    assert lower**2 + upper**2 == pytest.approx(whole**2, rel=1e-9)
    assert lower < whole and upper < whole


def test_density_scales():
    density = np.full_like(SWEEP, 20e-9)
    single = integrated_noise_vrms(SWEEP, density, 10e3, 1e6)
    assert integrated_noise_vrms(SWEEP, 2 * density, 10e3, 1e6) == pytest.approx(2 * single)


def test_band_at_sweep_ends():
    density = np.full_like(SWEEP, 20e-9)
    noise = integrated_noise_vrms(SWEEP, density, SWEEP[0], SWEEP[-1])
    assert noise == pytest.approx(20e-9 * math.sqrt(SWEEP[-1] - SWEEP[0]), rel=1e-9)


@pytest.mark.parametrize("band", [(1e3, 1e6), (10e3, 10e6), (1e6, 10e3), (10e3, 10e3)])
def test_band_outside(band):
    density = np.full_like(SWEEP, 20e-9)
    with pytest.raises(MeasurementError):
        integrated_noise_vrms(SWEEP, density, *band)


def test_not_finite():
    density = np.full_like(SWEEP, 20e-9)
    density[40] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        integrated_noise_vrms(SWEEP, density, 10e3, 1e6)


def test_rc_noise_from_ngspice(tmp_path, run_ngspice):
    raw = run_ngspice("meas_rc_noise.sp", tmp_path)
    _, spectrum = read_raw(raw, "noise spectral")
    _, total = read_raw(raw, "integrated")
    frequency = spectrum["frequency"]
    density = spectrum["onoise_spectrum"]

    # Compare with 4kTR through the RC pole
    def analytic(low, high):
        span = math.atan(high / CORNER_HZ) - math.atan(low / CORNER_HZ)
        return math.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE * CORNER_HZ * span)

    whole = integrated_noise_vrms(frequency, density, 1e3, 10e6)
    print(f"RC noise 1 kHz to 10 MHz {whole * 1e6:.4f} uVrms, ngspice {total['v(onoise_total)'][0] * 1e6:.4f} uVrms")
    assert whole == pytest.approx(analytic(1e3, 10e6), rel=2e-3)
    assert whole == pytest.approx(total["v(onoise_total)"][0], rel=2e-3)

    band = integrated_noise_vrms(frequency, density, 10e3, 1e6)
    print(f"RC noise 10 kHz to 1 MHz {band * 1e6:.4f} uVrms, expected {analytic(10e3, 1e6) * 1e6:.4f} uVrms")
    assert band == pytest.approx(analytic(10e3, 1e6), rel=2e-3)
