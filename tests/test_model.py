import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.column_model import (ColumnModel, ModelError, agreement, count_edges,  # noqa: E402
                                digital_cds, endpoint_linearity, largest_magnitude,
                                load_parameters, save_parameters)

RESET_V = 3.6


def ideal(**changes):
    """Unit coupling ratio and no other error."""
    parameters = {
        "lsb_mv": 1.0,
        "arm_mv": 64.0,
        "column_reset_v": RESET_V,
        "sf_gain": 0.88,
        "sf_curvature_per_v": 0.0,
        "pixel_range_mv": 2000.0,
        "coupling_column_v": [3.5, 3.1, 2.7],
        "coupling_ratio": [1.0, 1.0, 1.0],
        "injection_mv": 0.0,
        "delay_step_mv": [0.0, 400.0],
        "delay_ns": [0.0, 0.0],
        "droop_reset_mv_per_us": 0.0,
        "droop_signal_mv_per_us": 0.0,
        "droop_signal_step_mv": 400.0,
        "noise_comparator_lsb": 0.3,
        "noise_ktc_lsb": 0.4,
    }
    parameters.update(changes)
    return parameters


# KNOWN CODES

def test_step_of_400_mv_reads_400():
    assert ColumnModel(ideal()).code(400.0) == 400


def test_zero_step_reads_zero():
    assert ColumnModel(ideal()).code(0.0) == 0


def test_over_range_reads_full_scale():
    assert ColumnModel(ideal()).code(1500.0) == 1023


def test_rising_column_reads_zero():
    assert ColumnModel(ideal()).code(-20.0) == 0


def test_code_follows_the_step_between_edges():
    model = ColumnModel(ideal())
    assert model.code(399.6) == 399
    assert model.code(123.0) == 123


def test_common_offset_and_delay_cancel():
    model = ColumnModel(ideal(injection_mv=12.3, delay_ns=[245.0, 245.0]))
    assert model.code(400.0) == 400


# TERMS

def test_coupling_ratio_reads_its_table():
    model = ColumnModel(ideal(coupling_ratio=[1.02, 1.0, 0.98]))
    assert model.coupling_ratio([3.5, 3.1, 2.7]) == pytest.approx([1.02, 1.0, 0.98])


def test_coupled_charge_scales_with_the_ratio():
    assert ColumnModel(ideal(coupling_ratio=[2.0, 2.0, 2.0])).coupled_mv(400.0) == pytest.approx(800.0)
    assert ColumnModel(ideal(coupling_ratio=[0.5, 0.5, 0.5])).code(400.0) == 200


def test_voltage_dependent_ratio_integrates_over_the_column_swing():
    # r(v) = 1 + 0.1 (v - 3.1): a 0.4 V step from 3.6 V balances 0.4 + 0.1 (0.5 * 0.4 - 0.4^2 / 2) V.
    model = ColumnModel(ideal(coupling_ratio=[1.04, 1.0, 0.96]))
    assert model.coupled_mv(400.0) == pytest.approx(412.0)
    assert model.code(400.0) == 412


def test_delay_difference_adds_to_the_code():
    model = ColumnModel(ideal(delay_ns=[245.0, 255.0]))
    assert model.analog_code(400.0) == pytest.approx(401.0)
    assert model.analog_code(0.0) == pytest.approx(0.0)


def test_droop_in_the_signal_window_adds_to_the_code():
    # Signal trip 464 codes into its count: 4.64 us at 0.1 mV/us.
    model = ColumnModel(ideal(droop_signal_mv_per_us=0.1))
    assert model.droop_mv(400.0) == pytest.approx(0.464)
    assert model.analog_code(400.0) == pytest.approx(400.464)


def test_droop_in_the_reset_window_takes_from_the_code():
    # Reset window: 200 ns of arm and 64 codes of count, 0.84 us at 0.1 mV/us. A zero step's
    # signal trip is 64 codes in, 0.64 us.
    model = ColumnModel(ideal(droop_reset_mv_per_us=0.1, droop_signal_mv_per_us=0.1))
    assert model.droop_mv(0.0) == pytest.approx(0.064 - 0.084)
    assert model.droop_mv(400.0) == pytest.approx(0.464 - 0.084)


def test_reset_trip_follows_the_reset_window_drift():
    model = ColumnModel(ideal(droop_reset_mv_per_us=0.1, droop_signal_mv_per_us=0.1))
    assert model.reset_trip_codes() == pytest.approx(64.084)
    assert model.signal_trip_codes(400.0) == pytest.approx(464.464)


def test_pixel_transfer_gain_and_curvature():
    model = ColumnModel(ideal(sf_gain=0.9, sf_curvature_per_v=0.05))
    assert model.column_step_mv(1000.0) == pytest.approx(850.0)
    assert model.column_step_mv(500.0) == pytest.approx(437.5)


def test_noise_adds_in_power():
    assert ColumnModel(ideal()).noise_lsb() == pytest.approx(0.5)


# QUANTIZATION

