import math

import numpy as np
import pytest

from column_measure import (BIAS_LINES, PROBE_FREQUENCY, PROBE_WINDOWS, MeasureError, NotSettled,
                            bias_settle_us, code_from_levels, column_step_mv, coupling_ratio,
                            crossing, droop_mv, offsets_mv, read_waves, row_code, row_times,
                            settle_time, supply_power_uw)

VDD = 1.8
VDD5 = 5.0


def step(time, at, low, high):
    return np.where(time < at, low, high)


def synthetic_row(drift=0.0, signal=0.4, offset=0.0, feedthrough=0.0, code=400, raw=0.0,
                  delay=0.0, stored=0.004):
    """One row read on a 1 ns grid with known trips, column drift and feedthrough.

    Autozero leaves sum stored above hold. The inputs are back at that difference where the
    ramp has risen by the arm step and raw from its armed level, and the output falls delay later.
    """
    time = np.arange(0, 11e-6, 1e-9)
    select, autozero_end = 1.0e-6, 2.0e-6
    reset_count, hold, signal_count, end = 2.2e-6, 3.48e-6, 4.48e-6, 10.24e-6
    transfer = 4.0e-6
    reset_trip = reset_count + 0.64e-6 + raw / 1e5 + delay
    column = 3.0 - drift * time - signal * (time > transfer) - feedthrough * (time > transfer)
    signal_trip = signal_count + 0.64e-6 + (raw + signal + feedthrough + offset) / 1e5 + delay
    ramp = 0.236 + 1e5 * np.clip(time - reset_count, 0, hold - reset_count) * (time < hold)
    ramp = ramp + 1e5 * np.clip(time - signal_count, 0, end - signal_count) * (time >= signal_count)
    run = ((time > reset_count) & (time < hold)) | ((time > signal_count) & (time < end))
    out = ((time > reset_count) & (time < reset_trip)) | ((time > signal_count) & (time < signal_trip))
    counting = (time > reset_count) & (time < hold)
    hold_level = np.full_like(time, 1.1)
    waves = {
        "time": time,
        "v(sel)": VDD * ((time > select) & (time < end)),
        "v(az)": VDD * ((time > select) & (time < autozero_end)),
        "v(ramp_run)": VDD * run,
        "v(out)": VDD * out,
        "v(ramp)": ramp,
        "v(col)": column,
        "v(xcolumn.sum)": hold_level + stored + 0.42 * (ramp - 0.3 - raw) * counting,
        "v(xcolumn.xcomparator.hold)": hold_level,
        "i(vvdd)": np.full_like(time, -2e-6),
        "i(vvdd5)": np.full_like(time, -4e-6),
    }
    for bit in range(10):
        waves[f"v(d{bit})"] = VDD * ((code >> bit) & 1) * (time > end)
    return waves


def test_crossing_finds_each_edge():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 5, time, 10 - time)
    assert crossing(time, value, 3.5, "rise") == pytest.approx(3.5)
    assert crossing(time, value, 3.5, "fall") == pytest.approx(6.5)
    assert crossing(time, value, 3.5, "fall", after=2) == pytest.approx(6.5)


def test_crossing_fails_without_edge():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        crossing(time, time, 3.5, "fall")
    with pytest.raises(MeasureError):
        crossing(time, time, 3.5, "rise", after=0, before=2)


def test_code_reads_most_significant_bit_first():
    levels = [VDD * ((400 >> bit) & 1) for bit in range(9, -1, -1)]
    assert code_from_levels(levels, VDD) == 400
    assert code_from_levels(levels[::-1], VDD) != 400


def test_code_fails_on_undecided_bit():
    with pytest.raises(MeasureError):
        code_from_levels([VDD / 2] + [0] * 9, VDD)


def test_row_figures_of_a_clean_read():
    waves = synthetic_row()
    times = row_times(waves, VDD)
    assert times["reset_trip"] == pytest.approx(2.84e-6, abs=2e-9)
    assert times["signal_trip"] == pytest.approx(4.48e-6 + 0.64e-6 + 4e-6, abs=2e-9)
    assert column_step_mv(waves, times) == pytest.approx(400.0, abs=0.01)
    assert droop_mv(waves, times) == pytest.approx(0.0, abs=0.01)
    assert row_code(waves, times, VDD) == 400


def test_droop_counts_drift_in_both_windows():
    drift = 100.0  # V/s, 0.1 mV/us
    waves = synthetic_row(drift=drift)
    times = row_times(waves, VDD)
    reset_window = drift * (times["reset_trip"] - (times["autozero_end"] - 5e-9))
    signal_window = drift * (times["signal_trip"] - (times["signal_count"] - 5e-9))
    assert droop_mv(waves, times) == pytest.approx(1e3 * (signal_window - reset_window), rel=1e-3)
    assert droop_mv(waves, times) > 0
    step = column_step_mv(waves, times)
    assert step == pytest.approx(400 + 1e3 * drift * (times["signal_count"] - times["autozero_end"]), abs=0.01)


