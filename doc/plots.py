"""Datasheet plots from the folder of a whole `signoff run` of signoff/column.toml.

Run by `make datasheet`. Every PNG that it writes under doc/ is generated, and is committed
with this script.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from column_measure import MeasureError, average, read_waves, row_times  # noqa: E402
from model.column_model import FULL_SCALE, LINEARITY_SPAN, ColumnModel, ModelError  # noqa: E402

# Supplies of each corner, as the locked limits give them
with open(ROOT / "signoff" / "column.limits.toml", "rb") as limits:
    _CORNERS = {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}
CORNERS = list(_CORNERS)
VDD = {name: corner["vdd"] for name, corner in _CORNERS.items()}
VDD5 = {name: corner["params"]["vdd5"] for name, corner in _CORNERS.items()}
NOISE_PARTS = [("noise_column_lsb", "pixel, sink, bias\nand comparator"),
               ("noise_ktc_lsb", "photodiode kT/C\nleft by CDS"),
               ("noise_replaced_lsb", "fully-on 5 V\nswitches (4kTR)"),
               ("noise_sampled_lsb", "sampled and\nheld terms")]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"the run has no folder {folder}")
    return folder


# ONE CONVERSION

def conversion(run, out):
    folder = bench_folder(run, "conversion", "tt")
    names = ["v(col)", "v(ramp)", "v(out)", "v(az)", "v(sel)", "v(ramp_run)"]
    waves = read_waves(folder / "conversion.txt", names)
    times = row_times(waves, VDD["tt"], after=3.0e-6)
    keep = (waves["time"] > times["select"] - 0.2e-6) & (waves["time"] < times["end"] + 0.2e-6)
    time = 1e6 * waves["time"][keep]

    figure, axes = plt.subplots(3, 1, figsize=(7.5, 5.6), sharex=True)
    axes[0].plot(time, waves["v(col)"][keep], color="tab:blue")
    axes[0].set_ylabel("col (V)")
    axes[1].plot(time, waves["v(ramp)"][keep], color="tab:orange")
    axes[1].set_ylabel("ramp (V)")
    axes[2].plot(time, waves["v(out)"][keep], color="tab:green", label="out")
    axes[2].plot(time, waves["v(az)"][keep], color="tab:gray", label="az")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)
    for name in ("reset_trip", "signal_trip"):
        for axis in axes:
            axis.axvline(1e6 * times[name], color="tab:red", linewidth=0.6, linestyle=":")
    axes[0].set_title("One row at tt: 400 mV column step, comparator extracted (conversion bench)",
                      fontsize=9)
    axes[2].set_xlabel("time (us)")
    save(figure, out / "datasheet_conversion.png")


# TRANSFER AND LINEARITY

def transfer(run, out):
    models = {corner: ColumnModel.from_file(bench_folder(run, "model", corner)
                                            / "model_parameters.json") for corner in CORNERS}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.5, 5.0), sharex=True)
    for corner, model in models.items():
        steps = np.arange(0.0, 1000.0, 0.5)
        upper.plot(steps, model.analog_code(steps) - steps, label=corner, linewidth=0.8)
        inl, _, _ = model.linearity()
        first = round(LINEARITY_SPAN[0] * FULL_SCALE)
        last = first + len(inl) - 1
        transitions = model.transition_steps_mv(np.arange(first, last + 1))
        lower.plot(transitions, inl, label=corner, linewidth=0.8)
    upper.set_ylabel("trips less step (LSB),\nbefore quantization", fontsize=8)
    upper.set_title("Transfer of the column-line step, from the model with each corner's "
                    "block benches", fontsize=9)
    upper.legend(fontsize=7)
    lower.axhline(2, color="tab:red", linewidth=0.8, linestyle="--")
    lower.axhline(-2, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
    lower.set_ylabel("INL (LSB), endpoint")
    lower.set_xlabel("column-line step (mV)")
    lower.legend(fontsize=7)
    save(figure, out / "datasheet_transfer.png")


# NOISE TERMS

def noise_parts(run, corner):
    log = bench_folder(run, "noise", corner) / "post.log"
    if not log.is_file():
        raise MeasureError(f"no {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name, _ in NOISE_PARTS + [("noise_lsb", "")] if name not in figures]
    if missing:
        raise MeasureError(f"{log} lacks {', '.join(missing)}")
    return figures


def noise(run, out):
    parts = {corner: noise_parts(run, corner) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(7.5, 3.2))
    positions = np.arange(len(NOISE_PARTS) + 1)
    width = 0.26
    for index, corner in enumerate(CORNERS):
        values = [parts[corner][name] for name, _ in NOISE_PARTS] + [parts[corner]["noise_lsb"]]
        axis.bar(positions + (index - 1) * width, values, width, label=corner)
    axis.axhline(0.6, color="tab:red", linewidth=0.8, linestyle="--", label="limit 0.6 LSB")
    axis.set_xticks(positions)
    axis.set_xticklabels([label for _, label in NOISE_PARTS] + ["total\n(rms sum)"], fontsize=7)
    axis.set_ylabel("LSB rms")
    axis.set_title("Input-referred noise over both counts (.noise estimate, noise bench)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out / "datasheet_noise.png")


# POWER BY SUPPLY

def supply_power(run):
    """Mean power from each supply between select and the end of the row, at each corner."""
    rows = {}
    for corner in CORNERS:
        waves = read_waves(bench_folder(run, "conversion", corner) / "conversion.txt",
                           ["v(sel)", "v(az)", "v(ramp_run)", "v(out)", "i(vvdd)", "i(vvdd5)"])
        times = row_times(waves, VDD[corner], after=3.0e-6)
        mean = {name: average(waves["time"], waves[name], times["select"], times["end"])
                for name in ("i(vvdd)", "i(vvdd5)")}
        rows[corner] = (-1e6 * VDD[corner] * mean["i(vvdd)"], -1e6 * VDD5[corner] * mean["i(vvdd5)"])
    return rows


PLOTS = {"conversion": conversion, "noise": noise, "transfer": transfer}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "column")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--power", action="store_true", help="print the power by supply")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    arguments = parser.parse_args()
    try:
        if arguments.power:
            for corner, (vdd, vdd5) in supply_power(arguments.run).items():
                print(f"{corner}: vdd {vdd:.1f} uW, vdd5 {vdd5:.1f} uW")
        for name in arguments.plots:
            PLOTS[name](arguments.run, arguments.out)
    except (MeasureError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
