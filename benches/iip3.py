#!/usr/bin/env python3
"""IIP3 from the iip3 bench's two-tone record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONES_HZ = (1.00e9, 1.01e9)
EMF_V = 20e-3
START_S = 120e-9
WINDOW_S = 100e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = measure.read_wrdata(folder / "wave.txt", 1)
        result = measure.two_tone(data[:, 0], data[:, 1], TONES_HZ, START_S, WINDOW_S)
        input_dbm = measure.available_dbm(EMF_V)
        iip3 = measure.iip3_dbm(result["fundamental_db"], result["im3_db"], input_dbm)
    except measure.MeasureError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(f"input_dbm = {input_dbm:.2f}")
    print(f"im3_dbc = {result['im3_db'] - result['fundamental_db']:.2f}")
    print(f"iip3_dbm = {iip3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
