"""The numpy model against the whole column on transistors, on the conversion of a 400 mV step.

One side is the whole column with the extracted comparator and the logic, as in the conversion
bench; the other is the model, with parameters that the model's block benches measure in the
same run. The model predicts the code of the step that the transistor run settled to.
"""

from column_measure import droop_mv, row_code
from column_run import Corner, main, report
from conversion import read_row
from model_blocks import build_model, model_errors

from model.column_model import agreement


def agreement_bench():
    corner = Corner()
    waves, times, charge, tried = read_row(corner, "conversion", first_fc=16.0)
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
