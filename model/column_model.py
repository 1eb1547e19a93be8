"""Error and noise model of the column channel: the code of a column-line step from its block parameters."""

import json
import math
from pathlib import Path

import numpy as np

EDGE_PERIOD_S = 10e-9  # both edges of the 50 MHz clock
FULL_SCALE = 1023
RESET_COUNT_CODES = 128
SIGNAL_COUNT_CODES = 1152
ARM_WINDOW_S = 10 * 20e-9  # autozero end to the start of the reset count
LINEARITY_SPAN = (0.1, 0.9)  # INL and DNL codes, as fractions of full scale
STEP_GRID_MV = 0.05

# A trip that lands on a count edge to within rounding is counted on that edge.
EDGE_ROUNDING = 1e-9

PARAMETERS = {
    "lsb_mv": "ramp rise at the comparator per count edge",
    "arm_mv": "ramp step below its autozero level before each count",
    "column_reset_v": "column line at the pixel's reset level",
    "sf_gain": "pixel source follower's gain at the reset level",
    "sf_curvature_per_v": "pixel source follower's second-order term",
    "pixel_range_mv": "column swing below the reset level with the follower in its linear range",
    "coupling_column_v": "column-line voltages of the three coupling-ratio points",
    "coupling_ratio": "Cpix over Cramp at those voltages, sum at its autozero level",
    "injection_mv": "ramp-referred shift of the trip point by the autozero switches' charge",
    "delay_step_mv": "column steps at which the comparator's delay was taken",
    "delay_ns": "comparator delay at each of those steps, at the ramp's slope",
    "droop_reset_mv_per_us": "column drift at the reset level, positive falling",
    "droop_signal_mv_per_us": "column drift at the signal level of the droop bench",
    "droop_signal_step_mv": "column step of the droop bench's signal level",
    "noise_comparator_lsb": "comparator and column noise over both counts",
    "noise_ktc_lsb": "photodiode reset and transfer noise left by CDS",
}
LISTS = {"coupling_column_v": 3, "coupling_ratio": 3, "delay_step_mv": 2, "delay_ns": 2}


class ModelError(RuntimeError):
    pass


# PARAMETER FILE

def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}: run the model's block benches first")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from None
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"parameter file {path}: {error}") from None


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(check_parameters(parameters), indent=2, sort_keys=True) + "\n")


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a table of names and values")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}")
    checked = {}
    for name in PARAMETERS:
        value = parameters[name]
        if name in LISTS:
            if not isinstance(value, list) or len(value) < LISTS[name]:
                raise ModelError(f"{name} must list at least {LISTS[name]} numbers, not {value!r}")
            values = [number(name, item) for item in value]
            checked[name] = values
        else:
            checked[name] = number(name, value)
    for name in ("lsb_mv", "sf_gain", "pixel_range_mv"):
        if not checked[name] > 0:
            raise ModelError(f"{name} must be positive, not {checked[name]}")
    if len(checked["delay_step_mv"]) != len(checked["delay_ns"]):
        raise ModelError("delay_step_mv and delay_ns differ in length")
    if len(checked["coupling_column_v"]) != len(checked["coupling_ratio"]):
        raise ModelError("coupling_column_v and coupling_ratio differ in length")
    if np.any(np.diff(checked["delay_step_mv"]) <= 0):
        raise ModelError("delay_step_mv must rise")
    if len(set(checked["coupling_column_v"])) != len(checked["coupling_column_v"]):
        raise ModelError("coupling_column_v repeats a voltage")
    if not all(ratio > 0 for ratio in checked["coupling_ratio"]):
        raise ModelError("every coupling ratio must be positive")
    return checked


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} holds {value!r}, not a finite number")
    return float(value)


# MODEL

