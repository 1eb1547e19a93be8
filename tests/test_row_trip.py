import re
from types import SimpleNamespace

import numpy as np
import pytest

import row_trip
from column_measure import MeasureError, analog_code_mv
from row_trip import (ROW_COLUMNS, counter_gains, grid_cards, grid_figures,
                      largest_difference, mirror_gains, node_columns, other_pads_columns,
                      ramp_on_pad, section_ohms, split_supplies, strip_ohms, subckt_ports)

COLUMN = """* a column
.subckt column ramp ibias pd az rst tx sel photodiode col out vdd vdd5 vss
+ vssa
.ends column
"""

SUPPLIES = """vvdd vdd 0 {vdd}
vvss vss 0 0
xref_out ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2
+ ad=0.58 as=0.58
xphotodiode photodiode vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
iphoto photodiode 0 pwl(0 0 1u 1n)
* COLUMN UNDER TEST
xcolumn ramp ibias pd az rst tx sel photodiode col out vdd vdd5 vss vssa column
ccolumn_line col 0 1.5p
rout out comp 100
"""


# BANDS AND LADDER

def test_strip_resistance_is_the_drawn_bands(monkeypatch):
    drawn = {net: SimpleNamespace(strip_ohm=ohms) for net, ohms in
             (("vdd", 0.14), ("vss", 0.12), ("vssa", 0.13), ("ramp", 0.43))}
    monkeypatch.setattr(row_trip, "bands", lambda: drawn)
    assert strip_ohms() == {"vdd": 0.14, "vss": 0.12, "vssa": 0.13}


def test_a_ground_with_no_drawn_band_fails(monkeypatch):
    monkeypatch.setattr(row_trip, "bands", lambda: {"vdd": SimpleNamespace(strip_ohm=0.14)})
    with pytest.raises(MeasureError, match="no drawn band for vss, vssa"):
        strip_ohms()


def test_nodes_share_the_strips_between_two_pads():
    assert node_columns(2, 8) == [6, 4, 6]
    columns = node_columns(8, 128)
    assert columns == [72, 16, 16, 16, 16, 16, 16, 16, 72]
    assert sum(columns) == 2 * 128


def test_ladder_needs_an_even_split_about_the_middle():
    for sections in (3, 6):
        with pytest.raises(MeasureError):
            node_columns(sections, 128)


def test_every_column_of_the_row_is_counted_once():
    columns = node_columns(8, 128)
    mirrored, counters = mirror_gains(columns), counter_gains(columns)
    other = other_pads_columns(columns)
    assert sum(mirrored) + 1 + 1 + other == ROW_COLUMNS  # neighbour and column under test
    assert sum(counters) + 1 + other == ROW_COLUMNS
    assert mirrored[4] == 14 and counters[4] == 15
    assert other == 1024


def test_lumped_ladder_drop_matches_a_uniform_band():
    # Each node's current crosses every section between it and the nearer pad; the middle node's
    # splits between both halves. A uniform band from a pad to the middle drops r I n^2 / 2.
    strips, sections, per_column = 128, 8, 1.0
    columns = node_columns(sections, strips)
    ohms = section_ohms("vss", sections, strips, resistances={"vss": 1.0})
    half = sections // 2
    drop = sum(ohms * per_column * (sum(columns[node:half]) + columns[half] / 2)
               for node in range(1, half + 1))
    assert drop == pytest.approx(1.0 * per_column * (strips / 2) ** 2 / 2)


def test_grid_deck_joins_pads_ladder_and_row():
    lines = grid_cards(1.8, resistances={"vdd": 1.0, "vss": 2.0, "vssa": 3.0}, sections=2, pitch=8)
    text = "\n".join(lines)
    assert "rvss_grid0 vss_grid0 vss_grid1 8" in text
    assert "lvssa_bond_b vssa vssa_bond_b 2e-09" in text
    assert "rvssa_bond_b vssa_bond_b vssa_grid2 0.1" in text
    assert "cvssa_decap2 vdd_grid2 vssa_grid2 2e-10" in text
    assert "fvss_row0 vss_grid0 0 vvss_sense 6" in text
    assert "fvss_row1 vss_grid1 0 vvss_sense 2" in text
    counters = [line for line in lines if re.match(r"bcount\d", line)]
    assert len(counters) == 3
    assert counters[1] == "bcount1 vdd_grid1 vss_grid1 i = 0.0006318*v(count_gate)"


# DECK EDITS

