#!/usr/bin/env python3
"""hortune transconductor model bench"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    BenchError,
    MeasurementError,
    f3db_hz,
    integrated_noise_vrms,
    low_frequency_gain,
    q_estimate,
    read_params,
    read_raw,
    read_references,
    run_ngspice,
    signoff_environment,
    thd_dbc,
    write_signoff_include,
)

USAGE = """usage: run_model.py

signoff runs this script once per corner with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set. It fits the hortune_gm card from the
transconductor blocks, writes it into $SIGNOFF_DIR as model_card.inc and runs
the model biquad against the transistor biquad there. The compiled model must
exist first: make build/model/hortune_gm.osdi (or make build)."""

MODEL_SOURCE = ROOT / "models" / "hortune_gm.va"
MODEL_OSDI = ROOT / "build" / "model" / "hortune_gm.osdi"
CARD = "hortune_gm_card"

# Band of the pole and capacitance fits, up to twice the corner frequency.
# Above it the pair's feedforward holds the magnitude up while the phase still
# lags, which the doublet cannot follow.
FIT_LOW = 10e3
FIT_HIGH = 2e6

# The odd part of the transfer is fitted over the swing of a 400 mVpp input,
# the top of the THD sweep, since the pair is softer than tanh near zero
# and harder in saturation.
TRANSFER_SPAN = 0.2

# Noiseless output load of the noise copy in model_block.sp, the fit band,
# and the largest error of the fit in power
NOISE_LOAD = 1e-3
NOISE_FIT_LOW = 100
NOISE_FIT_HIGH = 10e6
NOISE_FIT_TOLERANCE = 0.25

# A pole fit whose residual anywhere in the band exceeds this fraction of gm
# is refused; the block as drawn stays within 1%
POLE_FIT_TOLERANCE = 0.05

# Sine test of model_tran.sp: settling periods, then whole periods for the FFT
THD_FREQUENCY = 200e3
THD_AMPLITUDE = 0.100
SETTLE_PERIODS = 3
THD_PERIODS = 5
STEPS_PER_PERIOD = 256

# Amplitude search for the dynamic range
THD_LIMIT = -40.0
THD_TOLERANCE = 0.02
SEARCH_RATIO = 1.5
SEARCH_RUNS = 16
LARGEST_AMPLITUDE = 1.0

NOISE_LOW = 10e3
NOISE_HIGH = 1e6


def log(message):
    print(f"run_model: {message}", flush=True)


def check_model():
    """Return the compiled model, refusing a missing or stale one."""
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI} is missing; build it with make build")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}; rebuild it with make build")
    return MODEL_OSDI


def read_vector(folder, raw, name):
    _, vectors = read_raw(folder / raw)
    if name not in vectors:
        raise BenchError(f"{raw} has no {name}")
    return vectors


# Fits

def fit_isat(vid, current, gm, span=TRANSFER_SPAN):
    """Return Isat of isat*tanh(gm*vid/isat) fitted to the odd part of a transfer swept symmetrically about zero."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if vid.size < 5 or not np.allclose(vid, -vid[::-1], atol=1e-9):
        raise MeasurementError("the transfer sweep must be symmetric about zero")
    odd = 0.5 * (current - current[::-1])
    inside = np.abs(vid) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 5 or vid.max() < span:
        raise MeasurementError(f"the transfer sweep does not span +/-{span:g} V")

    # Start from the peak of the odd part, which is below Isat
    start = max(np.max(np.abs(odd)), gm * span / 10)
    def residual(x):
        isat = np.exp(x[0])
        return (isat * np.tanh(gm * vid[inside] / isat) - odd[inside]) / start

    result = least_squares(residual, [np.log(start)])
    if not result.success:
        raise MeasurementError(f"the Isat fit did not converge: {result.message}")
    return float(np.exp(result.x[0]))


# Largest lag of the doublet, at sqrt(2) times the pole
DOUBLET_LAG = np.arctan(np.sqrt(2)) - np.arctan(np.sqrt(2) / 2)


def doublet(frequency, pole):
    """Mirror transfer (1 + s/(2p)) / (1 + s/p), with the pole in Hz."""
    ratio = 1j * np.asarray(frequency, dtype=float) / pole
    return (1 + ratio / 2) / (1 + ratio)


