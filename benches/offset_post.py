"""Offset after dual CDS and raw comparator offset from the offset bench's waveforms."""

import os
import sys
from pathlib import Path

from column_measure import MeasureError, offsets_mv, read_waves, row_times

NAMES = ["v(col)", "v(ramp)", "v(out)", "v(az)", "v(sel)", "v(ramp_run)"]


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_waves(directory / "offset.txt", NAMES)
        offset, raw = offsets_mv(waves, row_times(waves, vdd, through="signal_trip"))
    except (KeyError, ValueError, MeasureError) as error:
        print(f"error: offset: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"offset_mv = {offset:.6g}")
    print(f"raw_offset_mv = {raw:.6g}")


if __name__ == "__main__":
    main()
