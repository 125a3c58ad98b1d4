"""Model fits and the compiled model"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, read_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_model  # noqa: E402

FREQUENCY = np.logspace(3, np.log10(300e6), 111)


def test_isat_recovered_from_odd_part():
    vid = np.linspace(-0.6, 0.6, 601)
    current = 12e-6 * np.tanh(45e-6 * vid / 12e-6)

    # Add an offset and an even term, which the fit must ignore
    current += -40e-9 + 2e-6 * vid**2
    print("fitting Isat to a tanh with an offset and an even term")
    assert run_model.fit_isat(vid, current, 45e-6) == pytest.approx(12e-6, rel=1e-6)


def test_isat_refuses_a_lopsided_sweep():
    vid = np.linspace(-0.3, 0.6, 451)
    with pytest.raises(MeasurementError):
        run_model.fit_isat(vid, 10e-6 * np.tanh(45e-6 * vid / 10e-6), 45e-6)


def test_pole_recovered_from_doublet():
    response = 45e-6 * run_model.doublet(FREQUENCY, 12.9e6)
    print("fitting the pole of a doublet at 12.9 MHz")
    assert run_model.fit_pole(FREQUENCY, response, 45e-6) == pytest.approx(12.9e6, rel=1e-6)


def test_pole_fit_refuses_two_poles():
    # Two real poles at 1 MHz are no doublet, so the fit must fail, not return a value
    response = 45e-6 / (1 + 1j * FREQUENCY / 1e6) ** 2
    with pytest.raises(MeasurementError):
        run_model.fit_pole(FREQUENCY, response, 45e-6)


def test_capacitance_from_admittance():
    admittance = 270e-9 + 2j * np.pi * FREQUENCY * 221e-15
    assert run_model.fit_capacitance(FREQUENCY, admittance) == pytest.approx(221e-15, rel=1e-9)


def test_capacitance_refuses_an_inductive_admittance():
    with pytest.raises(MeasurementError):
        run_model.fit_capacitance(FREQUENCY, 1e-6 - 1j / (2 * np.pi * FREQUENCY * 1e-3))


def test_noise_terms_recovered():
    frequency = np.logspace(1, 8, 141)
    power = 4.6e-24 + 8.9e-20 / frequency**1.07
    print("fitting white and flicker terms")
    white, flicker, exponent = run_model.fit_noise(frequency, power)
    assert white == pytest.approx(4.6e-24, rel=1e-4)
    assert flicker == pytest.approx(8.9e-20, rel=1e-3)
    assert exponent == pytest.approx(1.07, abs=1e-4)


def test_amplitude_search_meets_level():
    calls = []

    def thd(amplitude):
        calls.append(amplitude)
        return -40 + 40 * np.log10(amplitude / 0.123) + 3 * (amplitude / 0.123 - 1) ** 2

    amplitude = run_model.amplitude_at_level(thd, 0.1)
    print(f"search ended at {amplitude:.5f} V after {len(calls)} runs")
    assert abs(thd(amplitude) + 40) <= run_model.THD_TOLERANCE
    assert len(calls) <= run_model.SEARCH_RUNS + 1


def test_amplitude_search_refuses_an_unreached_level():
    with pytest.raises(MeasurementError):
        run_model.amplitude_at_level(lambda amplitude: -60.0 + amplitude, 0.1)


CARD = {"gm": 40e-6, "isat": 10e-6, "pole": 5e6, "ro": 2e6, "vref": 0.7, "cinp": 200e-15, "cinn": 150e-15,
        "cout": 20e-15, "white": 4e-24, "flicker": 1e-19, "flicker_exp": 1.1}

DECK = """hortune_gm against its equations
.control
pre_osdi {osdi}
.endc
.model card hortune_gm {fields}
.options reltol=1e-6

* inp driven, output held
Vp inp 0 dc 0.8 ac 1
Vn inn 0 dc 0.8
Vout out 0 dc 0.8
N1 inp inn out 0 card

* output driven, inputs held
Vo odrive 0 dc 0.8
N2 inn inn odrive 0 card

* noise into a noiseless 1 kohm
N3 inn inn zout 0 card
Gz zout zref zout zref 1m
Vzref zref 0 0.8

.control
dc vp 0.2 1.4 0.01
write check_dc.raw i(vout)
ac dec 10 1k 100meg
write check_ac.raw i(vout) i(vp)
alter @vp[acmag] = 0
alter @vo[acmag] = 1
ac dec 10 1k 100meg
write check_out.raw i(vo)
noise v(zout) vp dec 10 10 10meg
setplot previous
write check_noise.raw onoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """Compile the model and run it once in a fresh folder."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "hortune_gm.osdi"
    print("compiling models/hortune_gm.va")
    done = subprocess.run(["openvaf", str(ROOT / "models" / "hortune_gm.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf failed:\n{done.stdout}\n{done.stderr}")

    fields = " ".join(f"{name}={value:.8g}" for name, value in CARD.items())
    (folder / "check.sp").write_text(DECK.format(osdi=osdi, fields=fields))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice on the model")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on the model:\n{done.stdout}\n{done.stderr}")
    return folder


def test_model_transfer_is_tanh(model_run):
    _, vectors = read_raw(model_run / "check_dc.raw")
    vid = vectors["v(v-sweep)"] - 0.8
    expected = CARD["isat"] * np.tanh(CARD["gm"] * vid / CARD["isat"]) - (0.8 - CARD["vref"]) / CARD["ro"]
    assert np.max(np.abs(vectors["i(vout)"] - expected)) < 1e-4 * CARD["isat"]


def test_model_response_is_doublet(model_run):
    _, vectors = read_raw(model_run / "check_ac.raw")
    frequency = vectors["frequency"]
    expected = CARD["gm"] * run_model.doublet(frequency, CARD["pole"])
    assert np.max(np.abs(vectors["i(vout)"] / expected - 1)) < 1e-6
    assert run_model.fit_capacitance(frequency, -vectors["i(vp)"]) == pytest.approx(CARD["cinp"], rel=1e-6)


def test_model_output_admittance(model_run):
    _, vectors = read_raw(model_run / "check_out.raw")
    admittance = -vectors["i(vo)"]
    assert 1 / admittance[0].real == pytest.approx(CARD["ro"], rel=1e-6)
    assert run_model.fit_capacitance(vectors["frequency"], admittance) == pytest.approx(CARD["cout"], rel=1e-6)


def test_model_noise_terms(model_run):
    _, vectors = read_raw(model_run / "check_noise.raw")
    frequency = vectors["frequency"]
    current = np.abs(vectors["onoise_spectrum"]) * (1e-3 + 1 / CARD["ro"])
    expected = CARD["white"] + CARD["flicker"] / frequency ** CARD["flicker_exp"]
    assert np.max(np.abs(current**2 / expected - 1)) < 1e-3
