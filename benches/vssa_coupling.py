"""Coupling onto vssa from the comparator's nets that swing at the trip, read from its extraction."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "comparator"
GROUND = "vssa"

# first and amp swing through the trip, out rail to rail after them. held and held_mid follow
# amp through the sink's and the T-switch's overlap capacitance, held_ref follows held_mid
# through the tie, and tie is the second stage's own switch control, all on vss.
NETS = ["first", "xsecond_amp", "out", "xsecond_held", "xsecond_held_mid", "xsecond_held_ref", "tie"]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumakg])?[a-z]*$", re.IGNORECASE)


class CouplingError(RuntimeError):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if match is None:
        raise CouplingError(f"capacitance {text!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def subcircuit_lines(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            lines = []
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise CouplingError(f"no complete subcircuit {cell} in the netlist")


def couplings(text, cell=CELL, ground=GROUND):
    """Total capacitance from each net onto the ground, in fF, over the cell's capacitors."""
    totals = defaultdict(float)
    found = set()
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "c":
            found.update(word.lower() for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor line not understood: {line}")
        first, second = words[1].lower(), words[2].lower()
        found.update((first, second))
        farads = spice_value(words[3])
        if first == second:
            continue
        if ground in (first, second):
            other = second if first == ground else first
            totals[other] += farads * 1e15
    if ground not in found:
        raise CouplingError(f"no net {ground} in {cell}")
    return dict(totals), found


def coupling_total(text, nets=NETS, cell=CELL, ground=GROUND):
    totals, found = couplings(text, cell, ground)
    missing = [net for net in nets if net not in found]
    if missing:
        raise CouplingError(f"{cell} has no net {', '.join(missing)}")
    parts = {net: totals.get(net, 0.0) for net in nets}
    return sum(parts.values()), parts


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        print("error: vssa_coupling: SIGNOFF_NETLIST is not set; run this bench through signoff",
              file=sys.stderr)
        return 1
    try:
        total, parts = coupling_total(netlist.read_text())
    except (OSError, CouplingError) as error:
        print(f"error: vssa_coupling: {error}", file=sys.stderr)
        return 1
    for net, farads in parts.items():
        print(f"{net}_to_vssa_ff = {farads:.4f}")
    print(f"vssa_coupling_ff = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
