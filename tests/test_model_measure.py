import numpy as np
import pytest

from column_measure import MeasureError
from model_blocks import HOLD, RESET_COUNT, SIGNAL_COUNT, comparator_stop, noise_deck, ramp_points
from model_measure import drift_mv_per_us, pixel_transfer, trip_figures

VDD = 1.8
HIGH = 3.6


def two_trips(ratio=1.02, injection=0.005, delay_reset=200e-9, delay_signal=230e-9, step=0.4):
    """A comparator run on a 1 ns grid whose sum reaches its threshold at known ramp levels."""
    stop = comparator_stop(step)
    time = np.arange(0, stop, 1e-9)
    points = np.array(ramp_points(stop))
    ramp = np.interp(time, points[:, 0], points[:, 1])
    col = np.where(time < HOLD + 200e-9, HIGH, HIGH - step)
    autozero = time < 2.0e-6
    hold = np.full_like(time, 0.9)
    balance = (ramp - 0.3 - injection) - ratio * (HIGH - col)
    sum_node = np.where(autozero, 0.91, 0.91 + 0.45 * balance)

    def crossing_after(start):
        inside = (time > start) & (balance >= 0)
        return time[np.argmax(inside)]

    reset_trip = crossing_after(RESET_COUNT) + delay_reset
    signal_trip = crossing_after(SIGNAL_COUNT) + delay_signal
    low = ((time > reset_trip) & (time < HOLD)) | (time > signal_trip)
    return {
        "time": time,
        "v(az)": np.where(autozero, VDD, 0.0),
        "v(ramp)": ramp,
        "v(col)": col,
        "v(sum)": sum_node,
        "v(hold)": hold,
        "v(out)": np.where(low, 0.0, VDD),
    }, stop


def test_trip_figures_known_run():
    waves, stop = two_trips()
    figures = trip_figures(waves, VDD, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)
    assert figures["ratio"] == pytest.approx(1.02, rel=1e-3)
    assert figures["injection_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["arm_mv"] == pytest.approx(64.0, abs=0.01)
    assert figures["delay_reset_ns"] == pytest.approx(200.0, abs=1.5)
    assert figures["delay_signal_ns"] == pytest.approx(230.0, abs=1.5)
    assert figures["step_mv"] == pytest.approx(400.0, abs=0.01)
    assert figures["column_v"] == pytest.approx(HIGH - 0.2)
    assert figures["slope_v_per_us"] == pytest.approx(0.1, rel=1e-6)


def test_trip_figures_keep_the_delays_apart():
    waves, stop = two_trips(delay_reset=230e-9, delay_signal=200e-9, ratio=0.98)
    figures = trip_figures(waves, VDD, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)
    assert figures["delay_reset_ns"] == pytest.approx(230.0, abs=1.5)
    assert figures["delay_signal_ns"] == pytest.approx(200.0, abs=1.5)
    assert figures["ratio"] == pytest.approx(0.98, rel=1e-3)


def test_trip_without_an_output_edge_fails():
    waves, stop = two_trips()
    waves["v(out)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        trip_figures(waves, VDD, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)


def test_trip_without_a_column_step_fails():
    waves, stop = two_trips()
    waves["v(col)"] = np.full_like(waves["time"], HIGH)
    with pytest.raises(MeasureError):
        trip_figures(waves, VDD, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)


def test_trip_with_a_missing_wave_fails():
    waves, stop = two_trips()
    del waves["v(hold)"]
    with pytest.raises(MeasureError, match="v\\(hold\\)"):
        trip_figures(waves, VDD, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)


def test_drift_is_positive_when_falling():
    time = np.linspace(0, 4e-6, 401)
    assert drift_mv_per_us(time, 3.6 - 0.2e3 * time, 1e-6, 3e-6) == pytest.approx(0.2)
    assert drift_mv_per_us(time, 3.6 + 0.05e3 * time, 1e-6, 3e-6) == pytest.approx(-0.05)


def test_drift_outside_the_run_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError):
        drift_mv_per_us(time, np.full_like(time, 3.6), 3e-6, 5e-6)


def follower(diffusion):
    """Follower of gain 0.88 and curvature 0.01/V about 5 V, its sink leaving saturation at 1.5 V."""
    linear = 3.6 + 0.88 * (diffusion - 5.0) + 0.01 * (diffusion - 5.0) ** 2
    floor = 3.6 + 0.88 * (1.5 - 5.0) + 0.01 * (1.5 - 5.0) ** 2
    return np.maximum(linear, floor)


def test_pixel_transfer_known_follower():
    diffusion = np.arange(0.5, 5.1, 0.01)
    gain, curvature, range_mv, column_reset = pixel_transfer(diffusion, follower(diffusion), 5.0, 1.3)
    assert gain == pytest.approx(0.88, rel=1e-3)
    assert curvature == pytest.approx(0.01, rel=1e-2)
    assert column_reset == pytest.approx(3.6)
    assert range_mv == pytest.approx(2957.5, abs=15)


def test_pixel_transfer_sweep_in_either_order():
    diffusion = np.arange(0.5, 5.1, 0.01)
    forward = pixel_transfer(diffusion, follower(diffusion), 5.0, 1.3)
    backward = pixel_transfer(diffusion[::-1], follower(diffusion[::-1]), 5.0, 1.3)
    assert backward == pytest.approx(forward)


def test_pixel_transfer_short_sweep_fails():
    diffusion = np.arange(4.5, 5.1, 0.01)
    with pytest.raises(MeasureError):
        pixel_transfer(diffusion, follower(diffusion), 5.0, 1.3)


def test_pixel_transfer_without_a_range_end_fails():
    diffusion = np.arange(0.5, 5.1, 0.01)
    with pytest.raises(MeasureError):
        pixel_transfer(diffusion, 3.6 + 0.88 * (diffusion - 5.0), 5.0, 1.3)


class FakeCorner:
    header = "/kit/header.spice"
    netlist = "/run/cells.spice"


def test_noise_deck_takes_the_corner_netlist():
    text = noise_deck(FakeCorner())
    assert ".include spice/comparator.spice" not in text
    assert ".include /kit/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "noise v(xcolumn.xcomparator.first)" in text
    assert all(line.split()[1].startswith("/") for line in text.splitlines() if line.startswith(".include"))
