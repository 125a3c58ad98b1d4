#!/usr/bin/env python3
"""hortune whole-filter bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, integrated_noise_vrms, read_raw, response_figures, thd_dbc, tone_amplitude  # noqa: E402

# Bench references
VCM = 0.90
VCAL = VCM - 0.050
VTHR = 1.275
IREF = 10e-6
CLOCK_PERIOD = 100e-9
RESET_RELEASE = 1.25e-6
CALIBRATION_END = 7.6e-6

# Sine test
THD_FREQUENCY = 200e3
THD_AMPLITUDE = 0.050
THD_PERIODS = 4
THD_SETTLE = 10e-6

# Tone check of the .ac result
TONE_FREQUENCY = 1e6
TONE_AMPLITUDE = 0.010
TONE_PERIODS = 4

# Noise band
NOISE_LOW = 10e3
NOISE_HIGH = 1e6

LEVELS = ["hortune_ota", "hortune_biquad", "hortune_replica", "hortune_core", "hortune_analog", "hortune_logic", "hortune"]
CODE_BITS = ["code0", "code1", "code2", "code3", "code4"]


class BenchError(Exception):
    pass


def log(message):
    print(f"run_filter: {message}", flush=True)


def environment():
    """The paths and corner that the sign-off tool hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run this bench through signoff sim or signoff run")
    return {name: os.environ[name] for name in names}


def levels_text():
    """The hierarchy above the leaf cells, with $ROOT filled in for the cosimulation library."""
    parts = []
    for name in LEVELS[1:]:
        text = (ROOT / "circuits" / f"{name}.spice").read_text()
        parts.append(text.replace("$ROOT", str(ROOT)))
    return "\n".join(parts)


def bench_sources(vdd, supply_ramp):
    """Supplies and references through real source impedances, and the next-stage load on vout."""
    supply = f"pwl(0 0 0.5u {vdd})" if supply_ramp else f"{vdd}"
    iref = f"pwl(0 0 0.5u {IREF})" if supply_ramp else f"{IREF}"
    return f"""
* supply and references
Vsupply vdd 0 {supply}
Iref 0 iref {iref}
Vcm vcm_source 0 {VCM}
Rcm vcm_source vcm 100
Vcal vcal_source 0 {VCAL}
Rcal vcal_source vcal 100
Vthr vthr_source 0 {VTHR}
Rthr vthr_source vthr 100

* next stage on vout, biased from its own diode
Iload 0 load_bias {IREF / 2.5}
Xload_bias load_bias load_bias 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xload vout vcm load_out load_bias vdd 0 hortune_ota
Rload load_out vcm 10meg
Cload load_out 0 1p
"""


def deck_head(env, title):
    return f"""{title}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
{levels_text()}
"""


def calibration_deck(env):
    """The whole circuit, logic included, from a supply ramp through calibration."""
    vdd = float(env["SIGNOFF_VDD"])
    return deck_head(env, "hortune calibration transient") + bench_sources(vdd, True) + f"""
* signal input at the common mode
Vin vin_source 0 {VCM}
Rin vin_source vin 1k

* clock and reset, 1 ns edges through 1 kohm
Vclk clk_source 0 pulse(0 {vdd} 0.6u 1n 1n 49n {CLOCK_PERIOD})
Rclk clk_source clk 1k
Vrst_n rst_n_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {vdd})
Rrst_n rst_n_source rst_n 1k

Xdut vin vout vcm vcal vthr iref clk rst_n done code0 code1 code2 code3 code4 vdd 0 hortune

.control
save v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(vout) v(vcm) i(vsupply)
tran 1n {CALIBRATION_END} uic
write calibration.raw
.endc
.end
"""


def tied_deck(env, code, analysis):
    """The analog side with the drivers' inputs tied to a code, as after done."""
    vdd = float(env["SIGNOFF_VDD"])
    ties = [f"V{bit} l{bit}_source 0 {vdd if code >> index & 1 else 0}\nR{bit} l{bit}_source l{bit} 1k" for index, bit in enumerate(CODE_BITS)]
    levels = {"rst": vdd, "az": 0, "step": 0, "cmp_clk": 0, "done": vdd}
    ties += [f"V{name} l{name}_source 0 {level}\nR{name} l{name}_source l{name} 1k" for name, level in levels.items()]
    if analysis == "thd":
        source = f"Vin vin_source 0 dc {VCM} sin({VCM} {THD_AMPLITUDE} {THD_FREQUENCY})"
        stop = THD_SETTLE + THD_PERIODS / THD_FREQUENCY
        control = f"save v(vout)\ntran 2n {stop} 0 5n\nwrite analysis.raw"
    elif analysis == "tone":
        source = f"Vin vin_source 0 dc {VCM} ac 1 sin({VCM} {TONE_AMPLITUDE} {TONE_FREQUENCY})"
        control = (f"ac lin 1 {TONE_FREQUENCY} {TONE_FREQUENCY}\nlet ac_gain = db(v(vout))\nprint ac_gain\n"
                   f"save v(vout)\ntran 1n 8u 0 2n\nwrite analysis.raw v(vout)")
    elif analysis == "noise":
        source = f"Vin vin_source 0 dc {VCM} ac 1"
        control = "noise v(vout) vin dec 40 1k 10meg\nsetplot noise1\nwrite analysis.raw onoise_spectrum"
    else:
        source = f"Vin vin_source 0 dc {VCM} ac 1"
        # The offset is taken at code 0, before calibration, and the sources go back to the code for .ac
        to_zero = "\n".join(f"alter v{bit} dc = 0" for bit in CODE_BITS)
        back = "\n".join(f"alter v{bit} dc = {vdd if code >> index & 1 else 0}" for index, bit in enumerate(CODE_BITS))
        control = (f"op\nlet found_offset = v(vout) - v(vcm)\nprint found_offset\n{to_zero}\nop\n"
                   f"let reset_offset = v(vout) - v(vcm)\nprint reset_offset\n{back}\nac dec 50 10k 10meg\nwrite analysis.raw v(vout)")
    return deck_head(env, f"hortune {analysis} at code {code}") + bench_sources(vdd, False) + f"""
* signal input
{source}
Rin vin_source vin 1k

Xdut vin vout vcm vcal vthr iref lcode0 lcode1 lcode2 lcode3 lcode4 lrst laz lstep lcmp_clk ldone
+ cmp code0 code1 code2 code3 code4 done vdd 0 hortune_analog

* drivers' inputs tied to the found code
{chr(10).join(ties)}
Ccmp cmp 0 2f

.control
{control}
.endc
.end
"""