def fit_pole(frequency, response, gm, low=FIT_LOW, high=FIT_HIGH):
    """Return the pole (Hz) of gm (1 + s/(2p)) / (1 + s/p) fitted to a complex response over low to high."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than 5 points between {low:g} and {high:g} Hz")
    band = frequency[inside]
    normal = response[inside] / gm

    # Start from the phase lag at the top of the band, about f/(2p)
    lag = -np.angle(normal[-1])
    if not 0 < lag < DOUBLET_LAG:
        raise MeasurementError(f"the response lags {np.degrees(lag):.1f} degrees at {band[-1]:.3g} Hz, "
                               f"outside the 0 to {np.degrees(DOUBLET_LAG):.1f} degrees of a doublet")
    start = band[-1] / (2 * np.tan(lag))

    def residual(x):
        error = normal - doublet(band, np.exp(x[0]))
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, [np.log(start)])
    pole = float(np.exp(result.x[0]))
    worst = float(np.max(np.abs(normal - doublet(band, pole))))
    if not result.success or worst > POLE_FIT_TOLERANCE:
        raise MeasurementError(f"the pole fit is off by {100 * worst:.2f}% of gm (pole {pole / 1e6:.3g} MHz)")
    return pole


def fit_capacitance(frequency, admittance, low=FIT_LOW, high=FIT_HIGH):
    """Return C of the imaginary part of an admittance, omega*C, fitted over low to high."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 points between {low:g} and {high:g} Hz")
    omega = 2 * np.pi * frequency[inside]
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega**2))
    if capacitance <= 0:
        raise MeasurementError(f"the capacitance fit is not positive ({capacitance:.3g} F)")
    return capacitance


