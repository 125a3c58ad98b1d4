#!/usr/bin/env python3
"""hortune whole-filter bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    BenchError,
    CosimLoadError,
    MeasurementError,
    integrated_noise_vrms,
    read_raw,
    read_references,
    run_ngspice,
    response_figures,
    signoff_environment,
    thd_dbc,
    tone_amplitude,
    write_signoff_include,
)

USAGE = """usage: run_filter.py cal|thd|noise|tone|includes

signoff runs this script with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_CORNER set. The script writes signoff.inc, levels.inc
and found_code.inc into $SIGNOFF_DIR and runs the decks of benches/ there.

To run the calibration by hand, set the first three variables, then:
    python3 benches/run_filter.py includes
    cp build/OUT/spice/.spiceinit $SIGNOFF_DIR
    cd $SIGNOFF_DIR && ngspice PROJECT/benches/calibration.sp
where build/OUT is the --out folder of any signoff run, whose .spiceinit sets
the same ngspice options. The folder of a finished cal run already holds the
includes. The tied decks also need found_code.inc, a single line .param code=N"""

# Hierarchy levels above the kit cells, in the order the decks include them
LEVELS = ["hortune_analog", "hortune_logic", "hortune"]

# Timing of benches/calibration.sp
CLOCK_PERIOD = 100e-9

# Sine test of benches/tied_thd.sp
THD_FREQUENCY = 200e3
THD_PERIODS = 4

# Tone of benches/tied_tone.sp
TONE_FREQUENCY = 1e6
TONE_AMPLITUDE = 0.010
TONE_PERIODS = 4

# Noise band
NOISE_LOW = 10e3
NOISE_HIGH = 1e6

CODE_BITS = ["code0", "code1", "code2", "code3", "code4"]
ANALYSIS_DECKS = {"cal": "tied_ac", "thd": "tied_thd", "noise": "tied_noise", "tone": "tied_tone"}


def log(message):
    print(f"run_filter: {message}", flush=True)


def write_includes(env, folder):
    """Write signoff.inc and levels.inc into the run folder, and return the d_cosim libraries they name."""
    write_signoff_include(env, folder)

    # Fill in $ROOT, which only the sign-off tool expands, in a copy of each level that uses it
    lines = ["* hortune hierarchy"]
    libraries = []
    for name in LEVELS:
        source = ROOT / "circuits" / f"{name}.spice"
        text = source.read_text()
        if "$ROOT" in text:
            text = text.replace("$ROOT", str(ROOT))
            source = folder / source.name
            source.write_text(text)
        libraries += re.findall(r'\bsimulation\s*=\s*"([^"]+)"', text)
        lines.append(f'.include "{source}"')
    (folder / "levels.inc").write_text("\n".join(lines) + "\n")
    return libraries


def crossing(time, value, level, after=0.0):
    """First rising crossing of level after a time, interpolated."""
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0]
    if index.size == 0:
        raise BenchError(f"no rising crossing of {level:.3g} V after {after * 1e6:.3g} us")
    i = index[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def calibrate(env, folder, libraries):
    """Run the calibration transient and return its figures and the found code."""
    for library in libraries:
        if not Path(library).is_file():
            raise BenchError(f"the logic library {library} is missing; build it with make build")
    run_ngspice(BENCHES / "calibration.sp", folder, log)
    _, vectors = read_raw(folder / "calibration.raw")
    time = vectors["time"]
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2

    release = crossing(time, vectors["v(rst_n)"], half)
    finish = crossing(time, vectors["v(done)"], half, after=release)
    cycles = (finish - release) / CLOCK_PERIOD

    # Read the code once every output has settled
    last = time >= time[-1] - 0.2e-6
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


def operating_point(output, name):
    for line in output.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() == name:
            return float(words[1])
    raise BenchError(f"the operating point has no {name}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in (*ANALYSIS_DECKS, "includes"):
        raise BenchError(USAGE)
    analysis = sys.argv[1]

    # Write the includes alone for a run by hand
    if analysis == "includes":
        env = signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        folder = Path(env["SIGNOFF_DIR"])
        write_includes(env, folder)
        log(f"wrote signoff.inc and levels.inc into {folder}")
        return

    env = signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"))
    folder = Path(env["SIGNOFF_DIR"])
    references = read_references(BENCHES / "references.inc")
    log(f"{analysis} at {env['SIGNOFF_CORNER']}, references " + ", ".join(f"{name} {value:g} V" for name, value in references.items()))
    if references["vcm"] - references["vcal"] <= 0:
        raise BenchError("vcal must lie below vcm, since the calibration integrates the step vcm - vcal")
    libraries = write_includes(env, folder)

    found = calibrate(env, folder, libraries)
    code = found["code"]
    log(f"calibration ended at code {code} after {found['cycles']:.2f} cycles")
    figures = {"code": code}

    (folder / "found_code.inc").write_text(f"* code found by the calibration\n.param code={code}\n")
    output = run_ngspice(BENCHES / f"{ANALYSIS_DECKS[analysis]}.sp", folder, log)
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CosimLoadError, MeasurementError, OSError, KeyError) as error:
        print(f"run_filter: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
