from column_measure import (MeasureError, column_step_mv, droop_mv, read_waves, row_code, row_times,
                            value_at)
from column_run import (WAVE_NAMES, Corner, main, report, run_ngspice, search_charge, settle_step,
                        write_deck)
from conversion import CYCLE, HOLD_END, LIGHT, START, STIMULUS

STEP_MV = 900.0
READ_END = HOLD_END + 576 * CYCLE

BENCH_LOGIC = "column_logic_bench.vvp"
FULL_LOGIC = "column_logic.vvp"


def full_logic(text):
    """The column's logic deck with the full 576-cycle signal count in place of the bench build."""
    if text.count(BENCH_LOGIC) != 1:
        raise MeasureError(f"the logic deck names {BENCH_LOGIC} {text.count(BENCH_LOGIC)} times, not once")
    return text.replace(BENCH_LOGIC, FULL_LOGIC)


def simulate(corner, name, charge_fc, stop):
    # write_deck copies the bench build's logic deck into the run folder; it is rewritten there
    # before ngspice starts.
    deck, waves = write_deck(corner, name, STIMULUS, charge_fc, LIGHT, stop)
    logic = corner.directory / "column_logic.spice"
    logic.write_text(full_logic(logic.read_text()))
    run_ngspice(deck)
    return read_waves(waves, WAVE_NAMES)


def fullscale():
    corner = Corner()

    def partial_step(charge_fc):
        waves = simulate(corner, "fullscale_search", charge_fc, HOLD_END + 100e-9)
        return column_step_mv(waves, row_times(waves, corner.vdd, START, through="signal_count"))

    def full_run(charge_fc):
        waves = simulate(corner, "fullscale", charge_fc, READ_END + 300e-9)
        times = row_times(waves, corner.vdd, START)
        return column_step_mv(waves, times), (waves, times)

    _, _, tried = search_charge(partial_step, first_fc=36.0, target=STEP_MV)
    charge, (waves, times) = settle_step(full_run, tried, STEP_MV)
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
