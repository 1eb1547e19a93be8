"""Analog power-down current from the powerdown bench's waveforms."""

import os
import sys
from pathlib import Path

from column_measure import MeasureError, average, crossing, read_waves

SETTLE = 2e-6  # from pd to the start of the averaging window
WINDOW = 1e-6


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_waves(directory / "powerdown.txt", ["v(pd)", "i(vvdd)", "i(vvdd5)"])
        time = waves["time"]
        start = crossing(time, waves["v(pd)"], vdd / 2, "rise", 3e-6) + SETTLE
        figures = {
            "ipd_na": -1e9 * average(time, waves["i(vvdd)"] + waves["i(vvdd5)"], start, start + WINDOW),
            "ipd_vdd_na": -1e9 * average(time, waves["i(vvdd)"], start, start + WINDOW),
            "ipd_vdd5_na": -1e9 * average(time, waves["i(vvdd5)"], start, start + WINDOW),
        }
    except (KeyError, ValueError, MeasureError) as error:
        print(f"error: powerdown: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