def test_counts_take_edges_before_the_trip():
    assert count_edges(93.7, 128) == 93
    assert count_edges(94.0 - 1e-12, 128) == 94
    assert count_edges(1200.0, 1152) == 1152


def test_count_before_its_start_fails():
    with pytest.raises(ModelError):
        count_edges(-1.0, 128)


def test_digital_cds_is_signal_less_reset():
    assert digital_cds(94, 494) == 400
    assert digital_cds(494, 94) == 0
    assert digital_cds(64, 1152) == 1023


# LINEARITY

def bowed_transitions(amplitude, first=102, last=921):
    codes = np.arange(first, last + 1)
    return codes, codes + amplitude * np.sin(math.pi * (codes - first) / (last - first))


def test_late_transitions_read_low():
    codes, transitions = bowed_transitions(1.5)
    inl, dnl, gain = endpoint_linearity(codes, transitions)
    assert largest_magnitude(inl) == pytest.approx(-1.5, abs=1e-3)
    assert gain == pytest.approx(1.0)


def test_early_transitions_read_high():
    codes, transitions = bowed_transitions(-0.75)
    inl, _, _ = endpoint_linearity(codes, transitions)
    assert largest_magnitude(inl) == pytest.approx(0.75, abs=1e-3)


def test_wide_code_shows_in_dnl():
    codes = np.arange(100, 111)
    transitions = np.array([0, 1, 2, 3, 4, 6, 7, 8, 9, 10, 11], dtype=float)
    _, dnl, gain = endpoint_linearity(codes, transitions)
    width = 11 / 10
    assert gain == pytest.approx(1 / width)
    assert dnl[4] == pytest.approx(2 / width - 1)
    assert dnl[0] == pytest.approx(1 / width - 1)


def test_linearity_needs_matching_codes():
    with pytest.raises(ModelError):
        endpoint_linearity([1, 2, 3], [0.0, 1.0])
    with pytest.raises(ModelError):
        endpoint_linearity([1, 2, 3], [0.0, float("nan"), 2.0])


def test_flat_ratio_is_linear():
    inl, dnl, gain = ColumnModel(ideal()).linearity()
    assert abs(largest_magnitude(inl)) < 0.01
    assert abs(largest_magnitude(dnl)) < 0.01
    assert gain == pytest.approx(1.0, abs=1e-4)


def test_sloped_ratio_bows_the_transfer():
    # r(v) = 1 + 0.1 (v - 3.1): code(s) = s (1.05 - 0.05 s) with s in V, an endpoint bow of
    # 0.05 (0.819 V)^2 / 4 over a width of about 1.0 mV a code.
    inl, _, _ = ColumnModel(ideal(coupling_ratio=[1.04, 1.0, 0.96])).linearity()
    assert largest_magnitude(inl) == pytest.approx(8.4, rel=0.05)


def test_largest_magnitude_in_either_order():
    assert largest_magnitude([1.5, -2.5]) == -2.5
    assert largest_magnitude([-2.5, 1.5]) == -2.5
    assert largest_magnitude([2.5, -1.5]) == 2.5
    assert largest_magnitude([-1.5, 2.5]) == 2.5


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(ModelError):
        largest_magnitude([])
    with pytest.raises(ModelError):
        largest_magnitude([1.0, float("nan")])


# AGREEMENT

def test_agreement_with_model_above():
    assert agreement(402, 400) == (2.0, 2.0)
    assert agreement(401, 400) == (1.0, 1.0)


def test_agreement_with_model_below():
    assert agreement(400, 402) == (2.0, -2.0)
    assert agreement(399, 400) == (1.0, -1.0)


def test_agreement_needs_both_codes():
    with pytest.raises(ModelError):
        agreement(None, 400)
    with pytest.raises(ModelError):
        agreement(400, float("nan"))


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save_parameters(ideal(injection_mv=3.0), path)
    assert ColumnModel.from_file(path).code(400.0) == 400
    assert load_parameters(path)["injection_mv"] == 3.0


def test_missing_parameter_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent_parameters.json"
    with pytest.raises(ModelError, match="absent_parameters.json"):
        load_parameters(path)
    with pytest.raises(ModelError, match="absent_parameters.json"):
        ColumnModel.from_file(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ lsb_mv: 1.0 ")
    with pytest.raises(ModelError, match="not JSON"):
        load_parameters(path)


def test_missing_parameter_fails_naming_it(tmp_path):
    parameters = ideal()
    del parameters["coupling_ratio"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match="coupling_ratio"):
        load_parameters(path)


def test_parameter_that_is_no_number_fails():
    for name, value in (("lsb_mv", "1.0"), ("arm_mv", float("inf")), ("injection_mv", None),
                        ("coupling_ratio", [1.0, 1.0]), ("delay_ns", [0.0, True])):
        with pytest.raises(ModelError, match=name):
            ColumnModel(ideal(**{name: value}))


def test_unequal_delay_table_fails():
    with pytest.raises(ModelError):
        ColumnModel(ideal(delay_step_mv=[0.0, 100.0, 400.0], delay_ns=[1.0, 2.0]))
