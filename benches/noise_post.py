"""Input-referred temporal noise over both counts from the noise bench's .noise and transfer runs.

The .noise run is an estimate: ngspice has no periodic noise analysis, so the spectrum at the
trip point is weighted by the digital CDS between the two trips, |1 - exp(-j 2 pi f T)|^2,
and the photodiode's kT/C terms that CDS leaves are added.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from column_measure import MeasureError, read_waves

BOLTZMANN = 1.380649e-23
LSB_V = 1e-3
CYCLE = 20e-9
# Trips of a code-400 read: reset trip 64 codes into the reset count, signal trip 464 codes into
# the signal count, which starts 64 + 50 cycles after the reset count.
CDS_INTERVAL = (64 + 50) * CYCLE + (464 - 64) * CYCLE / 2

# A fully-on g5v0d10v5 device gets negative thermal noise from the kit's model; its term is
# replaced by 4kT times its measured on-resistance, taken at the column as a worst case. In a
# count these are the pixel's select device and the row driver's pull-downs that hold the
# transfer and select gates.
REPLACEABLE = {"select": "xcolumn.xpixel.xmselect.",
               "transfer_pulldown": "xcolumn.xrow.xmtransfer_down.",
               "select_pulldown": "xcolumn.xrow.xmselect_down."}

# Held through both counts, so CDS removes it: the floating-diffusion reset device, and the row
# driver's pull-down that turns it on, are on in the .noise operating point only to define the
# floating diffusion's level.
SAMPLED = {"floating-diffusion reset": "xcolumn.xpixel.xmreset.",
           "reset-gate pull-down": "xcolumn.xrow.xmreset_down."}


def device_totals(names):
    """Vectors that are one device's total, not one of its partial terms."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = []
    for name in names:
        if not any(other != name and name.startswith(other) and name[len(other)] in "._"
                   for other in names):
            totals.append(name)
    return totals


def cds_weight(frequency, interval):
    return 4.0 * np.sin(math.pi * frequency * interval) ** 2


def cds_integral(frequency, variance_density, interval):
    """Integral of a density weighted by CDS over the analysis grid.

    The weight swings with a period of 1/interval, far finer than a .noise grid at high
    frequencies, so it is integrated exactly on each step, with the density taken as the mean
    of the step's two ends.
    """
    low, high = frequency[:-1], frequency[1:]
    weight = 2 * (high - low) - (np.sin(2 * math.pi * high * interval)
                                 - np.sin(2 * math.pi * low * interval)) / (math.pi * interval)
    return float(np.sum((variance_density[:-1] + variance_density[1:]) / 2 * weight))


def comparator_noise(spectra, ron, temp_c, interval=CDS_INTERVAL):
    """Input-referred variance (V^2) of every device term over both counts.

    spectra holds frequency, onoise_spectrum, inoise_spectrum and each device's output density
    (V/sqrt(Hz)); ron maps a REPLACEABLE key to its measured on-resistance. Returns the total
    variance and the variance of each kept, replaced and sampled term.
    """
    frequency = spectra["frequency"]
    output, source = spectra["onoise_spectrum"], spectra["inoise_spectrum"]
    if np.any(~np.isfinite(output)) or np.any(~np.isfinite(source)) or np.any(source <= 0):
        raise MeasureError("the total output or input noise spectrum is not finite and positive")
    gain = output / source
    gain0 = float(np.max(gain))
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    parts = {"kept": {}, "replaced": {}, "sampled": {}}
    for name in device_totals(spectra):
        density = spectra[name]
        sampled = [key for key, pattern in SAMPLED.items() if pattern in name]
        if sampled:
            parts["sampled"][name] = cds_integral(frequency, np.nan_to_num(density) ** 2 / gain0 ** 2, interval)
            continue
        if np.all(np.isfinite(density)) and np.all(density >= 0):
            parts["kept"][name] = cds_integral(frequency, density ** 2 / gain0 ** 2, interval)
            continue
        matches = [key for key, pattern in REPLACEABLE.items() if pattern in name]
        if not matches:
            raise MeasureError(f"device term {name} is negative or not a number")
        key = matches[0]
        if key not in ron or not ron[key] > 0:
            raise MeasureError(f"no measured on-resistance for {key} ({name})")
        shape = (gain / gain0) ** 2
        parts["replaced"][name] = cds_integral(frequency, kt4 * ron[key] * shape, interval)
    if not parts["kept"]:
        raise MeasureError("the .noise run gave no device terms")
    total = sum(parts["kept"].values()) + sum(parts["replaced"].values())
    return total, parts, gain0


