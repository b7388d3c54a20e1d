"""wakeup: time from EN high until both tails and the Q1 and Q2 currents stay within 1 % of settled."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tamebeam import measure  # noqa: E402

EDGE = 100.05e-9
SIGNALS = ("tail_i", "tail_q", "q1", "q2")


def main() -> int:
    path = Path(os.environ["SIGNOFF_DIR"]) / "wakeup.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(SIGNALS):
        raise measure.MeasurementError(f"{path.name}: expected {1 + len(SIGNALS)} columns, got {data.shape[1]}")
    times = {}
    for column, name in enumerate(SIGNALS, start=1):
        settled = data[-1, column]
        before = data[data[:, 0] < EDGE, column]
        print(f"{name}: {before[-1]:.4g} with EN low, {settled:.4g} settled")
        times[name] = measure.settle_times(data[:, 0], data[:, column], [EDGE], tolerance=0.01)[0]
        print(f"{name}_ns = {times[name] * 1e9:.1f}")
    slowest = max(times, key=times.get)
    print(f"slowest: {slowest}")
    print(f"wake_ns = {times[slowest] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, OSError, ValueError) as error:
        print(f"wakeup failed: {error}", file=sys.stderr)
        sys.exit(1)
