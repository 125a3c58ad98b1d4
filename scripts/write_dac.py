#!/usr/bin/env python3
"""Write the DAC netlist and its unit plan"""

import math
from pathlib import Path

REFERENCE_UNITS = 35
BASE_UNITS = 8
SEGMENT_UNITS = [1, 2, 4, 8, 16]

UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SWITCH = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "hortune_dac.spice"
PLAN = ROOT / "layout" / "hortune_dac_units.tcl"

# Drain, gate and source of each kind of unit
TERMINALS = {
    "ref": ("iref", "iref", "vss"),
    "base": ("base", "iref", "vss"),
    "half_top": ("base", "iref", "half_mid"),
    "half_bottom": ("half_mid", "iref", "vss"),
    "round_top": ("round", "iref", "round_mid"),
    "round_bottom": ("round_mid", "iref", "vss"),
    **{f"seg{bit}": (f"seg{bit}", "iref", "vss") for bit in range(len(SEGMENT_UNITS))},
    "spare": ("vss", "vss", "vss"),
}


def unit(name, kind, note=""):
    """Return one unit transistor of the given kind."""
    drain, gate, source = TERMINALS[kind]
    comment = f" $ {note}" if note else ""
    return f"XM{name} {drain} {gate} {source} vss {UNIT}{comment}"


def units(name, kind, count, note):
    """Return count units of one kind, the first one with its note."""
    return [unit(f"{name}_{index}", kind, note if index == 0 else "") for index in range(count)]


def half_unit(name, note):
    """Return two units in series, which carry 0.48 to 0.49 of a unit at every corner."""
    return [unit(f"{name}_top", f"{name}_top", note), unit(f"{name}_bottom", f"{name}_bottom")]


def netlist():
    lines = ["* hortune tail-current DAC",
             "* Written by scripts/write_dac.py; edit the script, not this file.",
             "",
             ".subckt hortune_dac iref code0 code1 code2 code3 code4 done nbias vdd vss"]

    # Reference diode
    lines.append("* reference diode")
    lines += units("ref", "ref", REFERENCE_UNITS,
                   "35 units, so one unit carries 10 uA / 35 = 0.286 uA and the corners need 11 to 35 units "
                   "at 10 uA, which leaves the window of iref room at both ends; every segment is made of the same "
                   "w=1 l=4 unit, because a wider single device carries up to 1.4 times its share (narrow-width "
                   "effect) and breaks the binary weights; W/L of 1/4 holds a unit within about 2.5%")

    # Base and its half unit
    lines += ["", "* base segment"]
    lines += units("base", "base", BASE_UNITS,
                   "8 units and a half unit, 9 units with the rounding half unit after done: a tail runs from "
                   "4.9 to 22 uA, a 4.4:1 current span for about 2.2:1 in gm")
    lines += half_unit("half", "half unit of the base")
    lines.append(f"XSbase sum vdd base vss {SWITCH} $ always on, matches the drop of the code switches")

    # Rounding half unit
    lines += ["", "* rounding half unit",
              "* It is off during the search and on after done, so the search keeps the code",
              "* nearest the exact current rather than the one below it."]
    lines += half_unit("round", "same series pair as the base's half unit")
    lines.append(f"XSround sum done round vss {SWITCH} $ switch, as for the code bits")

    # Binary segments
    for bit, count in enumerate(SEGMENT_UNITS):
        lines += ["", f"* code bit {bit}"]
        lines += units(f"seg{bit}", f"seg{bit}", count, f"{count} unit{'s' if count > 1 else ''}")
        lines.append(f"XSseg{bit} sum code{bit} seg{bit} vss {SWITCH} $ switch, 1 kohm class on-resistance "
                     "is negligible against the segment")

    # Mirror and tail bias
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
              ".ends hortune_dac"]
    return "\n".join(lines) + "\n"


