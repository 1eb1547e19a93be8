from types import SimpleNamespace

import pytest

from column_measure import MeasureError
from column_run import WAVE_NAMES, logic_source, search_charge, write_deck


def test_search_reaches_the_step_on_a_curved_pixel():
    def step_of(charge):  # 24 mV/fC with a little compression
        return 24.0 * charge - 0.05 * charge ** 2

    charge, step, tried = search_charge(step_of, first_fc=10.0)
    assert step == pytest.approx(400.0, abs=0.1)
    assert step_of(charge) == pytest.approx(400.0, abs=0.1)
    assert len(tried) <= 4


def test_search_from_above_and_below():
    def step_of(charge):
        return 30.0 * charge

    for first in (5.0, 40.0):
        charge, _, _ = search_charge(step_of, first_fc=first)
        assert charge == pytest.approx(400.0 / 30.0, rel=1e-4)


def test_search_fails_without_a_step():
    with pytest.raises(MeasureError):
        search_charge(lambda charge: 0.0, first_fc=10.0)
    with pytest.raises(MeasureError):
        search_charge(lambda charge: -5.0 * charge, first_fc=10.0)


def test_search_fails_when_the_step_stops_moving():
    with pytest.raises(MeasureError):
        search_charge(lambda charge: min(30.0 * charge, 350.0), first_fc=10.0)


def test_logic_source_edges():
    text = logic_source("start", [(1e-6, 1), (1.04e-6, 0)])
    assert text == ("vstart start 0 pwl(0 0 1.0000e-06 0 1.0005e-06 {vdd} "
                    "1.0400e-06 {vdd} 1.0405e-06 0)")
    assert logic_source("sleep", []) == "vsleep sleep 0 pwl(0 0)"


def test_deck_saves_the_probes(tmp_path):
    corner = SimpleNamespace(directory=tmp_path, header="header.spice", netlist="cells.spice")
    probes = ["v(xcolumn.vbias)", "v(xcolumn.vtail)"]
    deck, waves = write_deck(corner, "wake", "", 20.0, 2.9e-6, 1e-5, probes)
    lines = deck.read_text().splitlines()
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert saved == written == WAVE_NAMES + probes
    assert waves == tmp_path / "wake.txt"
    deck, _ = write_deck(corner, "conversion", "", 20.0, 2.9e-6, 1e-5)
    assert "v(xcolumn.vbias)" not in deck.read_text()


def test_deck_takes_the_full_count_only_when_asked(tmp_path):
    corner = SimpleNamespace(directory=tmp_path, header="header.spice", netlist="cells.spice")
    write_deck(corner, "conversion", "", 20.0, 2.9e-6, 1e-5)
    logic = (tmp_path / "column_logic.spice").read_text()
    assert "column_logic_bench.vvp" in logic
    write_deck(corner, "fullscale", "", 20.0, 2.9e-6, 1e-5, full_count=True)
    logic = (tmp_path / "column_logic.spice").read_text()
    assert "column_logic_bench.vvp" not in logic
    assert "/column_logic.vvp" in logic