def fit_noise(frequency, density, low=NOISE_FIT_LOW, high=NOISE_FIT_HIGH):
    """Return (white A^2/Hz, flicker A^2, exponent) of white + flicker/f^exponent fitted to a power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than 5 noise points between {low:g} and {high:g} Hz")
    band = frequency[inside]
    power = density[inside]
    if np.any(power <= 0):
        raise MeasurementError("the noise density is not positive")

    def model(x):
        return np.exp(x[0]) + np.exp(x[1]) / band ** x[2]

    start = [np.log(power[-1]), np.log(power[0] * band[0]), 1.0]
    bounds = ([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0])
    result = least_squares(lambda x: np.log(model(x) / power), start, bounds=bounds)
    worst = float(np.max(np.abs(np.log(model(result.x) / power))))
    if not result.success or worst > np.log(1 + NOISE_FIT_TOLERANCE):
        raise MeasurementError(f"the noise fit is off by {100 * (np.exp(worst) - 1):.1f}% in power")
    white, flicker, exponent = np.exp(result.x[0]), np.exp(result.x[1]), result.x[2]
    return float(white), float(flicker), float(exponent)


def amplitude_at_level(measure, start, level=THD_LIMIT, tolerance=THD_TOLERANCE, ratio=SEARCH_RATIO,
                       runs=SEARCH_RUNS, largest=LARGEST_AMPLITUDE, known=None):
    """Return the amplitude at which measure(amplitude), rising with amplitude, reaches level.

    The search steps by ratio to bracket the level, then refines in log amplitude
    by false position. known holds results already measured.
    """
    results = dict(known or {})

    def value(amplitude):
        if amplitude not in results:
            if len(results) >= runs:
                raise MeasurementError(f"no amplitude within {runs} runs reaches {level:g}")
            results[amplitude] = measure(amplitude)
        return results[amplitude]

    # Bracket the level
    low = high = start
    if value(start) < level:
        while value(high) < level:
            low = high
            high = high * ratio
            if high > largest:
                raise MeasurementError(f"{level:g} is not reached by an amplitude of {largest:g}")
    else:
        while value(low) >= level:
            high = low
            low = low / ratio

    # Refine by false position, with the Illinois step against a stuck end
    log_low, log_high = np.log(low), np.log(high)
    value_low, value_high = value(low) - level, value(high) - level
    side = 0
    while True:
        guess = log_high - value_high * (log_high - log_low) / (value_high - value_low)
        amplitude = float(np.exp(guess))
        error = value(amplitude) - level
        if abs(error) <= tolerance:
            return amplitude
        if error < 0:
            log_low, value_low = guess, error
            if side == -1:
                value_high /= 2
            side = -1
        else:
            log_high, value_high = guess, error
            if side == 1:
                value_low /= 2
            side = 1


# Blocks

def block_parameters(folder, references):
    """Run the transconductor blocks and return the fitted card parameters."""
    run_ngspice(BENCHES / "model_block.sp", folder, log)
    vcm = references["vcm"]

    inp = read_vector(folder, "block_inp.raw", "i(vpout)")
    frequency = inp["frequency"]
    forward = inp["i(vpout)"]
    gm = float(forward[0].real)
    if gm <= 0:
        raise BenchError(f"the held-output gm is {gm:.3g} S")
    pole = fit_pole(frequency, forward, gm)
    cinp = fit_capacitance(frequency, -inp["i(vp)"])

    inn = read_vector(folder, "block_inn.raw", "i(vn)")
    cinn = fit_capacitance(inn["frequency"], -inn["i(vn)"])

    out = read_vector(folder, "block_out.raw", "i(vo)")
    output = -out["i(vo)"]
    if output[0].real <= 0:
        raise BenchError("the output conductance is not positive")
    ro = float(1 / output[0].real)
    cout = fit_capacitance(out["frequency"], output)

    # Offset current at vid = 0 with the output at vcm, as a shift of the null of ro
    point = read_vector(folder, "block_op.raw", "i(vpout)")
    vref = float(vcm + point["i(vpout)"][0] * ro)

    transfer = read_vector(folder, "block_dc.raw", "i(vtout)")
    isat = fit_isat(transfer["v(v-sweep)"], transfer["i(vtout)"], gm)

    noise = read_vector(folder, "block_noise.raw", "onoise_spectrum")
    current = np.abs(noise["onoise_spectrum"]) * (NOISE_LOAD + 1 / ro)
    white, flicker, exponent = fit_noise(noise["frequency"], current**2)

    return {"gm": gm, "isat": isat, "pole": pole, "ro": ro, "vref": vref, "cinp": cinp, "cinn": cinn,
            "cout": cout, "white": white, "flicker": flicker, "flicker_exp": exponent}


def write_card(folder, card, corner):
    """Write model_card.inc: the model load and the card, with the pole scaled by pole_scale."""
    osdi = check_model()
    values = dict(card)
    pole = values.pop("pole")
    fields = " ".join(f"{name}={value:.8g}" for name, value in values.items())
    (folder / "model_card.inc").write_text(
        f"* hortune_gm card fitted at {corner}\n"
        f".control\npre_osdi {osdi}\n.endc\n"
        f".param pole_scale=1\n"
        f".model {CARD} hortune_gm pole={{{pole:.8g}*pole_scale}}\n+ {fields}\n")


def card_figures(card):
    corner = (card["flicker"] / card["white"]) ** (1 / card["flicker_exp"])
    return {
        "gm_us": 1e6 * card["gm"],
        "isat_ua": 1e6 * card["isat"],
        "ro_mohm": 1e-6 * card["ro"],
        "vref_v": card["vref"],
        "pole_mhz": 1e-6 * card["pole"],
        "cinp_ff": 1e15 * card["cinp"],
        "cinn_ff": 1e15 * card["cinn"],
        "cout_ff": 1e15 * card["cout"],
        "noise_white_pa": 1e12 * np.sqrt(card["white"]),
        "noise_corner_khz": 1e-3 * corner,
        "flicker_exp": card["flicker_exp"],
    }


# Model biquad

def write_drive(folder, amplitude, periods, frequency=THD_FREQUENCY, steps=STEPS_PER_PERIOD):
    (folder / "model_drive.inc").write_text(
        "* sine drive of model_tran.sp\n"
        f".param amplitude={amplitude:.8g} frequency={frequency:.8g} periods={periods:d} steps={steps:d}\n")


def run_sine(folder, amplitude, periods, frequency=THD_FREQUENCY, steps=STEPS_PER_PERIOD):
    """Run the model biquad with a sine of amplitude (V peak) and return time and v(vout)."""
    write_drive(folder, amplitude, periods, frequency, steps)
    run_ngspice(BENCHES / "model_tran.sp", folder, log)
    vectors = read_vector(folder, "model_tran.raw", "v(vout)")
    return vectors["time"], vectors["v(vout)"]


def model_thd(folder, amplitude):
    time, vout = run_sine(folder, amplitude, SETTLE_PERIODS + THD_PERIODS)
    thd = thd_dbc(time, vout, THD_FREQUENCY, periods=THD_PERIODS)
    log(f"THD at {2e3 * amplitude:.1f} mVpp: {thd:.2f} dBc")
    return thd


def run_transistor(folder):
    run_ngspice(BENCHES / "model_transistor.sp", folder, log)
    vectors = read_vector(folder, "transistor_ac.raw", "v(vout)")
    return vectors["frequency"], vectors["v(vout)"]


def run_model_biquad(folder):
    """Run model_ac.sp and return the responses with the fitted and the far pole, and the noise."""
    run_ngspice(BENCHES / "model_ac.sp", folder, log)
    results = {}
    for name, raw, vector in (("ac", "model_ac.raw", "v(vout)"), ("far", "model_far.raw", "v(vout)"),
                              ("noise", "model_noise.raw", "onoise_spectrum")):
        vectors = read_vector(folder, raw, vector)
        results[name] = (vectors["frequency"], vectors[vector])
    return results


class Figures:
    """Figures in print order, and the failures that left some out."""

    def __init__(self):
        self.values = {}
        self.failures = []

    def attempt(self, label, action):
        try:
            return action()
        except (BenchError, MeasurementError, OSError, KeyError) as error:
            self.failures.append(f"{label}: {error}")
            log(f"FAILED {label}: {error}")
            return None

    def take(self, name, action):
        value = self.attempt(name, action)
        if value is not None:
            self.values[name] = float(value)
        return value

    def print(self):
        for name, value in self.values.items():
            print(f"{name} = {value:.6g}", flush=True)


def main(figures):
    if len(sys.argv) != 1:
        raise BenchError(USAGE)
    env = signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"), USAGE)
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    references = read_references(BENCHES / "references.inc")
    code = int(read_params(BENCHES / "model_code.inc")["code"])

    # Take another code by hand, e.g. the calibrated one; the decks read the run folder's copy first
    override = os.environ.get("MODEL_CODE", "").strip()
    if override:
        if not override.isdigit() or not 0 <= int(override) <= 31:
            raise BenchError(f"MODEL_CODE must be a code from 0 to 31, not {override!r}")
        code = int(override)
    (folder / "model_code.inc").write_text(f"* hortune model bench code\n.param code={code}\n")
    log(f"model at {corner}, code {code}, vcm {references['vcm']:g} V")
    check_model()
    write_signoff_include(env, folder)
    values = figures.values

    # Run the transistor biquad, then fit the card from the blocks
    transistor = figures.attempt("transistor biquad", lambda: run_transistor(folder))
    card = figures.attempt("block fits", lambda: block_parameters(folder, references))
    if card is None:
        return
    write_card(folder, card, corner)
    for name, value in card_figures(card).items():
        log(f"{name}: {value:.5g}")

    # Compare the corner frequencies
    model = figures.attempt("model biquad", lambda: run_model_biquad(folder))
    if transistor is not None:
        figures.take("f3db_transistor_mhz", lambda: f3db_hz(*transistor) / 1e6)
    if model is not None:
        figures.take("f3db_model_mhz", lambda: f3db_hz(*model["ac"]) / 1e6)
    if "f3db_transistor_mhz" in values and "f3db_model_mhz" in values:
        values["f3db_error_pct"] = abs(100 * (values["f3db_model_mhz"] / values["f3db_transistor_mhz"] - 1))

    # Take the Q rise of the mirror pole alone
    if model is not None:
        q_model = figures.take("q_model", lambda: q_estimate(*model["ac"]))
        q_far = figures.take("q_far_pole", lambda: q_estimate(*model["far"]))
        if q_model is not None and q_far is not None:
            values["mirror_q_rise_pct"] = 100 * (q_model / q_far - 1)
    if transistor is not None:
        figures.take("q_transistor", lambda: q_estimate(*transistor))

    # Measure THD at 200 mVpp, then search for -40 dBc
    thd = figures.take("thd_200mvpp_dbc", lambda: model_thd(folder, THD_AMPLITUDE))
    if thd is not None:
        figures.take("thd_40dbc_mvpp", lambda: 2e3 * amplitude_at_level(
            lambda amplitude: model_thd(folder, amplitude), THD_AMPLITUDE, known={THD_AMPLITUDE: thd}))

    # Refer the output noise to the input through the low-frequency gain, as the amplitude is
    if model is not None:
        figures.take("noise_uvrms", lambda: 1e6 * integrated_noise_vrms(*model["noise"], NOISE_LOW, NOISE_HIGH))
        gain = figures.attempt("low-frequency gain", lambda: low_frequency_gain(*model["ac"]))
        if gain is not None and "noise_uvrms" in values and "thd_40dbc_mvpp" in values:
            amplitude_rms = values["thd_40dbc_mvpp"] / 2e3 / np.sqrt(2)
            noise_rms = values["noise_uvrms"] / 1e6 / gain
            values["dynamic_range_db"] = 20 * np.log10(amplitude_rms / noise_rms)

    values.update(card_figures(card))


if __name__ == "__main__":
    figures = Figures()
    try:
        main(figures)
    except (BenchError, MeasurementError, OSError, KeyError) as error:
        figures.failures.append(str(error))
    figures.print()
    if figures.failures:
        print(f"run_model: FAILED: {'; '.join(figures.failures)}", file=sys.stderr, flush=True)
        sys.exit(1)
