"""Wake from power-down: bias settling, a 400 mV row read as soon as allowed, then a dark row."""

import sys

from column_measure import (BIAS_LINES, SETTLE_GUARD, NotSettled, bias_settle_us, row_code,
                            row_times)
from column_run import Corner, logic_source, main, report, set_step

CYCLE = 20e-9
LIGHT = 2.9e-6
RELEASE = 5.2e-6
WAKE_WAIT = 100 * CYCLE
ROW = (25 + 25 + 10 + 64 + 50 + 288 + 1) * CYCLE
CODE400 = (397, 403)

# The exposure is taken before power-down, and start is held high from the release, so the
# first row begins as soon as the sequencer is ready and the dark row follows it with no shutter.
STIMULUS = "\n".join([
    logic_source("rst_n", [(100e-9, 1)]),
    logic_source("sleep", [(3.2e-6, 1), (RELEASE, 0)]),
    logic_source("shutter", [(2.3e-6, 1), (2.34e-6, 0)]),
    logic_source("start", [(RELEASE + 100e-9, 1)]),
])
FIRST_HOLD_END = RELEASE + WAKE_WAIT + (25 + 25 + 10 + 64 + 50) * CYCLE


def wake():
    corner = Corner()
    waves, first, charge, tried = set_step(
        corner, "wake", STIMULUS, LIGHT,
        partial_stop=FIRST_HOLD_END + 200e-9, full_stop=RELEASE + WAKE_WAIT + 2 * ROW + 400e-9,
        first_fc=16.0, row_after=RELEASE, probes=BIAS_LINES)
    second = row_times(waves, corner.vdd, first["end"])
    code = row_code(waves, first, corner.vdd)
    figures = {
        "wake_code": code,
        "lag_lsb": row_code(waves, second, corner.vdd),
        "step_mv": tried[-1][1],
        "charge_fc": charge,
    }

    # BIAS SETTLING
    # The first row's select swings the column line by over 3 V, which kicks vcasc by about 0.3 V
    # and vbias by 0.1 V, so bias_settle_us ends inside that row's autozero. bias_ready_us is
    # judged up to the select edge and shows what the wait itself must cover.
    autozero_end = first["autozero_end"] - SETTLE_GUARD
    figures["bias_settle_us"], slowest = bias_settle_us(waves, RELEASE, autozero_end)
    print(f"last bias line to settle: {slowest}", file=sys.stderr)
    try:
        figures["bias_ready_us"], _ = bias_settle_us(waves, RELEASE, autozero_end,
                                                     until=first["select"])
    except NotSettled as error:
        print(f"no bias_ready_us, the first row starts first: {error}", file=sys.stderr)

    if CODE400[0] <= code <= CODE400[1]:
        figures["wake_us"] = 1e6 * (first["select"] - RELEASE)
    else:
        print(f"the first row after wake read {code}, outside {CODE400}, so no wake time is given",
              file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    main(wake)
