from column_measure import droop_mv, row_code, value_at
from column_run import Corner, main, report, set_step
from conversion import CYCLE, HOLD_END, LIGHT, START, STIMULUS

STEP_MV = 900.0
READ_END = HOLD_END + 576 * CYCLE


def fullscale():
    corner = Corner()
    waves, times, charge, tried = set_step(
        corner, "fullscale", STIMULUS, LIGHT,
        partial_stop=HOLD_END + 100e-9, full_stop=READ_END + 300e-9,
        first_fc=36.0, row_after=START, target=STEP_MV, full_count=True)
    report({
        "code": row_code(waves, times, corner.vdd),
        "step_mv": tried[-1][1],
        "droop_mv": droop_mv(waves, times),
        "ramp_at_trip_v": value_at(waves["time"], waves["v(ramp)"], times["signal_trip"]),
        "column_at_trip_v": value_at(waves["time"], waves["v(col)"], times["signal_trip"]),
        "charge_fc": charge,
        "search_runs": len(tried),
    })


if __name__ == "__main__":
    main(fullscale)
