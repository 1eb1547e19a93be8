"""Trip-point, step, code and power arithmetic on the column benches' waveforms."""

import math
from pathlib import Path

import numpy as np

SETTLE_GUARD = 5e-9  # sample a settled level this long before the edge that ends it
CODE_SAMPLE_DELAY = 100e-9  # d is read this long after the signal count ends, past its two-cycle latency
ARM_STEP_V = 0.064

BIAS_LINES = ["v(xcolumn.vbias)", "v(xcolumn.vcasc)", "v(xcolumn.vtail)", "v(xcolumn.vtailc)"]
# A bias line counts as settled within 1 mV of its level. Through the sink, 1 mV on vbias moves
# the column line by about 0.5 mV (the sink's gm over the follower's), half a code.
BIAS_TOLERANCE_V = 1e-3


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


# WAVEFORM FILES

def read_waves(path, required=(), scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no header line starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data[:, [names.index(name) for name in (scale, *required) if name in names]])):
        raise MeasureError(f"{path} holds a value that is not finite")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(waves[scale]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return waves


# PRIMITIVES

def crossing(time, value, level, edge, after=0.0, before=math.inf):
    """First time after `after` at which value crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when > after:
            if when >= before:
                break
            return float(when)
    raise MeasureError(f"no {edge} through {level:g} between {after:g} s and {before:g} s")


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.interp(points_t, time, value)
    return float(np.trapezoid(points_v, points_t) / (stop - start))


def code_from_levels(levels, vdd):
    """Code from the output bits' levels, most significant first; an undecided bit fails."""
    code = 0
    for level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"output bit at {level:.3f} V is neither 0 nor 1")
        code = 2 * code + (1 if level >= 0.9 * vdd else 0)
    return code


# ROW READS

BITS = [f"v(d{bit})" for bit in range(9, -1, -1)]
INPUT_NAMES = ["v(xcolumn.sum)", "v(xcolumn.xcomparator.hold)"]


def row_times(waves, vdd, after=0.0, through="end"):
    """Edges of the first row read that begins after `after`.

    A run that stops early is read up to `through`: "signal_count" for a run that ends
    after the hold step, "signal_trip" for one that ends after the signal trip.
    """
    time, half = waves["time"], vdd / 2
    ramp_run, out = waves["v(ramp_run)"], waves["v(out)"]
    times = {"select": crossing(time, waves["v(sel)"], half, "rise", after)}
    times["autozero_end"] = crossing(time, waves["v(az)"], half, "fall", times["select"])
    times["reset_count"] = crossing(time, ramp_run, half, "rise", times["autozero_end"])
    times["hold"] = crossing(time, ramp_run, half, "fall", times["reset_count"])
    times["reset_trip"] = crossing(time, out, half, "fall", times["reset_count"], times["hold"])
    times["signal_count"] = crossing(time, ramp_run, half, "rise", times["hold"])
    if through == "signal_count":
        return times
    if through == "signal_trip":
        times["signal_trip"] = crossing(time, out, half, "fall", times["signal_count"])
        return times
    if through != "end":
        raise ValueError(f"unknown row edge {through}")
    times["end"] = crossing(time, ramp_run, half, "fall", times["signal_count"])
    times["signal_trip"] = crossing(time, out, half, "fall", times["signal_count"], times["end"])
    return times


def column_step_mv(waves, times):
    """Settled column-line step: the level at the end of autozero less the level at the end of hold."""
    time, col = waves["time"], waves["v(col)"]
    before = value_at(time, col, times["autozero_end"] - SETTLE_GUARD)
    after = value_at(time, col, times["signal_count"] - SETTLE_GUARD)
    return 1e3 * (before - after)


def droop_mv(waves, times):
    """Column drift inside the two counted windows, as it adds to the code (mV)."""
    time, col = waves["time"], waves["v(col)"]
    reset_window = (value_at(time, col, times["autozero_end"] - SETTLE_GUARD)
                    - value_at(time, col, times["reset_trip"]))
    signal_window = (value_at(time, col, times["signal_count"] - SETTLE_GUARD)
                     - value_at(time, col, times["signal_trip"]))
    return 1e3 * (signal_window - reset_window)