def run_ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return done.stdout


def crossing(time, value, level, after=0.0):
    """First rising crossing of level after a time, interpolated."""
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0]
    if index.size == 0:
        raise BenchError(f"no rising crossing of {level:.3g} V after {after * 1e6:.3g} us")
    i = index[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def calibrate(env, folder):
    """Run the calibration transient and return its figures and the found code."""
    run_ngspice(calibration_deck(env), "calibration", folder)
    _, vectors = read_raw(folder / "calibration.raw")
    time = vectors["time"]
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2

    release = crossing(time, vectors["v(rst_n)"], half)
    finish = crossing(time, vectors["v(done)"], half, after=release)
    cycles = (finish - release) / CLOCK_PERIOD

    # Read the code once every output has settled
    last = time >= CALIBRATION_END - 0.2e-6
    code = 0
    for index, bit in enumerate(CODE_BITS):
        level = vectors[f"v({bit})"][last]
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise BenchError(f"{bit} is between the rails after done")
        code |= int(level.mean() > half) << index

    # Take the idle current after done
    window = time >= finish + 0.2e-6
    if np.count_nonzero(window) < 10:
        raise BenchError("the transient ends too soon after done for the idle current")
    current = -vectors["i(vsupply)"][window]
    idd = np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
    offset = vectors["v(vout)"][last] - vectors["v(vcm)"][last]
    return {"code": code, "cycles": cycles, "idd_ua": idd * 1e6, "offset_mv": 1e3 * offset.mean()}


def check_same_sample(found, offset_mv):
    """The two decks must draw the same mismatch sample, so the offset at the found code must agree."""
    log(f"offset at code {found['code']}: {found['offset_mv']:.3f} mV in the transient, {offset_mv:.3f} mV in the operating point")
    if abs(found["offset_mv"] - offset_mv) > 0.5:
        raise BenchError("the analysis deck does not see the calibration's mismatch sample")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("cal", "thd", "noise", "tone"):
        raise BenchError("usage: run_filter.py cal|thd|noise|tone")
    analysis = sys.argv[1]
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    log(f"{analysis} at {env['SIGNOFF_CORNER']}")

    found = calibrate(env, folder)
    code = found["code"]
    log(f"calibration ended at code {code} after {found['cycles']:.2f} cycles")
    figures = {"code": code}

    output = run_ngspice(tied_deck(env, code, analysis), "analysis", folder)
    _, vectors = read_raw(folder / "analysis.raw")
    if analysis == "cal":
        figures.update(response_figures(vectors["frequency"], vectors["v(vout)"]))
        figures["cycles"] = found["cycles"]
        figures["idd_ua"] = found["idd_ua"]
        figures["offset_mv"] = 1e3 * operating_point(output, "reset_offset")
        check_same_sample(found, 1e3 * operating_point(output, "found_offset"))
    elif analysis == "thd":
        figures["thd_dbc"] = thd_dbc(vectors["time"], vectors["v(vout)"], THD_FREQUENCY, periods=THD_PERIODS)
    elif analysis == "tone":
        amplitude = tone_amplitude(vectors["time"], vectors["v(vout)"], TONE_FREQUENCY, periods=TONE_PERIODS)
        figures["ac_gain_db"] = operating_point(output, "ac_gain")
        figures["tone_gain_db"] = 20 * np.log10(amplitude / TONE_AMPLITUDE)
        figures["error_db"] = figures["tone_gain_db"] - figures["ac_gain_db"]
    else:
        density = np.abs(vectors["onoise_spectrum"])
        figures["noise_uvrms"] = 1e6 * integrated_noise_vrms(vectors["frequency"], density, NOISE_LOW, NOISE_HIGH)
        log("the noise is an estimate from .noise at the found code with the clocks stopped, not a periodic noise analysis")

    keep = {"cal": ["code", "f3db_mhz", "cycles", "gain_100k_db", "peaking_db", "q_rise_pct", "idd_ua", "offset_mv"],
            "thd": ["code", "thd_dbc"], "noise": ["code", "noise_uvrms"],
            "tone": ["code", "ac_gain_db", "tone_gain_db", "error_db"]}[analysis]
    for name in keep:
        print(f"{name} = {float(figures[name]):.6g}")


def operating_point(output, name):
    for line in output.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() == name:
            return float(words[1])
    raise BenchError(f"the operating point has no {name}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, KeyError) as error:
        print(f"run_filter: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
