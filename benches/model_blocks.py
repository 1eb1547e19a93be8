"""Block benches of the column model: pixel sweep and drift, comparator trips and the noise run."""

import math
import sys
from contextlib import contextmanager

from column_measure import MeasureError, read_waves
from column_run import ROOT, run_ngspice
from model_measure import drift_mv_per_us, pixel_transfer, trip_figures
from noise_post import comparator_noise, ktc_variance, pixel_transfer as noise_pixel_transfer
from noise_post import read_levels, REPLACEABLE

sys.path.insert(0, str(ROOT))
from model.column_model import (EDGE_PERIOD_S, FULL_SCALE, ColumnModel, ModelError,  # noqa: E402
                                largest_magnitude, save_parameters)

LSB_V = 1e-3
FULL_SCALE_V = FULL_SCALE * LSB_V
COUPLING_POINTS = (0.1, 0.5, 0.9)  # shares of full scale below the column's reset level
COUPLING_STEP_V = 0.1
DELAY_STEP_V = 0.4
SWEEP_LOW_V = 0.5
DROOP_CHARGE_FC = 25.0

# Comparator runs: autozero, arm, 128-code reset count, 50-cycle hold with the column step,
# then the signal count at 0.1 V/us, as in a conversion.
CYCLE = 20e-9
AUTOZERO_END = 2.0e-6
ARM_START = AUTOZERO_END + CYCLE  # the sequencer opens the autozero switches a cycle before the arm step
RESET_COUNT = AUTOZERO_END + 10 * CYCLE
HOLD = RESET_COUNT + 64 * CYCLE
SIGNAL_COUNT = HOLD + 50 * CYCLE
STEP_START = HOLD + 5 * CYCLE
STEP_EDGE = 300e-9
RAMP_IDLE = 0.3
ARM = 0.064
SLOPE = 0.1e6  # V/s
TRIP_MARGIN_V = 0.25
RATIO_HEADROOM = 2.0  # the signal count runs long enough for a coupling ratio of up to 2
# The logic's bridges switch az and the ramp's arm in 0.2 ns.
LOGIC_EDGE = 0.2e-9


# DECK PIECES
# Operating points start with gmin stepping, because a direct Newton start can throw the log-cosh
# charge of a kit varactor out of range, which ngspice reports as an error.
OPTIONS = ".options noopiter"


def includes(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n{OPTIONS}\n"


REFERENCE = """* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vvss vss 0 0
vvssa vssa 0 0
iref ref_gate 0 1u
xref_in ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xref_out ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cw_ibias ibias 0 50f
"""

# About the selected follower's output resistance at 4 uA.
COLUMN_SOURCE = "xrcol col_source col vss sky130_fd_pr__res_high_po_0p35 L=11"


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6e} {level:.6f}" for when, level in points) + ")"


def ramp_points(stop):
    """The ramp generator's output: arm step after the autozero end, two counts, reset between."""
    low = RAMP_IDLE - ARM
    reset_top = low + SLOPE * (HOLD - RESET_COUNT)
    return [(0, RAMP_IDLE), (ARM_START, RAMP_IDLE), (ARM_START + LOGIC_EDGE, low),
            (RESET_COUNT, low), (HOLD, reset_top), (HOLD + 10e-9, low),
            (SIGNAL_COUNT, low), (stop, low + SLOPE * (stop - SIGNAL_COUNT))]


def comparator_stop(step_v):
    return SIGNAL_COUNT + (ARM + RATIO_HEADROOM * step_v + TRIP_MARGIN_V) / SLOPE


