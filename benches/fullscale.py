from column_measure import droop_mv, row_code, value_at
from column_run import Corner, main, report
from conversion import CYCLE, HOLD_END, read_row

STEP_MV = 900.0
READ_END = HOLD_END + 576 * CYCLE


def fullscale():
    corner = Corner()
    waves, times, charge, tried = read_row(corner, "fullscale", first_fc=36.0, target=STEP_MV,
                                           read_end=READ_END, full_count=True)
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
