"""Whole-column conversion of a 400 mV column step: code, step, dark step, droop and power."""

from column_measure import droop_mv, row_code, supply_power_uw
from column_run import Corner, logic_source, main, partial_step_mv, report, set_step

CYCLE = 20e-9
START = 3.2e-6
LIGHT = 2.9e-6
STIMULUS = "\n".join([
    logic_source("rst_n", [(100e-9, 1)]),
    logic_source("sleep", []),
    logic_source("shutter", [(2.3e-6, 1), (2.34e-6, 0)]),
    logic_source("start", [(START, 1), (START + 2 * CYCLE, 0)]),
])
HOLD_END = START + (25 + 25 + 10 + 64 + 50) * CYCLE
READ_END = HOLD_END + 288 * CYCLE


def read_row(corner, name, first_fc, target=400.0, read_end=READ_END, full_count=False):
    """One row of this bench's sequence, its photodiode charge set for a column step of target mV."""
    return set_step(corner, name, STIMULUS, LIGHT,
                    partial_stop=HOLD_END + 100e-9, full_stop=read_end + 300e-9,
                    first_fc=first_fc, row_after=START, target=target, full_count=full_count)


def conversion():
    corner = Corner()
    waves, times, charge, tried = read_row(corner, "conversion", first_fc=16.0)
    dark = partial_step_mv(corner, "conversion_dark", STIMULUS, 0.0, LIGHT,
                           stop=HOLD_END + 100e-9, row_after=START)
    report({
        "code": row_code(waves, times, corner.vdd),
        "step_mv": tried[-1][1],
        "dark_mv": dark,
        "droop_mv": droop_mv(waves, times),
        "power_uw": supply_power_uw(waves, corner.vdd, corner.vdd5, times["select"], times["end"]),
        "charge_fc": charge,
        "search_runs": len(tried),
    })


if __name__ == "__main__":
    main(conversion)