def comparator_deck(corner, name, high_v, low_v):
    """The drawn comparator autozeroed with the column at high_v, which steps to low_v in the hold."""
    stop = comparator_stop(high_v - low_v)
    column = [(0, high_v), (STEP_START, high_v), (STEP_START + STEP_EDGE, low_v), (stop, low_v)]
    autozero = [(0, corner.vdd), (AUTOZERO_END, corner.vdd), (AUTOZERO_END + LOGIC_EDGE, 0), (stop, 0)]
    names = "v(az) v(col) v(ramp) v(sum) v(xcomparator.hold) v(out)"
    text = f"""Comparator trips for the column model, {name}
{includes(corner)}
{REFERENCE}
* BIAS GENERATOR, LOADED AS IN THE COLUMN
xbias ibias pd vbias vcasc vtail vtailc vdd vdd5 vss vssa bias_generator
cw_vbias vbias vssa 30f
cw_vcasc vcasc vssa 30f
cw_vtail vtail vssa 30f
cw_vtailc vtailc vssa 30f

* CONTROLS
vaz az_source 0 {pwl(autozero)}
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* COLUMN LINE AND RAMP
vcol col_source 0 {pwl(column)}
{COLUMN_SOURCE}
ccolumn_line col 0 1.5p
vramp ramp_source 0 {pwl(ramp_points(stop))}
rramp ramp_source ramp 1k

* COMPARATOR, LOADED BY THE LOGIC'S INPUT
xcomparator col ramp sum sum out az pd vtail vtailc vdd vss vssa comparator
rout out comp 100
ccomp comp 0 5f

.save {names}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n {stop:.6e}
wrdata {name}.txt {names}
.endc
.end
"""
    return text, stop


def pixel_sweep_deck(corner):
    """DC sweep of the floating diffusion, forced through a kit resistor, on the column's pixel side.

    The row driver, pixel, sink and bias generator are wired as in the column. The comparator is
    left out, since at DC its input is a capacitor.
    """
    return f"""Pixel transfer for the column model
{includes(corner)}
{REFERENCE}
* PIXEL SIDE OF THE COLUMN
xrow rst tx sel reset_gate transfer_gate select_gate vdd vdd5 vss row_driver
xpixel reset_gate transfer_gate select_gate photodiode col vdd5 vssa pixel
xsink col vbias vcasc vssa vss column_source
xbias ibias pd vbias vcasc vtail vtailc vdd vdd5 vss vssa bias_generator
xphotodiode photodiode vssa sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
ccolumn_line col 0 1.5p

* CONTROLS: SELECTED, RESET AND TRANSFER OFF
vpd pd_source 0 0
vrst rst_source 0 0
vtx tx_source 0 0
vsel sel_source 0 {{vdd}}
rpd pd_source pd 1k
rrst rst_source rst 1k
rtx tx_source tx 1k
rsel sel_source sel 1k

* FLOATING DIFFUSION
vdiffusion diffusion_source 0 {{vdd5}}
xrdiffusion diffusion_source xpixel.fd vss sky130_fd_pr__res_high_po_0p35 L=11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiffusion {SWEEP_LOW_V} {corner.vdd5 + 0.1:.4f} 0.01
wrdata pixel_sweep.txt v(xpixel.fd) v(col)
.endc
.end
"""


DROOP_RESET_OFF = 1.0e-6
DROOP_TRANSFER = (4.1e-6, 4.6e-6)
DROOP_RESET_WINDOW = (2.0e-6, 4.0e-6)
DROOP_SIGNAL_WINDOW = (5.5e-6, 8.0e-6)


