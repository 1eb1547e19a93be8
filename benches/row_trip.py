"""Columns in a dark row on grounds split through the drawn grid, against ideal grounds."""

import re
import sys

import numpy as np

from column_measure import MeasureError, analog_code_mv, average, row_times
from column_run import ROOT, Corner, main, report, set_step, simulate
from conversion import CYCLE, HOLD_END, LIGHT, START, STIMULUS
from floorplan import FloorplanError, bands

STEPS_MV = (100.0, 500.0, 900.0)
# The first search starts from the conversion bench's 16 fC for 400 mV, and each later one from
# the charge per mV that the step before it found.
FIRST_FC_PER_MV = 0.04

# Every run stops after the signal trip. The full build of the logic is used throughout because
# the bench build's 576-code signal count ends before a 500 mV trip, and it costs nothing here.
CODE = CYCLE / 2
TRIP_MARGIN_CODES = 250  # the reset trip comes about 88 codes in, at every step
SEARCH_STOP = HOLD_END + 100e-9

# GRID
# Each net's resistance over one 20 um strip comes from its drawn bands in the GDS, all its
# full-width shapes in parallel, at the kit's sheet resistances.
GRID_NETS = ("vdd", "vss", "vssa")


def strip_ohms():
    try:
        found = bands()
    except FloorplanError as error:
        raise MeasureError(f"the grid's bands can't be read: {error}") from None
    missing = [net for net in GRID_NETS if net not in found]
    if missing:
        raise MeasureError(f"no drawn band for {', '.join(missing)}")
    return {net: found[net].strip_ohm for net in GRID_NETS}


ROW_COLUMNS = 1280
PAD_PITCH = 128  # strips between pads
SECTIONS = 8  # ladder sections between two pads, column under test at the middle node
BOND_HENRY = 2e-9
BOND_OHMS = 0.1
# MOS decoupling beside each pad, from each ground to vdd: 200 pF is about 24,000 um2 of thin
# gate oxide, a 10 um band under the pad's 2.56 mm share of the row.
DECAP_FARAD = 200e-12

# LOGIC CURRENT
# The stock flow's report_power on column_logic (6_finish.rpt) gives 299 uW at its slow corner
# (ss, 1.60 V) and 432 uW at its fast corner (ff, 1.95 V), at the flow's default switching
# activity. Both are close to P = G vdd^2, G = 117 and 114 uS, so a counting column draws
# G vdd with the larger G. The figure holds the sequencer and the output register beside the
# counter, so it bounds the counter's own current from above.
LOGIC_SIEMENS = 117e-6
GATE_VOLTS = 0.05  # width of the smooth steps that start and stop the counters' current
# The counters draw their charge at the clock's edges, 10 ns apart, so their mean current is
# taken through a 10 ns RC and does not start or stop faster than the edges come.
GATE_SECONDS = 10e-9

NETS = ("vdd", "vss", "vssa")
SHARED_PORTS = ("ramp", "pd", "az", "rst", "tx", "sel", "vdd5")
OWN_NETS = ("ibias", "photodiode", "col", "out", "comp")
LIGHT_SOURCES = ("iphoto",)
RAMP_RETURN = "vssa_grid0"


# ROW ARITHMETIC

def node_columns(sections=SECTIONS, pitch=PAD_PITCH):
    """Columns lumped at each ladder node between two pads, pads at both ends.

    A node takes the strips nearer to it than to its neighbours. With pads at every pitch and a
    uniform row, no current crosses the middle between two pads, so each pad also carries the
    half pitch beyond it.
    """
    if sections < 2 or sections % 2 or pitch % (2 * sections):
        raise MeasureError(f"{sections} sections do not split {pitch} strips evenly about the middle")
    spacing = pitch // sections
    columns = [spacing] * (sections + 1)
    columns[0] = columns[-1] = spacing // 2 + pitch // 2
    return columns