def test_offset_keeps_the_column_change_and_refers_to_the_column():
    waves = synthetic_row(signal=0.0, feedthrough=0.003, offset=0.0007)
    figures = offsets_mv(waves, row_times(waves, VDD), 1.0)
    assert figures["offset"] == pytest.approx(3.7, abs=0.02)
    assert figures["column_change"] == pytest.approx(3.0, abs=1e-6)
    assert figures["adc_offset"] == pytest.approx(0.7, abs=0.02)
    # A ramp that rises half as much per volt of column doubles the offset at the column.
    halved = offsets_mv(waves, row_times(waves, VDD), 0.5)
    assert halved["offset"] == pytest.approx(7.4, abs=0.04)
    assert halved["column_change"] == pytest.approx(3.0, abs=1e-6)


def test_offset_parts_keep_their_signs():
    waves = synthetic_row(signal=0.0, feedthrough=-0.003, offset=-0.0007)
    figures = offsets_mv(waves, row_times(waves, VDD), 1.0)
    assert figures["offset"] == pytest.approx(-3.7, abs=0.02)
    assert figures["column_change"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["adc_offset"] == pytest.approx(-0.7, abs=0.02)
    waves = synthetic_row(signal=0.0, feedthrough=0.003, offset=-0.0007)
    figures = offsets_mv(waves, row_times(waves, VDD), 1.0)
    assert figures["adc_offset"] == pytest.approx(-0.7, abs=0.02)
    assert figures["offset"] == pytest.approx(2.3, abs=0.02)


def test_raw_offset_is_taken_at_the_balance_point_without_the_delay():
    # 245 ns of comparator delay is 24.5 mV of ramp, which the output's fall would include. The
    # armed level is read half a sample late, 0.05 mV of ramp.
    waves = synthetic_row(signal=0.0, raw=0.0012, delay=245e-9)
    figures = offsets_mv(waves, row_times(waves, VDD), 1.0)
    assert figures["raw"] == pytest.approx(1.2, abs=0.06)
    assert figures["offset"] == pytest.approx(0.0, abs=0.02)
    waves = synthetic_row(signal=0.0, raw=-0.0012, delay=245e-9)
    assert offsets_mv(waves, row_times(waves, VDD), 1.0)["raw"] == pytest.approx(-1.2, abs=0.06)


def test_raw_offset_is_taken_where_the_inputs_regain_their_autozero_difference():
    for stored in (0.004, -0.004):
        waves = synthetic_row(signal=0.0, raw=0.0012, stored=stored)
        assert offsets_mv(waves, row_times(waves, VDD), 1.0)["raw"] == pytest.approx(1.2, abs=0.06)


def test_raw_offset_takes_the_first_return_to_balance():
    waves = synthetic_row(signal=0.0, raw=0.0012)
    time = waves["time"]
    # The output's fall kicks sum back below hold, and the ramp brings it up again.
    kick = (time > 2.9e-6) & (time < 3.0e-6)
    waves["v(xcolumn.sum)"] = np.where(kick, 1.0, waves["v(xcolumn.sum)"])
    assert offsets_mv(waves, row_times(waves, VDD), 1.0)["raw"] == pytest.approx(1.2, abs=0.06)


def test_offset_fails_without_the_inputs_or_a_ratio():
    waves = synthetic_row(signal=0.0)
    times = row_times(waves, VDD)
    for ratio in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            offsets_mv(waves, times, ratio)
    del waves["v(xcolumn.xcomparator.hold)"]
    with pytest.raises(MeasureError, match="hold"):
        offsets_mv(waves, times, 1.0)
    # Sum that never reaches hold in the reset count.
    waves = synthetic_row(signal=0.0)
    waves["v(xcolumn.sum)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(MeasureError):
        offsets_mv(waves, times, 1.0)


# COUPLING RATIO

def probed_lines(ratio, ramp_gain=0.42, leak=0.05, hold_leak=0.01, drift=20.0):
    """Both probe windows on a 0.25 ns grid.

    Sum moves ramp_gain per volt of ramp and ratio times that per volt of column. Each drive
    leaks onto the other line and onto hold, and the floating nodes drift.
    """
    (ramp_start, ramp_stop), (column_start, column_stop) = PROBE_WINDOWS["ramp"], PROBE_WINDOWS["column"]
    time = np.arange(ramp_start - 0.3e-6, column_stop + 0.1e-6, 0.25e-9)
    omega = 2 * math.pi * PROBE_FREQUENCY
    ramp_drive = 0.02 * np.sin(omega * time) * ((time > ramp_start - 0.1e-6) & (time < ramp_stop))
    column_drive = 0.02 * np.sin(omega * time + 0.3) * ((time > column_start - 0.1e-6) & (time < column_stop))
    ramp = 0.3 + ramp_drive + leak * column_drive
    column = -0.01 + column_drive + leak * np.cos(omega * time) * ramp_drive
    settling = drift * (time - time[0]) ** 2
    hold = 0.9 + settling + hold_leak * (ramp - 0.3)
    total = 0.95 - 0.5 * settling + ramp_gain * ((ramp - 0.3) + ratio * (column + 0.01))
    return {"time": time, "v(ramp)": ramp, "v(col)": column, "v(xcolumn.sum)": total,
            "v(xcolumn.xcomparator.hold)": hold}


def test_coupling_ratio_of_known_lines():
    # Hold follows the ramp by hold_leak, so the input sees ramp_gain less that per volt of ramp.
    for ratio in (0.9996, 1.0004, 2.0, 0.5):
        measured = coupling_ratio(probed_lines(ratio, hold_leak=0.0))
        assert measured == pytest.approx(ratio, rel=1e-5)
    measured = coupling_ratio(probed_lines(1.0, hold_leak=0.02))
    assert measured == pytest.approx(0.42 / 0.40, rel=1e-5)


def test_coupling_ratio_fails_on_swapped_or_missing_drives():
    swapped = {"ramp": PROBE_WINDOWS["column"], "column": PROBE_WINDOWS["ramp"]}
    with pytest.raises(MeasureError, match="too little"):
        coupling_ratio(probed_lines(1.0), windows=swapped)
    lines = probed_lines(1.0)
    lines["v(col)"] = np.full_like(lines["time"], -0.01)
    with pytest.raises(MeasureError):
        coupling_ratio(lines)
    lines = probed_lines(1.0)
    del lines["v(xcolumn.sum)"]
    with pytest.raises(MeasureError, match="sum"):
        coupling_ratio(lines)
    lines = probed_lines(1.0)
    early = lines["time"] < PROBE_WINDOWS["column"][1] - 0.1e-6
    lines = {name: wave[early] for name, wave in lines.items()}
    with pytest.raises(MeasureError, match="outside the run"):
        coupling_ratio(lines)


def test_coupling_ratio_fails_when_sum_moves_against_a_line():
    with pytest.raises(MeasureError, match="positive"):
        coupling_ratio(probed_lines(-1.0))


def test_row_read_through_signal_trip_only():
    waves = synthetic_row()
    times = row_times(waves, VDD, through="signal_trip")
    assert "end" not in times
    assert times["signal_trip"] == pytest.approx(9.12e-6, abs=2e-9)
    with pytest.raises(ValueError):
        row_times(waves, VDD, through="hold_end")


def test_power_of_both_supplies():
    waves = synthetic_row()
    assert supply_power_uw(waves, VDD, VDD5, 1e-6, 9e-6) == pytest.approx(2 * 1.8 + 4 * 5.0)
    waves["i(vvdd5)"] = -waves["i(vvdd5)"]
    assert supply_power_uw(waves, VDD, VDD5, 1e-6, 9e-6) == pytest.approx(2 * 1.8 - 4 * 5.0)


def test_read_waves(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    waves = read_waves(path, ["v(a)"])
    assert waves["v(b)"][1] == 2.5
    with pytest.raises(MeasureError):
        read_waves(path, ["v(c)"])
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "missing.txt")
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        read_waves(path)
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(MeasureError):
        read_waves(path, ["v(a)"])
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        read_waves(path)


# BIAS SETTLING

RELEASE = 1e-6
SETTLED_AT = 4e-6
SETTLE_GRID = np.arange(0, 5e-6, 1e-9)


def released_line(level, tau, start=0.0):
    """A line held at start in power-down that approaches level exponentially after the release."""
    elapsed = np.clip(SETTLE_GRID - RELEASE, 0, None)
    return level + (start - level) * np.exp(-elapsed / tau)


def expected_settle(swing, tau, tolerance=1e-3):
    """Exact answer when the level is taken at SETTLED_AT, as bias_settle_us takes it."""
    return -tau * math.log(tolerance / swing + math.exp(-(SETTLED_AT - RELEASE) / tau))


def test_settle_time_of_an_exponential():
    tau = 100e-9
    value = released_line(0.8, tau)
    settle = settle_time(SETTLE_GRID, value, RELEASE, SETTLED_AT, 0.8, 1e-3)
    assert settle == pytest.approx(tau * math.log(800), rel=2e-3)


def test_settle_time_scales_with_tau_and_tolerance():
    tau = 100e-9
    slow = settle_time(SETTLE_GRID, released_line(0.8, 2 * tau), RELEASE, SETTLED_AT, 0.8, 1e-3)
    assert slow == pytest.approx(2 * tau * math.log(800), rel=2e-3)
    loose = settle_time(SETTLE_GRID, released_line(0.8, tau), RELEASE, SETTLED_AT, 0.8, 2e-3)
    assert loose == pytest.approx(tau * math.log(400), rel=2e-3)


def test_settle_time_from_above_and_below():
    tau = 150e-9
    rising, falling = (settle_time(SETTLE_GRID, released_line(0.6, tau, start), RELEASE, SETTLED_AT,
                                   0.6, 1e-3) for start in (0.0, 1.2))
    assert rising == pytest.approx(tau * math.log(600), rel=2e-3)
    assert falling == pytest.approx(rising, rel=2e-3)


def kicked_line():
    """In band 100 ns after the release, then 5 mV low from 2.0 to 2.1 us with 10 ns edges."""
    value = np.where(SETTLE_GRID < RELEASE + 100e-9, 0.0, 0.7)
    return value + np.interp(SETTLE_GRID, [2.0e-6, 2.01e-6, 2.1e-6, 2.11e-6], [0, -5e-3, -5e-3, 0])


def test_settle_time_counts_the_last_excursion_inside_the_window():
    # The way back crosses -1 mV 8 ns into the kick's last edge.
    settle = settle_time(SETTLE_GRID, kicked_line(), RELEASE, SETTLED_AT, 0.7, 1e-3)
    assert settle == pytest.approx(2.108e-6 - RELEASE, abs=1e-10)
    settle = settle_time(SETTLE_GRID, kicked_line(), RELEASE, 1.9e-6, 0.7, 1e-3)
    assert settle == pytest.approx(100e-9, abs=1e-10)


def test_settle_time_fails_when_never_released_or_never_settled():
    flat = np.full_like(SETTLE_GRID, 0.7)
    with pytest.raises(MeasureError):
        settle_time(SETTLE_GRID, flat, RELEASE, SETTLED_AT, 0.7, 1e-3)
    with pytest.raises(NotSettled):
        settle_time(SETTLE_GRID, kicked_line(), RELEASE, 2.05e-6, 0.7, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(SETTLE_GRID, released_line(0.7, 1e-7), RELEASE, 6e-6, 0.7, 1e-3)
    with pytest.raises(ValueError):
        settle_time(SETTLE_GRID, released_line(0.7, 1e-7), RELEASE, SETTLED_AT, 0.7, 0.0)


def bias_waves(taus):
    waves = {"time": SETTLE_GRID}
    for line, tau, level in zip(BIAS_LINES, taus, [0.9, 1.6, 0.55, 0.75]):
        waves[line] = released_line(level, tau)
    return waves


def test_bias_settle_takes_the_slowest_line_in_either_order():
    taus = [100e-9, 300e-9, 150e-9, 200e-9]
    worst, slowest = bias_settle_us(bias_waves(taus), RELEASE, SETTLED_AT)
    assert slowest == BIAS_LINES[1]
    assert worst == pytest.approx(1e6 * expected_settle(1.6, 300e-9), rel=2e-3)
    worst, slowest = bias_settle_us(bias_waves(taus[::-1]), RELEASE, SETTLED_AT)
    assert slowest == BIAS_LINES[2]
    assert worst == pytest.approx(1e6 * expected_settle(0.55, 300e-9), rel=2e-3)


def test_bias_settle_up_to_an_earlier_edge():
    waves = bias_waves([100e-9] * 4)
    waves[BIAS_LINES[0]] = kicked_line()
    worst, slowest = bias_settle_us(waves, RELEASE, SETTLED_AT)
    assert (worst, slowest) == (pytest.approx(1.108), BIAS_LINES[0])
    worst, _ = bias_settle_us(waves, RELEASE, SETTLED_AT, until=1.9e-6)
    assert worst == pytest.approx(1e6 * expected_settle(1.6, 100e-9), rel=2e-3)
    with pytest.raises(NotSettled, match="vbias"):
        bias_settle_us(waves, RELEASE, SETTLED_AT, until=2.05e-6)


def test_bias_settle_fails_on_a_missing_or_idle_line():
    waves = bias_waves([100e-9] * 4)
    del waves[BIAS_LINES[2]]
    with pytest.raises(MeasureError, match="vtail"):
        bias_settle_us(waves, RELEASE, SETTLED_AT)
    waves = bias_waves([100e-9] * 4)
    waves[BIAS_LINES[3]] = np.full_like(SETTLE_GRID, 0.75)
    with pytest.raises(MeasureError, match="vtailc"):
        bias_settle_us(waves, RELEASE, SETTLED_AT)
    with pytest.raises(MeasureError):
        bias_settle_us(waves, RELEASE, SETTLED_AT, lines=[])
