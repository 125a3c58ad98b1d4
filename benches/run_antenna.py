#!/usr/bin/env python3
"""hortune antenna bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"

USAGE = "usage: run_antenna.py CELL (reads build/layout/CELL.gds, which make build writes)"

# The extraction of hortune_analog takes about a minute
TIMEOUT_S = 900

# Magic's internal unit on sky130, in um
INTERNAL_UM = 0.005

END_MARKER = "run_antenna: magic done"

# Relay at most this many other lines from Magic's error stream
RELAY_LIMIT = 20

# Magic prints each violation only with its debug flag set, on its error stream
VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")
GATE = re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
AREA = re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")
CELL = re.compile(r"^Cell: (\S+)$")


class BenchError(Exception):
    pass


def log(message):
    print(f"run_antenna: {message}", flush=True)


# Magic quits before the end marker when the layout holds no such cell, since load would make an empty one
def magic_script(cell, gds):
    return "\n".join([
        f"gds read {gds}",
        f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{ quit -noprompt }}",
        f"load {cell}",
        "select top cell",
        "extract do local",
        "extract all",
        "antennacheck debug",
        "antennacheck",
        f'puts "{END_MARKER}"',
        "quit -noprompt",
        "",
    ])


def run_magic(cell, gds, folder):
    magic = shutil.which("magic")
    if magic is None:
        raise BenchError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise BenchError(f"missing Magic start-up file {rcfile}")

    script = folder / f"antenna_{cell}.tcl"
    script.write_text(magic_script(cell, gds))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    log(f"extracting {cell} and checking its antennas in {folder}")
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"magic did not finish within {TIMEOUT_S} s")
    (folder / f"antenna_{cell}.log").write_text(" ".join(command) + "\n" + done.stdout)
    (folder / f"antenna_{cell}.err").write_text(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"magic stopped with exit {done.returncode}")
    return done.stdout.splitlines(), done.stderr.splitlines()


def to_um(match):
    x1, y1, x2, y2 = (int(value) * INTERNAL_UM for value in match.groups())
    return f"({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um"


# Fail unless the check ran to its end on the extracted cell
def check_finished(lines, cell):
    try:
        start = lines.index("Running antenna checks.")
        end = lines.index("antennacheck finished.", start)
    except ValueError:
        raise BenchError("magic did not report a finished antenna check")
    if END_MARKER not in lines[end:]:
        raise BenchError("magic stopped before the end of its script")
    if not any(line.startswith(f"Extracting {cell} into") for line in lines[:start]):
        raise BenchError(f"magic did not extract {cell}")


# Read every violation; a line about antennas that is not understood fails the bench
def read_violations(errors, cell):
    violations = []
    owner = None
    relayed = 0
    for line in errors:
        line = line.strip()
        if not line:
            continue
        if match := CELL.match(line):
            owner = match.group(1)
        elif match := VIOLATION.match(line):
            plane = match.group(1) + (" contact" if match.group(2) else "")
            violations.append({"cell": owner, "plane": plane})
            owner = None
        elif match := RATIO.match(line):
            if not violations or "ratio" in violations[-1]:
                raise BenchError(f"ratio without a violation: {line}")
            violations[-1]["ratio"] = float(match.group(1))
            violations[-1]["limit"] = float(match.group(2))
        elif match := GATE.match(line):
            if not violations or "gate" in violations[-1]:
                raise BenchError(f"gate without a violation: {line}")
            violations[-1]["gate"] = to_um(match)
        elif match := AREA.match(line):
            if not violations or "area" in violations[-1]:
                raise BenchError(f"antenna area without a violation: {line}")
            violations[-1]["area"] = to_um(match)
        elif "antenna" in line.lower():
            raise BenchError(f"unread line from the antenna check: {line}")
        else:
            relayed += 1
            if relayed <= RELAY_LIMIT:
                log(f"magic: {line}")

    if relayed > RELAY_LIMIT:
        log(f"{relayed - RELAY_LIMIT} more lines from magic are in antenna_{cell}.err")
    for violation in violations:
        missing = {"ratio", "gate", "area"} - violation.keys()
        if missing:
            raise BenchError(f"a violation on {violation['plane']} lacks its {', '.join(sorted(missing))}")
    return violations


# Confirm that the extracted netlist that signoff hands the bench is of the same cell
def check_netlist(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return
    raise BenchError(f"{netlist} holds no subcircuit {cell}")


def main():
    # Take the cell and find its layout
    if len(sys.argv) != 2 or sys.argv[1].startswith("-"):
        print(USAGE, file=sys.stderr)
        sys.exit(2)
    cell = sys.argv[1]
    gds = LAYOUT / f"{cell}.gds"
    if not gds.is_file():
        raise BenchError(f"missing layout {gds}; run make build first")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "antenna" / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the netlist that signoff extracted, when run by signoff
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        check_netlist(Path(netlist), cell)
        log(f"found the extracted {cell} in {netlist}")

    # Extract, check and read the report
    lines, errors = run_magic(cell, gds, folder)
    check_finished(lines, cell)
    violations = read_violations(errors, cell)

    # Report each violation with its gate
    for violation in violations:
        device = violation["cell"] or "a gate tied to diffusion"
        log(f"violation on {violation['plane']}: ratio {violation['ratio']:g} over {violation['limit']:g}, "
            f"{device}, gate {violation['gate']}, antenna piece {violation['area']}")
    worst = max((violation["ratio"] for violation in violations), default=None)
    log(f"{len(violations)} violations in {cell}" + (f", worst ratio {worst:g}" if violations else ""))
    print(f"violations = {len(violations)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"run_antenna: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
