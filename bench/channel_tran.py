"""channel_tran: calibrate, load the table through the decoder in d_cosim, and step the quadrant states
with a 24.1 GHz tone on the transistor channel."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decoder_stimulus  # noqa: E402
from channel_common import (ROOT, STDCELLS, BenchError, calibrate, circuit, corner, report, run_ngspice,  # noqa: E402
                            spiceinit)
from tamebeam import cal, measure  # noqa: E402

FREQUENCY = 24.1e9
STATES = [(1, 0), (1, 4), (1, 8), (1, 12)]
CYCLES_PER_STATE = 4
VINC = 5e-3
# tone window after the clock edge that changes the state; the tone stops when the reading ends
TONE_ON, TONE_RAMP = 26e-9, 0.3e-9
MEASURE_START, MEASURE_CYCLES = 27.2e-9, 12
TONE_OFF = MEASURE_START + MEASURE_CYCLES / FREQUENCY
POINTS_PER_CYCLE = 14
# Largest step while the tone is off. At 5 ns the ss_hot run stopped at a state change with a
# timestep too small in the next stage's HBT. Without the pacing source's breakpoints ahead of the
# clock edges that change the state, the ss_hot and ss_cold runs stopped at such an edge with a
# time reversal in the Icarus shim.
MAX_STEP = 2e-9


def tone_source(starts: dict) -> str:
    """A PWL EMF that is quiet between states and carries the tone in each state's window.

    Its points are breakpoints a fourteenth of a cycle apart inside the windows only; there the
    truncation error sets steps of about 0.7 ps.
    """
    points = [(0.0, 0.0)]
    step = 1.0 / FREQUENCY / POINTS_PER_CYCLE
    for start in sorted(starts.values()):
        edge = start + decoder_stimulus.PERIOD / 2
        begin, end = edge + TONE_ON, edge + TONE_OFF
        time = np.arange(begin, end + step, step)
        envelope = np.clip((time - begin) / TONE_RAMP, 0.0, 1.0)
        value = 2 * VINC * envelope * np.cos(2 * np.pi * FREQUENCY * time)
        points += list(zip(time, value))
        points.append((time[-1] + step, 0.0))
    body = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in points)
    return "vrf emf 0 pwl(\n" + body + " )"


def main() -> int:
    here = corner()
    folder = here["dir"]
    spiceinit(folder)
    tables, _ = calibrate(here, folder)
    words = cal.table_words(high=tables[1], low=tables[0])

    compiled = ROOT / "build" / "rtl" / "decoder_cosim.vvp"
    if not compiled.exists():
        raise BenchError(f"{compiled} is missing: run make rtl")
    link = folder / "decoder"
    link.unlink(missing_ok=True)
    os.symlink(compiled, link)

    cycles, starts = decoder_stimulus.schedule(words, STATES, CYCLES_PER_STATE)
    decoder_stimulus.write(folder / "stimulus.txt", cycles)
    stop = len(cycles) * decoder_stimulus.PERIOD

    deck = folder / "transient.sp"
    deck.write_text(
        "channel_tran: quadrant states through the decoder with a 24.1 GHz tone\n"
        + circuit(here, bits="logic", rf=tone_source(starts))
        + f".include {STDCELLS}\n"
        + decoder_stimulus.netlist("stimulus.txt", "decoder", here["vdd_lv"])
        + decoder_stimulus.pacing(cycles)
        + ".control\nsave outp outn emf\n"
        + f"tran 1p {stop:.6e} 0 {MAX_STEP:.4e}\n"
        + "set wr_singlescale\nwrdata tran.dat v(outp) v(outn) v(emf)\n.endc\n.end\n")
    (folder / "tran.dat").unlink(missing_ok=True)
    run_ngspice(deck, folder / "transient.log", timeout=900)

    data = np.loadtxt(folder / "tran.dat", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4:
        raise BenchError(f"tran.dat: expected 4 columns, got shape {data.shape}")
    time, output, source = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]

    transfers = []
    for key in STATES:
        edge = starts[key] + decoder_stimulus.PERIOD / 2
        begin = edge + MEASURE_START
        end = begin + MEASURE_CYCLES / FREQUENCY
        vinc = measure.tone_phasor(time, source, FREQUENCY, begin, end) / 2
        transfers.append(measure.tone_phasor(time, output, FREQUENCY, begin, end) / vinc)
    phase_rms, gain_rms = measure.state_errors(transfers, states=[state for _, state in STATES])

    report("phase_rms_deg", phase_rms)
    report("gain_rms_db", gain_rms)
    report("gain_db", measure.mean_gain_db(transfers))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cal.CalibrationError, measure.MeasurementError, ValueError) as error:
        print(f"channel_tran failed: {error}", file=sys.stderr)
        sys.exit(1)
