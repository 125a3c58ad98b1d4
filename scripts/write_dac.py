#!/usr/bin/env python3
"""Write circuits/hortune_dac.spice"""

from pathlib import Path

OUT = Path(__file__).resolve().parent.parent / "circuits" / "hortune_dac.spice"

REFERENCE_UNITS = 35
BASE_UNITS = 8
SEGMENT_UNITS = [1, 2, 4, 8, 16]

UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SWITCH = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def units(name, drain, count, note):
    """Return count unit transistors from drain to vss, the first one with its note."""
    lines = []
    for index in range(count):
        comment = f" $ {note}" if index == 0 and note else ""
        lines.append(f"XM{name}_{index} {drain} iref vss vss {UNIT}{comment}")
    return lines


def half_unit(name, drain, note):
    """Return two units in series, which carry 0.48 to 0.49 of a unit at every corner."""
    return [f"XM{name}_top {drain} iref {name}_mid vss {UNIT} $ {note}",
            f"XM{name}_bottom {name}_mid iref vss vss {UNIT}"]


def netlist():
    lines = ["* hortune tail-current DAC",
             "* Written by scripts/write_dac.py; edit the script, not this file.",
             "",
             ".subckt hortune_dac iref code0 code1 code2 code3 code4 done nbias vdd vss"]

    # Reference diode
    lines.append("* reference diode")
    lines += units("ref", "iref", REFERENCE_UNITS,
                   "35 units, so one unit carries 10 uA / 35 = 0.286 uA and the corners need 11 to 35 units "
                   "at 10 uA, which leaves the window of iref room at both ends; every segment is made of the same "
                   "w=1 l=4 unit, because a wider single device carries up to 1.4 times its share (narrow-width "
                   "effect) and breaks the binary weights; W/L of 1/4 holds a unit within about 2.5%")

    # Base and its half unit
    lines += ["", "* base segment"]
    lines += units("base", "base", BASE_UNITS,
                   "8 units and a half unit, 9 units with the rounding half unit after done: a tail runs from "
                   "4.9 to 22 uA, a 4.4:1 current span for about 2.2:1 in gm")
    lines += half_unit("half", "base", "half unit of the base")
    lines.append(f"XSbase sum vdd base vss {SWITCH} $ always on, matches the drop of the code switches")

    # Rounding half unit
    lines += ["", "* rounding half unit",
              "* It is off during the search and on after done, so the search keeps the code",
              "* nearest the exact current rather than the one below it."]
    lines += half_unit("round", "round", "same series pair as the base's half unit")
    lines.append(f"XSround sum done round vss {SWITCH} $ switch, as for the code bits")

    # Binary segments
    for bit, count in enumerate(SEGMENT_UNITS):
        lines += ["", f"* code bit {bit}"]
        lines += units(f"seg{bit}", f"seg{bit}", count, f"{count} unit{'s' if count > 1 else ''}")
        lines.append(f"XSseg{bit} sum code{bit} seg{bit} vss {SWITCH} $ switch, 1 kohm class on-resistance "
                     "is negligible against the segment")

    # Mirror, tail bias and wiring
    lines += ["",
              "* summing diode and turn-round mirror",
              "XMsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, "
              "so the summing node stays near 0.5 V at code 31 and the segments keep their drain voltage",
              "XMcopy nbias sum vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 "
              "$ 2:1 copy into the tail-bias diode",
              "",
              "* tail-bias diode",
              "XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 "
              "$ same size and current as each tail; its gm settles the 9 pF of six gates in 40 ns, so nbias is "
              "within 0.1 mV before auto-zero ends",
              "",
              "* wire load",
              "Cwr iref vss 5f $ estimated wiring to the pin",
              "Cws sum vss 5f $ estimated wiring across the segments",
              "Cwb nbias vss 20f $ estimated wiring to the five tails",
              ".ends hortune_dac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUT.write_text(netlist())
    print(f"write_dac: wrote {OUT}")
