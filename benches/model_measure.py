"""Arithmetic on the model's block benches: comparator trips, column drift and the pixel transfer."""

import numpy as np

from column_measure import MeasureError, crossing, value_at

SETTLE_GUARD = 5e-9
GAIN_DROP = 0.9  # the pixel's range ends where its incremental gain falls below this share


# COMPARATOR TRIPS

def trip(waves, vdd, start, stop, threshold):
    """Threshold crossing of sum less hold and the output's fall, both between start and stop."""
    time = waves["time"]
    difference = waves["v(sum)"] - waves["v(hold)"]
    balanced = crossing(time, difference, threshold, "rise", start, stop)
    fall = crossing(time, waves["v(out)"], vdd / 2, "fall", start, stop)
    if fall < balanced:
        raise MeasureError(f"the output fell at {fall:g} s, before sum reached its threshold at {balanced:g} s")
    return balanced, fall


def trip_figures(waves, vdd, reset_count, hold, signal_count, stop):
    """Delays, injection, arm step, ramp slope and coupling ratio of one two-trip run.

    The comparator's threshold is sum less hold as it was just before the autozero ended; the
    ramp and the column are read at the comparator's pins.
    """
    missing = [name for name in ("time", "v(az)", "v(ramp)", "v(col)", "v(sum)", "v(hold)", "v(out)")
               if name not in waves]
    if missing:
        raise MeasureError(f"the comparator run lacks {', '.join(missing)}")
    time, ramp, col = waves["time"], waves["v(ramp)"], waves["v(col)"]
    autozero_end = crossing(time, waves["v(az)"], vdd / 2, "fall")
    if not autozero_end < reset_count < hold < signal_count < stop:
        raise MeasureError("the autozero end and the count windows are out of order")
    before = autozero_end - SETTLE_GUARD
    threshold = value_at(time, waves["v(sum)"] - waves["v(hold)"], before)
    ramp_autozero = value_at(time, ramp, before)

    reset_balanced, reset_fall = trip(waves, vdd, reset_count, hold, threshold)
    signal_balanced, signal_fall = trip(waves, vdd, signal_count, stop, threshold)

    ramp_reset = value_at(time, ramp, reset_balanced)
    ramp_signal = value_at(time, ramp, signal_balanced)
    col_reset = value_at(time, col, reset_balanced)
    col_signal = value_at(time, col, signal_balanced)
    step = col_reset - col_signal
    if not step > 0:
        raise MeasureError(f"the column did not fall between the trips ({1e3 * step:.3g} mV)")

    slope_start = signal_count + 0.1 * (signal_balanced - signal_count)
    slope_stop = signal_count + 0.9 * (signal_balanced - signal_count)
    slope = (value_at(time, ramp, slope_stop) - value_at(time, ramp, slope_start)) / (slope_stop - slope_start)
    if not slope > 0:
        raise MeasureError("the ramp does not rise in the signal count")

    return {
        "delay_reset_ns": 1e9 * (reset_fall - reset_balanced),
        "delay_signal_ns": 1e9 * (signal_fall - signal_balanced),
        "injection_mv": 1e3 * (ramp_reset - ramp_autozero),
        "arm_mv": 1e3 * (ramp_autozero - value_at(time, ramp, reset_count - SETTLE_GUARD)),
        "slope_v_per_us": 1e-6 * slope,
        "step_mv": 1e3 * step,
        "column_v": (col_reset + col_signal) / 2,
        "ratio": (ramp_signal - ramp_reset) / step,
    }


# COLUMN DRIFT

def drift_mv_per_us(time, value, start, stop):
    """Least-squares slope of a settled level, positive when it falls."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s")
    slope = np.polyfit(time[inside] * 1e6, value[inside] * 1e3, 1)[0]
    return -float(slope)


# PIXEL TRANSFER

def pixel_transfer(diffusion, column, reset_v, span_v):
    """Follower gain at the reset level, second-order term, and the column's linear range (mV).

    diffusion and column come from a DC sweep of the floating diffusion. The gain and the
    second-order term are a quadratic fit over span_v below reset_v; the range runs from the
    reset level down to where the incremental gain first falls below GAIN_DROP of its value there.
    """
    diffusion = np.asarray(diffusion, dtype=float)
    column = np.asarray(column, dtype=float)
    order = np.argsort(diffusion)
    diffusion, column = diffusion[order], column[order]
    if diffusion.size < 10 or not np.all(np.isfinite(column)):
        raise MeasureError("the pixel sweep holds too few or unfinished points")
    if not diffusion[0] <= reset_v - span_v and reset_v <= diffusion[-1]:
        raise MeasureError(f"the sweep ({diffusion[0]:g} to {diffusion[-1]:g} V) does not cover "
                           f"{reset_v - span_v:g} to {reset_v:g} V")
    inside = (diffusion >= reset_v - span_v) & (diffusion <= reset_v)
    curvature, gain, _ = np.polyfit(diffusion[inside] - reset_v, column[inside], 2)
    if not gain > 0:
        raise MeasureError(f"the follower's gain is {gain:g}")

    below = diffusion <= reset_v
    local_gain = np.gradient(column, diffusion)
    reset_gain = float(np.interp(reset_v, diffusion, local_gain))
    column_reset = float(np.interp(reset_v, diffusion, column))
    low = np.nonzero(below & (local_gain < GAIN_DROP * reset_gain))[0]
    if low.size == 0:
        raise MeasureError("the follower's gain holds over the whole sweep, so its range is unknown")
    edge = low[-1]
    return float(gain), float(curvature), 1e3 * (column_reset - column[edge]), column_reset