def unit_plan():
    """Place every unit on a square grid about one centre; return the grid and the odd units' notes."""
    groups = {"ref": REFERENCE_UNITS, "base": BASE_UNITS, "half": 2, "round": 2}
    groups.update({f"seg{bit}": count for bit, count in enumerate(SEGMENT_UNITS)})
    size = 1
    while size * size < sum(groups.values()):
        size += 2
    groups["spare"] = size * size - sum(groups.values())
    middle = size // 2

    # Take the centre for the 1-unit segment
    grid = {(middle, middle): "seg0"}
    remaining = dict(groups)
    remaining["seg0"] -= 1

    # List mirror pairs about the centre, nearest first
    pairs = [((row, col), (size - 1 - row, size - 1 - col))
             for row in range(size) for col in range(size)
             if (row, col) < (size - 1 - row, size - 1 - col)]
    pairs.sort(key=lambda pair: ((pair[0][0] - middle) ** 2 + (pair[0][1] - middle) ** 2,
                                 math.atan2(pair[0][0] - middle, pair[0][1] - middle)))

    # Pair up the odd units next to the centre, where they move their centroids least
    odd = [name for name, count in remaining.items() if count % 2]
    notes = []
    for first, second in zip(odd[::2], odd[1::2]):
        near, far = pairs.pop(0)
        grid[near], grid[far] = first, second
        remaining[first] -= 1
        remaining[second] -= 1
        notes.append((first, second, near, far))

    # Put the spares on the outermost pairs
    for _ in range(remaining.pop("spare") // 2):
        near, far = pairs.pop()
        grid[near] = grid[far] = "spare"

    # Deal the other pairs out from the centre in proportion to each group's size
    wanted = {name: count // 2 for name, count in remaining.items() if count}
    dealt = {name: 0 for name in wanted}
    total = sum(wanted.values())
    for index, (near, far) in enumerate(pairs):
        name = max(wanted, key=lambda n: (wanted[n] * (index + 1) / total - dealt[n], wanted[n]))
        dealt[name] += 1
        if name in ("half", "round"):
            grid[near], grid[far] = f"{name}_top", f"{name}_bottom"
        else:
            grid[near] = grid[far] = name
    return size, grid, groups, notes


def shift(place, middle, count):
    """Describe how far one unit off the centre moves the centroid of count units."""
    words = []
    for offset, pitch, down, up in ((place[0] - middle, "row", "down", "up"),
                                    (place[1] - middle, "column", "left", "right")):
        if offset:
            words.append(f"{down if offset < 0 else up} by {abs(offset)}/{count} of a {pitch} pitch")
    return " and ".join(words)


def plan_text(size, grid, groups, notes):
    lines = ["# hortune_dac unit plan",
             "# Written by scripts/write_dac.py; edit the script, not this file.",
             "",
             f"# Unit kinds of the {size} x {size} array, bottom row first, without the ring of dummies",
             "# that layout/hortune_dac.tcl adds. Each group is placed in mirror pairs about the",
             "# centre, so its centroid is the centre, and each series pair has its top and bottom",
             "# units on opposite sides of the centre. The 1-unit segment takes the centre unit."]
    middle = size // 2
    for first, second, near, far in notes:
        lines += [f"# {first} and {second} have odd counts, so exact symmetry is impossible for them.",
                  f"# Their odd units sit next to the centre, at row {near[0]} column {near[1]} and row {far[0]}"
                  f" column {far[1]},",
                  f"# which moves the centroid of {first} {shift(near, middle, groups[first])}",
                  f"# and that of {second} {shift(far, middle, groups[second])}."]
    lines.append("set unit_rows {")
    width = max(len(kind) for kind in grid.values())
    for row in range(size):
        lines.append("    {" + " ".join(f"{grid[(row, col)]:<{width}}" for col in range(size)).rstrip() + "}")
    lines += ["}", "", "# Drain, gate and source of each kind", "set unit_terminals {"]
    for kind, nets in TERMINALS.items():
        lines.append(f"    {kind:<{width}} {{{' '.join(nets)}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    NETLIST.write_text(netlist())
    print(f"write_dac: wrote {NETLIST.relative_to(ROOT)}")
    size, grid, groups, notes = unit_plan()
    PLAN.write_text(plan_text(size, grid, groups, notes))
    print(f"write_dac: wrote {PLAN.relative_to(ROOT)}, {size} x {size} units with {groups['spare']} spare")
