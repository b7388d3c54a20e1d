"""iip3: third-order intercept from the two-tone run, worst of the two products."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tamebeam import measure  # noqa: E402

INPUT_DBM = -50.0
LOW, HIGH = 24.0e9, 24.25e9
START, STOP = 3.0e-9, 7.0e-9


def main() -> int:
    path = Path(os.environ["SIGNOFF_DIR"]) / "iip3.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise measure.MeasurementError(f"{path.name}: expected 6 columns, got {data.shape[1]}")
    time = data[:, 0]
    nodes = {
        "rfout": data[:, 3],
        "vi": data[:, 4] - data[:, 5],
        "output": data[:, 1] - data[:, 2],
    }

    # each node's intercept referred to RFIN: the linearity of the path up to that node
    for name, signal in nodes.items():
        def tone(frequency):
            return measure.tone_phasor(time, signal, frequency, START, STOP)

        lower = measure.two_tone_iip3_dbm(INPUT_DBM, tone(LOW), tone(2 * LOW - HIGH))
        upper = measure.two_tone_iip3_dbm(INPUT_DBM, tone(HIGH), tone(2 * HIGH - LOW))
        if name == "output":
            print(f"iip3_lower_dbm = {lower:.3f}")
            print(f"iip3_upper_dbm = {upper:.3f}")
            print(f"iip3_dbm = {min(lower, upper):.3f}")
        else:
            print(f"iip3_to_{name}_dbm = {min(lower, upper):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, OSError, ValueError) as error:
        print(f"iip3 failed: {error}", file=sys.stderr)
        sys.exit(1)