def row_code(waves, times, vdd):
    time = waves["time"]
    when = times["end"] + CODE_SAMPLE_DELAY
    return code_from_levels([value_at(time, waves[name], when) for name in BITS], vdd)


def input_difference(waves):
    """Sum less hold, the first stage's differential input."""
    missing = [name for name in INPUT_NAMES if name not in waves]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    return waves[INPUT_NAMES[0]] - waves[INPUT_NAMES[1]]


def balance_time(waves, times):
    """First instant in the reset count at which the comparator's inputs are back in balance.

    Autozero leaves sum less hold at the first stage's own offset, so balance is that difference
    as it stood at the end of autozero, not sum equal to hold.
    """
    time = waves["time"]
    difference = input_difference(waves)
    stored = value_at(time, difference, times["autozero_end"] - SETTLE_GUARD)
    return crossing(time, difference, stored, "rise", times["reset_count"], times["hold"])


def analog_code_mv(waves, times, ground=None):
    """The ramp's rise from the start of each count to its trip, signal less reset, in mV.

    ground is the vector that the ramp returns to, where that is not the ideal 0 V.
    """
    time = waves["time"]
    ramp = waves["v(ramp)"] - (waves[ground] if ground else 0.0)
    reset_rise = value_at(time, ramp, times["reset_trip"]) - value_at(time, ramp, times["reset_count"])
    signal_rise = (value_at(time, ramp, times["signal_trip"])
                   - value_at(time, ramp, times["signal_count"]))
    return 1e3 * (signal_rise - reset_rise)


def offsets_mv(waves, times, ratio):
    """Offset figures of a zero-light read, in mV.

    offset is the ramp's rise to the signal trip less its rise to the reset trip, referred to the
    column line by the coupling ratio. column_change is the column line's own fall between the
    trips, and adc_offset what is left of the offset without it. raw is the ramp at the reset
    count's balance point less the armed level and the arm step, in mV of ramp.
    """
    if not ratio > 0:
        raise MeasureError(f"coupling ratio {ratio:g} is not positive")
    time, ramp, col = waves["time"], waves["v(ramp)"], waves["v(col)"]
    armed = value_at(time, ramp, times["reset_count"])
    offset = 1e-3 * analog_code_mv(waves, times) / ratio
    column_change = value_at(time, col, times["reset_trip"]) - value_at(time, col, times["signal_trip"])
    raw = value_at(time, ramp, balance_time(waves, times)) - armed - ARM_STEP_V
    return {"offset": 1e3 * offset, "column_change": 1e3 * column_change,
            "adc_offset": 1e3 * (offset - column_change), "raw": 1e3 * raw}


# COUPLING RATIO

# The offset bench drives the ramp and then the column line with a 50 MHz current during the
# wake. Each window here is the last 200 ns of a drive, once its start has died away.
PROBE_FREQUENCY = 50e6
PROBE_WINDOWS = {"ramp": (1.55e-6, 1.75e-6), "column": (1.9e-6, 2.1e-6)}
SMALLEST_PROBE_V = 5e-3
# Slow drift of the floating nodes is fitted as a quadratic beside the probe's sine and cosine.
DRIFT_DEGREE = 2
# A ratio with more imaginary part than this is not a ratio of capacitors.
RATIO_PHASE_TOLERANCE = 1e-3