def mirror_gains(columns):
    """Copies of the dark neighbour's currents at each node: the middle node also holds the
    column under test and the neighbour itself."""
    gains = list(columns)
    gains[len(gains) // 2] -= 2
    return gains


def counter_gains(columns):
    """Counters at each node: every column but the one under test, whose logic is in d_cosim."""
    gains = list(columns)
    gains[len(gains) // 2] -= 1
    return gains


def other_pads_columns(columns, row=ROW_COLUMNS):
    other = row - sum(columns)
    if other < 0:
        raise MeasureError(f"the ladder holds {sum(columns)} columns, more than the row's {row}")
    return other


def section_ohms(net, sections=SECTIONS, pitch=PAD_PITCH, resistances=None):
    return (resistances or strip_ohms())[net] * pitch / sections


# DECK

def cards(text):
    """SPICE cards, continuation lines joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation line with no card before it: {line!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subckt_ports(text, name):
    found = [card.split()[2:] for card in cards(text)
             if card.lower().startswith(".subckt ") and card.split()[1] == name]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of subcircuit {name}, not one")
    return found[0]


def rename(card, names):
    tokens = card.split()
    return " ".join([tokens[0]] + [names.get(token, token) for token in tokens[1:]])


def split_supplies(supplies, ports):
    """The bench's supplies and column with the column's vdd, vss and vssa ports on the grid's
    middle node, and a dark neighbour beside it whose supply currents are sensed."""
    for net in NETS:
        if net not in ports:
            raise MeasureError(f"the column subcircuit has no port {net}")
    middle = SECTIONS // 2
    deck = cards(supplies)
    columns = [card for card in deck if card.split()[-1] == "column"]
    if len(columns) != 1:
        raise MeasureError(f"the bench supplies hold {len(columns)} column instances, not one")
    column = columns[0]
    tokens = column.split()
    if len(tokens) != len(ports) + 2:
        raise MeasureError(f"{tokens[0]} joins {len(tokens) - 2} nets to the column's {len(ports)} ports")

    test, dark = [tokens[0]], [tokens[0] + "_dark"]
    for port, net in zip(ports, tokens[1:-1]):
        if port in NETS:
            test.append(f"{port}_grid{middle}")
            dark.append(f"dark_{port}")
        elif port in SHARED_PORTS:
            test.append(net)
            dark.append(net)
        elif net in OWN_NETS:
            test.append(net)
            dark.append(f"dark_{net}")
        else:
            raise MeasureError(f"the column's port {port} is on {net}, which the dark neighbour "
                               "does not know")
    test.append(tokens[-1])
    dark.append(tokens[-1])

    own = {net: f"dark_{net}" for net in OWN_NETS}
    lines = ["* BENCH SUPPLIES, COLUMN UNDER TEST ON THE GRID"]
    neighbour = ["* DARK NEIGHBOUR", " ".join(dark)]
    for card in deck:
        if card is column:
            lines.append(" ".join(test))
            continue
        lines.append(card)
        name, nets = card.split()[0], set(card.split()[1:])
        if name.lower() not in LIGHT_SOURCES and nets & set(OWN_NETS):
            neighbour.append(rename(card.replace(name, name + "_dark", 1), own))
    neighbour.append("cdark_comp dark_comp 0 5f")
    for net in NETS:
        neighbour.append(f"v{net}_sense {net}_grid{middle} dark_{net} 0")
    return lines + neighbour


def grid_cards(vdd, resistances=None, sections=SECTIONS, pitch=PAD_PITCH):
    resistances = resistances or strip_ohms()
    columns = node_columns(sections, pitch)
    other = other_pads_columns(columns)
    lines = []
    for net in NETS:
        lines.append(f"* {net.upper()} GRID")
        for pad, node in (("a", 0), ("b", sections)):
            lines.append(f"l{net}_bond_{pad} {net} {net}_bond_{pad} {BOND_HENRY:g}")
            lines.append(f"r{net}_bond_{pad} {net}_bond_{pad} {net}_grid{node} {BOND_OHMS:g}")
        for node in range(sections):
            lines.append(f"r{net}_grid{node} {net}_grid{node} {net}_grid{node + 1} "
                         f"{section_ohms(net, sections, pitch, resistances):.6g}")

    lines.append("* DECOUPLING AT THE PADS")
    for ground in ("vss", "vssa"):
        for node in (0, sections):
            lines.append(f"c{ground}_decap{node} vdd_grid{node} {ground}_grid{node} {DECAP_FARAD:g}")

    lines.append(f"* REST OF THE ROW, {other} MORE COLUMNS ON THE OTHER PADS")
    for net in NETS:
        for node, gain in enumerate(mirror_gains(columns)):
            if gain:
                lines.append(f"f{net}_row{node} {net}_grid{node} 0 v{net}_sense {gain}")

    lines.append("* COUNTERS OF THE REST OF THE ROW")
    lines.append(f"bcount_drive count_drive 0 v = 0.5*(1+tanh((v(ramp_run)-{vdd / 2:g})/{GATE_VOLTS:g}))"
                 f"*0.5*(1+tanh((v(dark_out)-{vdd / 2:g})/{GATE_VOLTS:g}))")
    lines.append(f"rcount_gate count_drive count_gate {GATE_SECONDS / 1e-12:g}")
    lines.append("ccount_gate count_gate 0 1p")
    for node, gain in enumerate(counter_gains(columns)):
        current = gain * LOGIC_SIEMENS * vdd
        lines.append(f"bcount{node} vdd_grid{node} vss_grid{node} i = {current:.6g}*v(count_gate)")
    return lines


def ramp_on_pad(logic, node=RAMP_RETURN):
    """The bench ramp's source returned to the given node in place of the ideal ground."""
    pattern = re.compile(r"^(bramp\s+ramp_source\s+)0(\s)", re.MULTILINE)
    edited, count = pattern.subn(rf"\g<1>{node}\g<2>", logic)
    if count != 1:
        raise MeasureError(f"the logic deck's ramp source was found {count} times, not once")
    return edited


def write_split_supplies(corner):
    ports = subckt_ports((ROOT / "spice" / "column.spice").read_text(), "column")
    supplies = (ROOT / "benches" / "column_supplies.spice").read_text()
    path = corner.directory / "row_grid.spice"
    path.write_text("\n".join(split_supplies(supplies, ports) + grid_cards(corner.vdd)) + "\n")
    return path


# FIGURES

def largest_difference(differences):
    if not differences:
        raise MeasureError("no difference to read")
    return max(abs(value) for value in differences.values())


def window(waves, start, stop):
    time = waves["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return (time >= start) & (time <= stop)


def grid_figures(waves, times):
    """Mean drop from the pads to the middle from select to the signal trip, and the peak
    excursion of each net at the middle from its board level inside the two counts.

    The hold step between the counts is left out: the column's own row driver, which the dark
    neighbour's copies scale to a row's worth, switches tx there.
    """
    middle = SECTIONS // 2
    time = waves["time"]
    counts = (window(waves, times["reset_count"], times["hold"])
              | window(waves, times["signal_count"], times["signal_trip"]))
    figures = {}
    for net in NETS:
        tap, pad = waves[f"v({net}_grid{middle})"], waves[f"v({net}_grid0)"]
        sign = -1.0 if net == "vdd" else 1.0
        figures[f"ir_drop_{net}_mv"] = 1e3 * sign * average(time, tap - pad, times["select"],
                                                            times["signal_trip"])
        board = waves["v(vdd)"] if net == "vdd" else 0.0
        figures[f"bounce_{net}_mv"] = 1e3 * float(np.max(np.abs((tap - board)[counts])))
    return figures


GRID_PROBES = ([f"v({net}_grid{node})" for net in NETS for node in (0, SECTIONS // 2)]
               + ["v(vdd)", "v(dark_out)"])


# BENCH

def row_trip():
    corner = Corner()
    supplies = write_split_supplies(corner)
    differences, bounces = {}, []
    charge_per_mv = FIRST_FC_PER_MV
    for step in STEPS_MV:
        label = f"{step:.0f}"
        stop = HOLD_END + (step + TRIP_MARGIN_CODES) * CODE
        waves, times, charge, tried = set_step(
            corner, f"ideal_{label}", STIMULUS, LIGHT, partial_stop=SEARCH_STOP, full_stop=stop,
            first_fc=charge_per_mv * step, row_after=START, target=step, full_count=True,
            through="signal_trip")
        ideal = analog_code_mv(waves, times)
        charge_per_mv = charge / tried[-1][1]

        split = simulate(corner, f"split_{label}", STIMULUS, charge, LIGHT, stop,
                         probes=GRID_PROBES, full_count=True, supplies=supplies,
                         edit_logic=ramp_on_pad)
        split_times = row_times(split, corner.vdd, START, through="signal_trip")
        code = analog_code_mv(split, split_times, ground=f"v({RAMP_RETURN})")
        differences[f"difference_{label}_lsb"] = code - ideal
        print(f"{label} mV: {charge:.4f} fC after {len(tried)} runs, step {tried[-1][1]:.2f} mV, "
              f"analog code {ideal:.3f} ideal, {code:.3f} split", file=sys.stderr)
        bounces.append(grid_figures(split, split_times))

    figures = {"difference_lsb": largest_difference(differences), **differences}
    for name in bounces[0]:
        figures[name] = max(run[name] for run in bounces)
    report(figures)


if __name__ == "__main__":
    main(row_trip)