def pixel_droop_deck(corner):
    """Column drift with the floating diffusion held at its reset level, then after a transfer."""
    tx = [(0, 0), (0.1e-6, 0), (0.1005e-6, corner.vdd), (0.4e-6, corner.vdd), (0.4005e-6, 0),
          (DROOP_TRANSFER[0], 0), (DROOP_TRANSFER[0] + 0.5e-9, corner.vdd),
          (DROOP_TRANSFER[1], corner.vdd), (DROOP_TRANSFER[1] + 0.5e-9, 0)]
    rst = [(0, corner.vdd), (DROOP_RESET_OFF, corner.vdd), (DROOP_RESET_OFF + 0.5e-9, 0)]
    stop = DROOP_SIGNAL_WINDOW[1] + 0.1e-6
    return f"""Column drift for the column model
{includes(corner)}
.include {ROOT}/spice/column.spice
.param charge_fc={DROOP_CHARGE_FC} t_light=0.6u
.include {ROOT}/benches/column_supplies.spice

* CONTROLS
* Selected throughout; the photodiode is cleared, lit and transferred once the floating
* diffusion has been held at its reset level.
vpd pd_source 0 0
vaz az_source 0 {{vdd}}
vrst rst_source 0 {pwl(rst)}
vtx tx_source 0 {pwl(tx)}
vsel sel_source 0 {{vdd}}
rpd pd_source pd 1k
raz az_source az 1k
rrst rst_source rst 1k
rtx tx_source tx 1k
rsel sel_source sel 1k
ccomp comp 0 5f

* RAMP AT ITS IDLE LEVEL
vramp ramp_source 0 {RAMP_IDLE}
rramp ramp_source ramp 1k

.save v(col)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:.4e}
wrdata pixel_droop.txt v(col)
.endc
.end
"""