def phasor(time, value, start, stop, frequency=PROBE_FREQUENCY, points=4000):
    """Complex amplitude of value at frequency between start and stop, drift taken out."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    drift = (grid - grid.mean()) / (stop - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase)]
                            + [drift ** power for power in range(DRIFT_DEGREE + 1)])
    coefficients = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    return complex(coefficients[0], -coefficients[1])


def coupling_ratio(waves, windows=PROBE_WINDOWS, frequency=PROBE_FREQUENCY):
    """Ramp rise per unit of column-line step that leaves the comparator's input where it was.

    Either drive moves the other line a little too, so sum less hold is solved for both of its
    coefficients, as in a two-port.
    """
    missing = [name for name in ("v(col)", "v(ramp)") if name not in waves]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    time = waves["time"]
    difference = input_difference(waves)
    rows = {}
    for drive, line in (("ramp", "v(ramp)"), ("column", "v(col)")):
        start, stop = windows[drive]
        rows[drive] = [phasor(time, value, start, stop, frequency)
                       for value in (waves["v(col)"], waves["v(ramp)"], difference)]
        driven = abs(rows[drive][0 if drive == "column" else 1])
        if driven < SMALLEST_PROBE_V:
            raise MeasureError(f"{line} moves {1e3 * driven:.3g} mV in its probe window, too little "
                               "to read")
    (column_r, ramp_r, input_r), (column_c, ramp_c, input_c) = rows["ramp"], rows["column"]
    determinant = column_r * ramp_c - column_c * ramp_r
    if abs(determinant) <= 0.1 * abs(column_c * ramp_r):
        raise MeasureError("the probe windows do not drive the ramp and the column apart")
    column_gain = (input_r * ramp_c - input_c * ramp_r) / determinant
    ramp_gain = (column_r * input_c - column_c * input_r) / determinant
    ratio = column_gain / ramp_gain
    if abs(ratio.imag) > RATIO_PHASE_TOLERANCE * abs(ratio.real) or not ratio.real > 0:
        raise MeasureError(f"coupling ratio {ratio:.6g} is not a positive real number")
    return float(ratio.real)


# SETTLING

def settle_time(time, value, start, stop, level, tolerance):
    """Time from start after which value stays within tolerance of level, up to stop."""
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    deviation = np.interp(points_t, time, value) - level
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if outside.size == 0:
        raise MeasureError(f"never more than {tolerance:g} V off {level:g} V after {start:g} s")
    last = outside[-1]
    if last == len(points_t) - 1:
        raise NotSettled(f"still {deviation[-1]:+.3g} V off {level:g} V at {stop:g} s")

    # The band edge is crossed on the side the last outside point lies on.
    t0, t1 = points_t[last], points_t[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    edge = math.copysign(tolerance, d0)
    return float(t0 + (edge - d0) * (t1 - t0) / (d1 - d0) - start)


def bias_settle_us(waves, release, settled_at, until=None, tolerance=BIAS_TOLERANCE_V,
                   lines=BIAS_LINES):
    """Slowest bias line's settling time from the power-down release, and that line.

    Each line is judged against its own level at settled_at, from the release up to until
    (settled_at when not given).
    """
    missing = [line for line in lines if line not in waves]
    if missing or not lines:
        raise MeasureError(f"no waveform of {', '.join(missing) or 'any bias line'}")
    time = waves["time"]
    stop = settled_at if until is None else until
    times = {}
    for line in lines:
        try:
            level = value_at(time, waves[line], settled_at)
            times[line] = settle_time(time, waves[line], release, stop, level, tolerance)
        except MeasureError as error:
            raise type(error)(f"{line}: {error}") from None
    slowest = max(times, key=times.get)
    return 1e6 * times[slowest], slowest


def supply_power_uw(waves, vdd, vdd5, start, stop):
    """Mean power drawn from vdd and vdd5 (source currents are negative in ngspice)."""
    time = waves["time"]
    current_vdd = average(time, waves["i(vvdd)"], start, stop)
    current_vdd5 = average(time, waves["i(vvdd5)"], start, stop)
    return -1e6 * (vdd * current_vdd + vdd5 * current_vdd5)


def supply_current_na(waves, start, stop):
    time = waves["time"]
    total = waves["i(vvdd)"] + waves["i(vvdd5)"]
    return -1e9 * average(time, total, start, stop)
