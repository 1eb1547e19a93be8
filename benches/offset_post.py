"""Offset after dual CDS, its parts, and raw comparator offset from the offset bench's waveforms."""

import os
import sys
from pathlib import Path

from column_measure import MeasureError, coupling_ratio, offsets_mv, read_waves, row_times

NAMES = ["v(col)", "v(ramp)", "v(out)", "v(az)", "v(sel)", "v(ramp_run)", "v(xcolumn.sum)",
         "v(xcolumn.xcomparator.hold)"]


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_waves(directory / "offset.txt", NAMES)
        ratio = coupling_ratio(waves)
        figures = offsets_mv(waves, row_times(waves, vdd, through="signal_trip"), ratio)
    except (KeyError, ValueError, MeasureError) as error:
        print(f"error: offset: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"offset_mv = {figures['offset']:.6g}")
    print(f"column_change_mv = {figures['column_change']:.6g}")
    print(f"adc_offset_mv = {figures['adc_offset']:.6g}")
    print(f"raw_offset_mv = {figures['raw']:.6g}")
    print(f"coupling_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