def ktc_variance(c_photodiode, conversion_gain, temp_c):
    """Column-referred variance of the photodiode reset and the transfer's partition noise.

    Each is taken as kT/C of the photodiode in charge, a full kT/C for the threshold-limited
    reset and transfer as a worst case, and referred to the column by the pixel's gain in V/C.
    """
    if not c_photodiode > 0 or not conversion_gain > 0:
        raise MeasureError(f"photodiode capacitance {c_photodiode} F and gain {conversion_gain} V/C must be positive")
    charge_variance = BOLTZMANN * (temp_c + 273.15) * c_photodiode
    return 2 * charge_variance * conversion_gain ** 2


def pixel_transfer(levels):
    """Photodiode capacitance and pixel gain (column volts per coulomb) from the transfer run."""
    needed = ["light_charge", "pd_dark", "pd_lit", "col_dark", "col_signal"]
    missing = [name for name in needed if name not in levels]
    if missing:
        raise MeasureError(f"the transfer run lacks {', '.join(missing)}")
    charge = levels["light_charge"]
    drop = levels["pd_dark"] - levels["pd_lit"]
    step = levels["col_dark"] - levels["col_signal"]
    if not charge > 0 or not drop > 0 or not step > 0:
        raise MeasureError(f"light charge {charge}, photodiode drop {drop} and column step {step} must be positive")
    return charge / drop, step / charge


def read_levels(path):
    """Scalar lines 'name = value' that the deck printed into a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    levels = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: cannot read '{line.strip()}'")
        try:
            levels[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: '{match.group(2)}' is not a number") from None
    return levels


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        spectra = read_waves(directory / "noise_density.txt",
                             ["onoise_spectrum", "inoise_spectrum"], scale="frequency")
        levels = read_levels(directory / "pixel_levels.txt")
        levels.update(read_levels(directory / "pixel_ron.txt"))
        ron = {key: levels.get(f"ron_{key}", float("nan")) for key in REPLACEABLE}
        comparator, parts, gain0 = comparator_noise(spectra, ron, temp_c)
        c_photodiode, conversion_gain = pixel_transfer(levels)
        ktc = ktc_variance(c_photodiode, conversion_gain, temp_c)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"error: noise: {error}", file=sys.stderr)
        sys.exit(1)
    figures = {
        "noise_lsb": math.sqrt(comparator + ktc) / LSB_V,
        "noise_column_lsb": math.sqrt(sum(parts["kept"].values())) / LSB_V,
        "noise_replaced_lsb": math.sqrt(sum(parts["replaced"].values())) / LSB_V,
        "noise_ktc_lsb": math.sqrt(ktc) / LSB_V,
        "noise_sampled_lsb": math.sqrt(sum(parts["sampled"].values())) / LSB_V,
        "noise_gain": gain0,
        "photodiode_ff": c_photodiode * 1e15,
        "pixel_uv_per_electron": conversion_gain * 1.602176634e-19 * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    largest = sorted(parts["kept"].items(), key=lambda item: -item[1])[:5]
    for name, variance in largest:
        print(f"# {name}: {math.sqrt(variance) / LSB_V:.4f} LSB")


if __name__ == "__main__":
    main()
