"""Column model from its block benches at one corner: linearity, gain, pixel transfer and the code of a 400 mV step.

Every figure here is the numpy model's. Its parameters come from block benches on the
extracted comparator and the schematic pixel, sink and bias generator; the whole column with
the extracted comparator is not converted here (the agreement bench compares the two).
"""

from column_run import Corner, main, report
from model_blocks import build_model, model_figures, model_errors


def model_bench():
    corner = Corner()
    with model_errors():
        model, _ = build_model(corner)
        report(model_figures(model))


if __name__ == "__main__":
    main(model_bench)
