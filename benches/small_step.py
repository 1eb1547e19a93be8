"""Whole-column conversion of a 100 mV column step, against its settled size."""

from column_measure import row_code
from column_run import Corner, main, report, set_step
from conversion import HOLD_END, LIGHT, READ_END, START, STIMULUS

STEP_MV = 100.0


def small_step():
    corner = Corner()
    waves, times, charge, tried = set_step(
        corner, "small_step", STIMULUS, LIGHT,
        partial_stop=HOLD_END + 100e-9, full_stop=READ_END + 300e-9,
        first_fc=4.0, row_after=START, target=STEP_MV)
    code = row_code(waves, times, corner.vdd)
    step = tried[-1][1]
    report({
        "code": code,
        "step_mv": step,
        "error_lsb": code - step,
        "charge_fc": charge,
        "search_runs": len(tried),
    })


if __name__ == "__main__":
    main(small_step)
