"""Whole-column conversion of a 100 mV column step, against its settled size."""

from column_measure import row_code
from column_run import Corner, main, report
from conversion import read_row

STEP_MV = 100.0


def small_step():
    corner = Corner()
    waves, times, charge, tried = read_row(corner, "small_step", first_fc=4.0, target=STEP_MV)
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