class ColumnModel:
    def __init__(self, parameters):
        self.p = check_parameters(parameters)
        voltages = np.array(self.p["coupling_column_v"])
        ratios = np.array(self.p["coupling_ratio"])
        degree = min(2, len(voltages) - 1)
        self.ratio_polynomial = np.polynomial.Polynomial.fit(voltages, ratios, degree).convert()

    @classmethod
    def from_file(cls, path):
        return cls(load_parameters(path))

    # Pixel transfer: floating-diffusion step to column-line step
    def column_step_mv(self, diffusion_step_mv):
        step = np.asarray(diffusion_step_mv, dtype=float) / 1e3
        return 1e3 * (self.p["sf_gain"] * step - self.p["sf_curvature_per_v"] * step ** 2)

    # Coupling ratio Cpix/Cramp against the column's voltage across Cpix
    def coupling_ratio(self, column_v):
        return self.ratio_polynomial(np.asarray(column_v, dtype=float))

    def coupled_mv(self, step_mv):
        """Ramp rise that balances the charge Cpix takes in a column step, sum at its autozero level."""
        charge = self.ratio_polynomial.integ()
        reset = self.p["column_reset_v"]
        step = np.asarray(step_mv, dtype=float)
        return 1e3 * (charge(reset) - charge(reset - step / 1e3))

    # Comparator delay, interpolated between the measured overdrive histories
    def delay_s(self, step_mv):
        return 1e-9 * np.interp(step_mv, self.p["delay_step_mv"], self.p["delay_ns"])

    # Column drift inside the two counted windows
    # Each count sees the column's fall since the autozero ended. The reset window runs from the
    # autozero's end to the reset trip, the signal window from the signal count's start (where
    # the settled step is taken) to the signal trip.
    def window_s(self, trip_codes):
        return np.asarray(trip_codes) * EDGE_PERIOD_S

    def reset_drift_mv(self):
        window = ARM_WINDOW_S + self.window_s(self.reset_trip_codes(with_drift=False))
        return 1e6 * self.p["droop_reset_mv_per_us"] * window

    def signal_drift_mv(self, step_mv):
        step = np.asarray(step_mv, dtype=float)
        fraction = step / self.p["droop_signal_step_mv"]
        rate_reset = self.p["droop_reset_mv_per_us"]
        rate = rate_reset + (self.p["droop_signal_mv_per_us"] - rate_reset) * fraction
        window = self.window_s(self.signal_trip_codes(step, with_drift=False))
        return 1e6 * rate * window

    def droop_mv(self, step_mv):
        """Drift as it adds to the code: the signal window's less the reset window's."""
        return self.signal_drift_mv(step_mv) - self.reset_drift_mv()

    # Trips, in count edges from the ramp's start
    def reset_trip_codes(self, with_drift=True):
        balance_mv = self.p["arm_mv"] + self.p["injection_mv"]
        if with_drift:
            balance_mv = balance_mv + self.reset_drift_mv()
        return balance_mv / self.p["lsb_mv"] + self.delay_s(0.0) / EDGE_PERIOD_S

    def signal_trip_codes(self, step_mv, with_drift=True):
        step = np.asarray(step_mv, dtype=float)
        balance_mv = self.p["arm_mv"] + self.p["injection_mv"] + self.coupled_mv(step)
        if with_drift:
            balance_mv = balance_mv + self.signal_drift_mv(step)
        return balance_mv / self.p["lsb_mv"] + self.delay_s(step) / EDGE_PERIOD_S

    # Quantization of the double-data-rate counts
    def code(self, step_mv):
        reset_count = count_edges(self.reset_trip_codes(), RESET_COUNT_CODES)
        signal_count = count_edges(self.signal_trip_codes(step_mv), SIGNAL_COUNT_CODES)
        return digital_cds(reset_count, signal_count)

    def analog_code(self, step_mv):
        return self.signal_trip_codes(step_mv) - self.reset_trip_codes()

    # Noise
    def noise_lsb(self):
        return math.hypot(self.p["noise_comparator_lsb"], self.p["noise_ktc_lsb"])

    # Linearity against the column-line voltage
    def transition_steps_mv(self, codes):
        """Column step at which each code is first reached."""
        steps = np.arange(0.0, SIGNAL_COUNT_CODES * self.p["lsb_mv"], STEP_GRID_MV)
        trips = self.signal_trip_codes(steps)
        if np.any(np.diff(trips) <= 0):
            raise ModelError("the signal trip does not rise with the column step")
        reset_count = count_edges(self.reset_trip_codes(), RESET_COUNT_CODES)
        targets = np.asarray(codes, dtype=float) + reset_count
        if targets.max() > trips[-1] or targets.min() < trips[0]:
            raise ModelError("a code of the linearity span lies outside the signal count")
        return np.interp(targets, trips, steps)

    def linearity(self):
        first, last = (round(fraction * FULL_SCALE) for fraction in LINEARITY_SPAN)
        codes = np.arange(first, last + 1)
        return endpoint_linearity(codes, self.transition_steps_mv(codes))


def count_edges(trip_codes, window_codes):
    """Edges counted before the trip, or the whole window when the comparator never trips."""
    trip = np.asarray(trip_codes, dtype=float)
    if np.any(trip < 0):
        raise ModelError(f"a trip lies before its count starts ({trip})")
    return np.minimum(np.floor(trip + EDGE_ROUNDING), window_codes).astype(int)


def digital_cds(reset_count, signal_count):
    """Up count on the signal less down count on the reset level, clipped to the output range."""
    return np.clip(np.asarray(signal_count) - np.asarray(reset_count), 0, FULL_SCALE)


def endpoint_linearity(codes, transitions_mv):
    """INL and DNL (LSB) of code transitions against the line through the first and last.

    INL is positive where a code is reached early, so reads high.
    """
    codes = np.asarray(codes, dtype=float)
    transitions = np.asarray(transitions_mv, dtype=float)
    if codes.size < 3 or codes.size != transitions.size:
        raise ModelError("linearity needs at least three codes, each with its transition")
    if not np.all(np.isfinite(transitions)):
        raise ModelError("a code transition is not finite")
    width = (transitions[-1] - transitions[0]) / (codes[-1] - codes[0])
    if not width > 0:
        raise ModelError("the code transitions do not rise")
    line = transitions[0] + (codes - codes[0]) * width
    inl = (line - transitions) / width
    dnl = np.diff(transitions) / width - 1
    return inl, dnl, 1 / width


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to take the largest magnitude of")
    return float(values[np.argmax(np.abs(values))])


def agreement(model_code, transistor_code):
    """Size of the code difference and the difference itself, model less transistors."""
    for name, code in (("model", model_code), ("transistor", transistor_code)):
        if isinstance(code, bool) or not isinstance(code, (int, float, np.integer, np.floating)) \
                or not math.isfinite(code):
            raise ModelError(f"{name} code {code!r} is not a number")
    difference = float(model_code) - float(transistor_code)
    return abs(difference), difference
