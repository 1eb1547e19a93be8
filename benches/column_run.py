"""Whole-column runs for the command benches: deck assembly, ngspice and the photodiode charge search."""

import os
import re
import subprocess
import sys
from pathlib import Path

from column_measure import MeasureError, column_step_mv, read_waves, row_times

ROOT = Path(__file__).resolve().parent.parent
STEP_TARGET_MV = 400.0
STEP_TOLERANCE_MV = 0.2
SEARCH_TOLERANCE_MV = 0.1  # partial runs aim tighter so that the full run lands inside the tolerance

WAVE_NAMES = ["v(col)", "v(ramp)", "v(out)", "v(az)", "v(sel)", "v(ramp_run)",
              "i(vvdd)", "i(vvdd5)"] + [f"v(d{bit})" for bit in range(9, -1, -1)]


class Corner:
    def __init__(self):
        try:
            self.directory = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdd5 = float(os.environ["SIGNOFF_VDD5"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set; run this bench through signoff") from None
        except ValueError as error:
            raise MeasureError(f"corner setting is not a number: {error}") from None


def logic_source(name, changes):
    """Logic input with 0.5 ns edges; changes are (time, level) pairs and the input starts low."""
    points = ["0 0"]
    level = 0
    for when, new in changes:
        if new != level:
            points.append(f"{when:.4e} {level_text(level)} {when + 0.5e-9:.4e} {level_text(new)}")
            level = new
    return f"v{name} {name} 0 pwl(" + " ".join(points) + ")"


def level_text(level):
    return "{vdd}" if level else "0"


BENCH_LOGIC = "column_logic_bench.vvp"
FULL_LOGIC = "column_logic.vvp"


def full_logic(text):
    """The column's logic deck with the full 576-cycle signal count in place of the bench build."""
    if text.count(BENCH_LOGIC) != 1:
        raise MeasureError(f"the logic deck names {BENCH_LOGIC} {text.count(BENCH_LOGIC)} times, not once")
    return text.replace(BENCH_LOGIC, FULL_LOGIC)


def write_deck(corner, name, stimulus, charge_fc, light_at, stop, probes=(), full_count=False,
               supplies=None, edit_logic=None):
    """supplies is a deck to include in place of the bench's ideal supplies and column, and
    edit_logic a function applied to the logic deck's text."""
    logic = (ROOT / "benches" / "column_logic.spice").read_text().replace("$ROOT", str(ROOT))
    if full_count:
        logic = full_logic(logic)
    if edit_logic:
        logic = edit_logic(logic)
    (corner.directory / "column_logic.spice").write_text(logic)
    supplies = supplies or ROOT / "benches" / "column_supplies.spice"
    waves = f"{name}.txt"
    names = " ".join(WAVE_NAMES + list(probes))
    deck = f"""Whole column, {name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/spice/column.spice
.param charge_fc={charge_fc:.6f} t_light={light_at:.4e}
.include {supplies}
.include column_logic.spice
{stimulus}
.save {names}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n {stop:.4e}
wrdata {waves} {names}
.endc
.end
"""
    path = corner.directory / f"{name}.sp"
    path.write_text(deck)
    return path, corner.directory / waves


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                           + "; ".join(errors[:3]))


def simulate(corner, name, stimulus, charge_fc, light_at, stop, probes=(), full_count=False,
             supplies=None, edit_logic=None):
    deck, waves = write_deck(corner, name, stimulus, charge_fc, light_at, stop, probes, full_count,
                             supplies, edit_logic)
    run_ngspice(deck)
    return read_waves(waves, WAVE_NAMES + list(probes))


def partial_step_mv(corner, name, stimulus, charge_fc, light_at, stop, row_after):
    """Settled column step of a run that ends after the hold step."""
    waves = simulate(corner, name, stimulus, charge_fc, light_at, stop)
    return column_step_mv(waves, row_times(waves, corner.vdd, row_after, through="signal_count"))


def search_charge(step_of, first_fc, target=STEP_TARGET_MV, tolerance=SEARCH_TOLERANCE_MV, limit=6):
    """Photodiode charge whose settled column step is `target` mV, by a secant search.

    step_of(charge_fc) returns the step in mV. Returns the charge, its step and the
    (charge, step) pairs tried.
    """
    tried = []
    charge = first_fc
    for _ in range(limit):
        step = step_of(charge)
        tried.append((charge, step))
        if abs(step - target) <= tolerance:
            return charge, step, tried
        if len(tried) == 1:
            if step <= 0:
                raise MeasureError(f"a charge of {charge:g} fC gave no column step ({step:g} mV)")
            charge = charge * target / step
        else:
            (charge_a, step_a), (charge_b, step_b) = tried[-2], tried[-1]
            if step_b == step_a:
                raise MeasureError("the column step no longer moves with the charge")
            charge = charge_b + (target - step_b) * (charge_b - charge_a) / (step_b - step_a)
        if charge <= 0:
            raise MeasureError(f"the search asked for a charge of {charge:g} fC")
    raise MeasureError(f"no charge within {tolerance} mV of {target} mV after {limit} runs: {tried}")


def step_slope(tried):
    """mV per fC between the last two runs at different charges, or through zero from the last."""
    for (charge_a, step_a), (charge_b, step_b) in zip(tried[-2::-1], tried[::-1]):
        if charge_a != charge_b:
            slope = (step_b - step_a) / (charge_b - charge_a)
            if slope == 0:
                raise MeasureError("the column step no longer moves with the charge")
            return slope
    charge, step = tried[-1]
    if not step > 0 or not charge > 0:
        raise MeasureError(f"a charge of {charge:g} fC gave no column step ({step:g} mV)")
    return step / charge


def settle_step(run, tried, target, tolerance=STEP_TOLERANCE_MV, limit=3):
    """Full runs from the searched charge until one's step lies within tolerance of target.

    run(charge_fc) returns (step_mv, result); tried holds the search's (charge, step) pairs
    and gets each full run's pair. Returns the last run's charge and result.
    """
    if not tried:
        raise MeasureError("no searched charge to start the full runs from")
    charge = tried[-1][0]
    for _ in range(limit):
        step, result = run(charge)
        tried.append((charge, step))
        if abs(step - target) <= tolerance:
            return charge, result
        charge += (target - step) / step_slope(tried)
    raise MeasureError(f"the full run's step stays off {target} mV: {tried}")


def set_step(corner, name, stimulus, light_at, partial_stop, full_stop, first_fc, row_after,
             probes=(), target=STEP_TARGET_MV, full_count=False, through="end"):
    """Search the charge on runs that end after the hold step, then run the whole read.

    Returns the full run's waveforms, its row times, the charge and the runs made. probes are
    further vectors saved in the full run; full_count runs the full build of the logic, and
    through is the last row edge that the full run must reach (see row_times).
    """
    def partial_step(charge_fc):
        return partial_step_mv(corner, f"{name}_search", stimulus, charge_fc, light_at,
                               partial_stop, row_after)

    def full_run(charge_fc):
        waves = simulate(corner, name, stimulus, charge_fc, light_at, full_stop, probes, full_count)
        times = row_times(waves, corner.vdd, row_after, through=through)
        return column_step_mv(waves, times), (waves, times)

    _, _, tried = search_charge(partial_step, first_fc, target=target)
    charge, (waves, times) = settle_step(full_run, tried, target)
    return waves, times, charge, tried


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        bench()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
