import math

import numpy as np
import pytest

from column_measure import (BIAS_LINES, MeasureError, NotSettled, bias_settle_us,
                            code_from_levels, column_step_mv, crossing, droop_mv, offsets_mv,
                            read_waves, row_code, row_times, settle_time, supply_power_uw)

VDD = 1.8
VDD5 = 5.0


def step(time, at, low, high):
    return np.where(time < at, low, high)


def synthetic_row(drift=0.0, signal=0.4, offset=0.0, feedthrough=0.0, code=400, raw=0.0):
    """One row read on a 1 ns grid with known trips, column drift and feedthrough."""
    time = np.arange(0, 11e-6, 1e-9)
    select, autozero_end = 1.0e-6, 2.0e-6
    reset_count, hold, signal_count, end = 2.2e-6, 3.48e-6, 4.48e-6, 10.24e-6
    transfer = 4.0e-6
    reset_trip = reset_count + 0.64e-6 + raw / 1e5
    column = 3.0 - drift * time - signal * (time > transfer) - feedthrough * (time > transfer)
    signal_trip = signal_count + 0.64e-6 + (raw + signal + feedthrough + offset) / 1e5
    ramp = 0.236 + 1e5 * np.clip(time - reset_count, 0, hold - reset_count) * (time < hold)
    ramp = ramp + 1e5 * np.clip(time - signal_count, 0, end - signal_count) * (time >= signal_count)
    run = ((time > reset_count) & (time < hold)) | ((time > signal_count) & (time < end))
    out = ((time > reset_count) & (time < reset_trip)) | ((time > signal_count) & (time < signal_trip))
    waves = {
        "time": time,
        "v(sel)": VDD * ((time > select) & (time < end)),
        "v(az)": VDD * ((time > select) & (time < autozero_end)),
        "v(ramp_run)": VDD * run,
        "v(out)": VDD * out,
        "v(ramp)": ramp,
        "v(col)": column,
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


def test_offset_takes_out_feedthrough_and_keeps_sign():
    waves = synthetic_row(signal=0.0, feedthrough=0.003, offset=0.0007)
    offset, raw = offsets_mv(waves, row_times(waves, VDD))
    assert offset == pytest.approx(0.7, abs=0.02)
    # Trips fall between samples of the 1 ns grid, up to 0.1 mV of ramp.
    assert raw == pytest.approx(0.0, abs=0.15)
    waves = synthetic_row(signal=0.0, feedthrough=0.003, offset=-0.0007)
    assert offsets_mv(waves, row_times(waves, VDD))[0] == pytest.approx(-0.7, abs=0.02)


def test_raw_offset_is_the_reset_trip_less_the_arm_step():
    waves = synthetic_row(signal=0.0, raw=0.0012)
    offset, raw = offsets_mv(waves, row_times(waves, VDD))
    assert raw == pytest.approx(1.2, abs=0.15)
    assert offset == pytest.approx(0.0, abs=0.02)
    waves = synthetic_row(signal=0.0, raw=-0.0012)
    assert offsets_mv(waves, row_times(waves, VDD))[1] == pytest.approx(-1.2, abs=0.15)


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
