"""decoder_cosim: settling of the tail currents after each clock edge that changes the DAC codes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decoder_cosim_stimulus  # noqa: E402
import decoder_stimulus  # noqa: E402
from tamebeam import measure  # noqa: E402


def main() -> int:
    path = Path(os.environ["SIGNOFF_DIR"]) / "settle.dat"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise measure.MeasurementError(f"{path.name}: expected 3 columns, got {data.shape[1]}")
    _, starts = decoder_stimulus.schedule(decoder_cosim_stimulus.table(), decoder_cosim_stimulus.states(),
                                          decoder_cosim_stimulus.CYCLES_PER_STATE)
    edges = [start + decoder_stimulus.PERIOD / 2 for start in starts.values()]
    slowest = []
    for column, tail in ((1, "I"), (2, "Q")):
        times = measure.settle_times(data[:, 0], data[:, column], edges, tolerance=0.01)
        worst = int(np.argmax(times))
        print(f"tail {tail}: slowest step at the edge at {edges[worst] * 1e9:.1f} ns, {times[worst] * 1e9:.3f} ns")
        slowest.append(times[worst])
    print(f"settle_ns = {max(slowest) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, OSError, ValueError) as error:
        print(f"decoder_cosim failed: {error}", file=sys.stderr)
        sys.exit(1)