def test_column_ports_move_to_the_grid_and_a_dark_neighbour_is_added():
    lines = split_supplies(SUPPLIES, subckt_ports(COLUMN, "column"))
    assert ("xcolumn ramp ibias pd az rst tx sel photodiode col out vdd_grid4 vdd5 vss_grid4 "
            "vssa_grid4 column") in lines
    assert ("xcolumn_dark ramp dark_ibias pd az rst tx sel dark_photodiode dark_col dark_out "
            "dark_vdd vdd5 dark_vss dark_vssa column") in lines
    assert "xphotodiode_dark dark_photodiode vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1" in lines
    assert "rout_dark dark_out dark_comp 100" in lines
    assert "vvss_sense vss_grid4 dark_vss 0" in lines
    assert "vvss vss 0 0" in lines
    assert not any(line.startswith("iphoto_dark") for line in lines)
    assert any(line.startswith("xref_out_dark dark_ibias ref_gate vdd vdd") and "as=0.58" in line
               for line in lines)


def test_an_unknown_column_port_stops_the_bench():
    column = COLUMN.replace("+ vssa", "+ vssa vref")
    supplies = SUPPLIES.replace("vss vssa column", "vss vssa reference column")
    with pytest.raises(MeasureError, match="vref"):
        split_supplies(supplies, subckt_ports(column, "column"))


def test_a_column_without_a_ground_port_stops_the_bench():
    with pytest.raises(MeasureError, match="vssa"):
        split_supplies(SUPPLIES, ["ramp", "vdd", "vss"])


def test_ramp_returns_to_the_pad():
    logic = "bramp ramp_source 0 v = 0.3 + v(ramp_rise)\nrramp ramp_source ramp 1k\n"
    assert ramp_on_pad(logic, "vssa_grid0").startswith("bramp ramp_source vssa_grid0 v = 0.3")
    with pytest.raises(MeasureError):
        ramp_on_pad("rramp ramp_source ramp 1k\n")


# FIGURES

def test_analog_code_is_signal_rise_less_reset_rise():
    time = np.linspace(0, 10e-6, 10001)
    times = {"reset_count": 1e-6, "reset_trip": 1.64e-6, "signal_count": 4e-6, "signal_trip": 9.04e-6}
    ramp = 0.236 + 1e5 * (np.clip(time - 1e-6, 0, 2e-6) * (time < 3e-6)
                          + np.clip(time - 4e-6, 0, 6e-6) * (time >= 4e-6))
    waves = {"time": time, "v(ramp)": ramp}
    assert analog_code_mv(waves, times) == pytest.approx(440.0, abs=1e-6)

    # A ramp referred to a pad that sits 3 mV up through the signal count reads the same code.
    pad = 3e-3 * (time > 3.5e-6)
    waves = {"time": time, "v(ramp)": ramp + pad, "v(pad)": pad}
    assert analog_code_mv(waves, times, ground="v(pad)") == pytest.approx(440.0, abs=1e-6)


def test_figure_is_the_largest_difference_in_magnitude():
    assert largest_difference({"a": 0.1, "b": -0.4, "c": 0.3}) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        largest_difference({})


def test_bounce_is_read_inside_the_counts_only():
    time = np.linspace(0, 10e-6, 10001)
    times = {"select": 1e-6, "reset_count": 2e-6, "hold": 4e-6, "signal_count": 5e-6,
             "signal_trip": 8e-6}
    flat = np.zeros_like(time)
    waves = {"time": time, "v(vdd)": flat + 1.8}
    for net, level in (("vdd", 1.8), ("vss", 0.0), ("vssa", 0.0)):
        waves[f"v({net}_grid0)"] = flat + level
        waves[f"v({net}_grid4)"] = flat + level
    waves["v(vss_grid4)"] = 2e-3 + 8e-3 * ((time > 3e-6) & (time < 3.1e-6))  # in the reset count
    waves["v(vssa_grid4)"] = 1e-3 + 0.2 * ((time > 4.5e-6) & (time < 4.6e-6))  # in the hold step
    waves["v(vdd_grid4)"] = 1.8 - 5e-3 * (time > 1e-6)
    figures = grid_figures(waves, times)
    assert figures["bounce_vss_mv"] == pytest.approx(10.0)
    assert figures["bounce_vssa_mv"] == pytest.approx(1.0)
    assert figures["bounce_vdd_mv"] == pytest.approx(5.0)
    assert figures["ir_drop_vdd_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["ir_drop_vss_mv"] == pytest.approx(2.0 + 8.0 * 0.1 / 7.0, rel=1e-2)