def noise_deck(corner):
    """The noise bench's deck on this corner's netlist, its own includes made absolute."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    lines = text.splitlines()
    own = ".include spice/comparator.spice"
    if own not in lines:
        raise MeasureError(f"benches/noise.sp no longer holds '{own}'")
    result = []
    for line in lines:
        if line == own:
            result.append(includes(corner).rstrip())
        elif line.startswith(".include "):
            result.append(f".include {ROOT}/{line.split(None, 1)[1]}")
        else:
            result.append(line)
    return "\n".join(result) + "\n"


# RUNS

def run(corner, name, text):
    deck = corner.directory / f"{name}.sp"
    deck.write_text(text)
    run_ngspice(deck)
    return corner.directory


# BLOCKS

def pixel_blocks(corner):
    run(corner, "pixel_sweep", pixel_sweep_deck(corner))
    sweep = read_waves(corner.directory / "pixel_sweep.txt", ["v(xpixel.fd)", "v(col)"],
                       scale="v-sweep")
    gain, curvature, range_mv, _ = pixel_transfer(
        sweep["v(xpixel.fd)"], sweep["v(col)"], corner.vdd5, FULL_SCALE_V / 0.8)
    return {"sf_gain": gain, "sf_curvature_per_v": curvature, "pixel_range_mv": range_mv}


def droop_block(corner):
    run(corner, "pixel_droop", pixel_droop_deck(corner))
    waves = read_waves(corner.directory / "pixel_droop.txt", ["v(col)"])
    time, col = waves["time"], waves["v(col)"]
    reset_level = float(col[(time >= DROOP_RESET_WINDOW[0]) & (time <= DROOP_RESET_WINDOW[1])].mean())
    signal_level = float(col[(time >= DROOP_SIGNAL_WINDOW[0]) & (time <= DROOP_SIGNAL_WINDOW[1])].mean())
    step = 1e3 * (reset_level - signal_level)
    if not step > 50:
        raise MeasureError(f"the droop bench's transfer moved the column by only {step:.3g} mV")
    return {"column_reset_v": reset_level,
            "droop_reset_mv_per_us": drift_mv_per_us(time, col, *DROOP_RESET_WINDOW),
            "droop_signal_mv_per_us": drift_mv_per_us(time, col, *DROOP_SIGNAL_WINDOW),
            "droop_signal_step_mv": step}


def comparator_block(corner, name, high_v, low_v):
    text, stop = comparator_deck(corner, name, high_v, low_v)
    run(corner, name, text)
    waves = read_waves(corner.directory / f"{name}.txt",
                       ["v(az)", "v(col)", "v(ramp)", "v(sum)", "v(xcomparator.hold)", "v(out)"])
    waves["v(hold)"] = waves["v(xcomparator.hold)"]
    return trip_figures(waves, corner.vdd, RESET_COUNT, HOLD, SIGNAL_COUNT, stop)


def noise_block(corner):
    run(corner, "noise", noise_deck(corner))
    spectra = read_waves(corner.directory / "noise_density.txt",
                         ["onoise_spectrum", "inoise_spectrum"], scale="frequency")
    levels = read_levels(corner.directory / "pixel_levels.txt")
    levels.update(read_levels(corner.directory / "pixel_ron.txt"))
    ron = {key: levels.get(f"ron_{key}", float("nan")) for key in REPLACEABLE}
    comparator, _, _ = comparator_noise(spectra, ron, corner.temp)
    c_photodiode, conversion_gain = noise_pixel_transfer(levels)
    ktc = ktc_variance(c_photodiode, conversion_gain, corner.temp)
    return {"noise_comparator_lsb": math.sqrt(comparator) / LSB_V,
            "noise_ktc_lsb": math.sqrt(ktc) / LSB_V}


def measure(corner):
    """Every block bench of the model at this corner; returns the parameters and the raw trips."""
    pixel = pixel_blocks(corner)
    droop = droop_block(corner)
    reset = droop["column_reset_v"]
    points = [reset - share * FULL_SCALE_V for share in COUPLING_POINTS]
    couplings = [comparator_block(corner, f"coupling_{round(100 * share)}",
                                  point + COUPLING_STEP_V / 2, point - COUPLING_STEP_V / 2)
                 for share, point in zip(COUPLING_POINTS, points)]
    delay = comparator_block(corner, "delay", reset, reset - DELAY_STEP_V)
    noise = noise_block(corner)

    parameters = dict(pixel)
    parameters.update(droop)
    parameters.update(noise)
    parameters.update({
        "lsb_mv": delay["slope_v_per_us"] * 1e9 * EDGE_PERIOD_S,
        "arm_mv": delay["arm_mv"],
        "injection_mv": delay["injection_mv"],
        "coupling_column_v": [coupling["column_v"] for coupling in couplings],
        "coupling_ratio": [coupling["ratio"] for coupling in couplings],
        "delay_step_mv": [0.0, delay["step_mv"]],
        "delay_ns": [delay["delay_reset_ns"], delay["delay_signal_ns"]],
    })
    return parameters, {"couplings": couplings, "delay": delay}


# MODEL

PARAMETER_FILE = "model_parameters.json"


def build_model(corner):
    """Measure the blocks, write the parameter file in the run folder and read it back."""
    parameters, trips = measure(corner)
    path = corner.directory / PARAMETER_FILE
    save_parameters(parameters, path)
    return ColumnModel.from_file(path), trips


def model_figures(model):
    inl, dnl, gain = model.linearity()
    ratios = model.p["coupling_ratio"]
    figures = {
        "inl_lsb": abs(largest_magnitude(inl)),
        "inl_signed_lsb": largest_magnitude(inl),
        "dnl_lsb": abs(largest_magnitude(dnl)),
        "gain": gain,
        "code400": int(model.code(400.0)),
        "analog_code400": float(model.analog_code(400.0)),
        "sf_gain": model.p["sf_gain"],
        "sf_curvature": model.p["sf_curvature_per_v"],
        "pixel_range_mv": model.p["pixel_range_mv"],
        "noise_lsb": model.noise_lsb(),
        "delay_reset_ns": model.p["delay_ns"][0],
        "delay_signal_ns": model.p["delay_ns"][-1],
        "injection_mv": model.p["injection_mv"],
        "droop400_mv": float(model.droop_mv(400.0)),
    }
    for share, ratio in zip(COUPLING_POINTS, ratios):
        figures[f"ratio{round(100 * share)}"] = ratio
    return figures


@contextmanager
def model_errors():
    """A model error ends the bench as a measurement error does."""
    try:
        yield
    except ModelError as error:
        raise MeasureError(f"model: {error}") from None
