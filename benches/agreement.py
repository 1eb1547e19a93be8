"""The numpy model against the whole column on transistors, on the conversion of a 400 mV step.

One side is the whole column with the extracted comparator and the logic, as in the conversion
bench; the other is the model, with parameters that the model's block benches measure in the
same run. The model predicts the code of the step that the transistor run settled to.
"""

from column_measure import droop_mv, row_code
from column_run import Corner, main, report, set_step
from conversion import HOLD_END, LIGHT, READ_END, START, STIMULUS
from model_blocks import BlockCorner, build_model, model_errors

from model.column_model import agreement


def agreement_bench():
    corner = BlockCorner(Corner())
    waves, times, charge, tried = set_step(
        corner, "conversion", STIMULUS, LIGHT,
        partial_stop=HOLD_END + 100e-9, full_stop=READ_END + 300e-9,
        first_fc=16.0, row_after=START)
    transistor_code = row_code(waves, times, corner.vdd)
    step = tried[-1][1]

    with model_errors():
        model, _ = build_model(corner)
        model_code = int(model.code(step))
        error, difference = agreement(model_code, transistor_code)
        report({
            "error_lsb": error,
            "difference_lsb": difference,
            "transistor_code": transistor_code,
            "model_code": model_code,
            "step_mv": step,
            "model_analog_code": float(model.analog_code(step)),
            "droop_mv": droop_mv(waves, times),
            "model_droop_mv": float(model.droop_mv(step)),
        })


if __name__ == "__main__":
    main(agreement_bench)
