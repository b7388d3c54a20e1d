"""stress: power-up with the references late, codes 0/0 and 31/31, both polarities, large tones in both ranges,
then EN low for 2 us and the wake-up.

Every HBT's collector-emitter voltage and every low-voltage MOS terminal pair is watched over
the whole run."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel_common import BITS, ROOT, BenchError, circuit, corner, report, run_ngspice, spiceinit  # noqa: E402
from netlist_devices import channel_devices, pair  # noqa: E402

FREQUENCY = 24.1e9
NS = 1e-9
RAMP = 20 * NS
# the beta-helper brings VBN up within about 100 ns of the references; the rest is margin
REFERENCES_ON, REFERENCES_RAMP = 40 * NS, 20 * NS
FULL_CODE_AT = 600 * NS
POLARITY_AT = 640 * NS
LOW_RANGE_AT = 700 * NS
LOW_TONE = (720 * NS, 722.5 * NS, -15.0)
HIGH_RANGE_AT = 760 * NS
HIGH_TONE = (780 * NS, 782.5 * NS, -30.0)
# EN is high from power-up, as a decoder may leave it before its first reset, then low with every bit
# set and high again; the run ends once the wake-up is over
EN_OFF_AT = 800 * NS
EN_ON_AT = 2800 * NS
STOP = 4800 * NS
# largest step where no source moves; the tone windows set their own steps
MAX_STEP = 5 * NS
ENVELOPE_POINTS_PER_CYCLE = 10
OPERATING = [(550 * NS, 600 * NS), (680 * NS, 700 * NS), (721 * NS, 722.5 * NS), (781 * NS, 782.5 * NS),
             (4700 * NS, 4800 * NS)]


def peak_emf(dbm: float) -> float:
    """EMF of a 50 Ohm source whose available power is dbm: twice the incident wave."""
    return 2.0 * np.sqrt(2.0 * 50.0 * 10 ** (dbm / 10) * 1e-3)


def tone() -> str:
    """A sine times an envelope that ramps over 0.3 ns at each end of the two windows.

    Each envelope point is a breakpoint, a tenth of a cycle apart inside the windows and none
    outside them; inside, the truncation error sets steps of about 0.6 ps.
    """
    step = 1.0 / FREQUENCY / ENVELOPE_POINTS_PER_CYCLE
    points = [(0.0, 0.0)]
    for begin, end, dbm in (LOW_TONE, HIGH_TONE):
        time = np.arange(begin, end - step / 2, step)
        envelope = np.clip((time - begin) / 0.3e-9, 0, 1) * np.clip((end - time) / 0.3e-9, 0, 1)
        points += list(zip(time, peak_emf(dbm) * envelope))
        points.append((end, 0.0))
    return ("venvelope envelope 0 pwl(\n" + "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in points) + " )\n"
            + f"brf emf 0 v = v(envelope) * sin({2 * np.pi * FREQUENCY:.10e} * time)")


def step_source(name: str, node: str, changes: list[tuple[float, float]]) -> str:
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + 0.2 * NS, value)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def main() -> int:
    here = corner()
    folder = here["dir"]
    spiceinit(folder)
    vdd, level = here["vdd"], here["vdd_lv"]

    body = circuit(here, bits="logic", rf=tone())
    body = body.replace("vcc vcc 0 {vdd}", f"vcc vcc 0 pwl(0 0 {RAMP:.4e} {vdd})")
    body = body.replace("vdd vdd 0 {vdd_lv}", f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {level})")
    body = body.replace("xref ibias iref vcc vdd 0 bench_references",
                        "xref ibias iref vcc vdd 0 enable bench_references_gated\n"
                        f"venable enable 0 pwl(0 0 {REFERENCES_ON:.4e} 0 "
                        f"{REFERENCES_ON + REFERENCES_RAMP:.4e} 1)")
    if "bench_references_gated" not in body:
        raise BenchError("the bench's supply lines were not found to sequence")

    # the decoder's levels reach RANGE and the bits through the kit's buffers, as in the product
    sources = [step_source("vrange", "drive_range", [(0, level), (LOW_RANGE_AT, 0), (HIGH_RANGE_AT, level)])]
    for bit in BITS:
        if bit.endswith("pol"):
            sources.append(step_source(f"v{bit}", f"drive_{bit}", [(0, 0), (POLARITY_AT, level)]))
        else:
            sources.append(step_source(f"v{bit}", f"drive_{bit}", [(0, 0), (FULL_CODE_AT, level)]))
    sources.append(step_source("ven", "drive_en", [(0, level), (EN_OFF_AT, 0), (EN_ON_AT, level)]))
    for pin in ["range", "en"] + BITS:
        sources.append(f"xbuffer_{pin} {pin} drive_{pin} vdd 0 sg13g2_buf_1")

    top = ["rfin", "outp", "outn", "range", "en"] + BITS + ["ibias", "iref", "vcc", "vdd", "0"]
    devices = channel_devices(here["netlist"], ROOT / "spice" / "tamebeam_channel.spice", top)
    hbts = [(path, nodes) for kind, path, nodes in devices if kind == "hbt"]
    mos = [(path, nodes) for kind, path, nodes in devices if kind == "lv"]
    if not hbts:
        raise BenchError("no HBT was found in the channel")

    # Trapezoidal integration rings from point to point after the logic edges at the coarse steps
    # between the tone windows, by up to 60 mV on the DAC inverters; gear does not.
    control = [".options method=gear", ".control", f"tran 1p {STOP:.4e} 0 {MAX_STEP:.4e}"]
    for index, (path, (collector, _base, emitter)) in enumerate(hbts):
        vce = pair(collector, emitter)
        control += [f"let vce = {vce}", f"meas tran hbt_max_{index} max vce",
                    f"meas tran hbt_early_{index} max vce to={REFERENCES_ON:.4e}"]
        for window, (start, stop) in enumerate(OPERATING):
            control.append(f"meas tran hbt_min_{index}_{window} min vce from={start:.4e} to={stop:.4e}")
    for index, (path, nodes) in enumerate(mos):
        pairs = [(first, second) for first in range(4) for second in range(first + 1, 4)]
        for number, (first, second) in enumerate(pairs):
            control += [f"let span = abs({pair(nodes[first], nodes[second])})",
                        f"meas tran lv_max_{index}_{number} max span"]
    control += [".endc", ".end"]

    deck = folder / "stress.sp"
    deck.write_text("stress: power-up, codes and tones on the transistor channel\n" + body
                    + "\n".join(sources) + "\n" + "\n".join(control) + "\n")
    try:
        output = run_ngspice(deck, folder / "stress.log", timeout=900)
    except BenchError as error:
        # In hot runs the code step now and then stops with a timestep too small in the bias
        # cell, with a NaN in the HBT's temperature limiting. A tighter reltol carries it through
        # at 1.8 times the run time, so only such a run is repeated with it.
        if "timestep too small" not in (folder / "stress.log").read_text().lower():
            raise
        print(f"stress: timestep too small ({error}), run again with reltol=1e-4")
        deck.write_text(deck.read_text().replace(".options method=gear", ".options method=gear reltol=1e-4"))
        output = run_ngspice(deck, folder / "stress.log", timeout=900)

    # measure lines read "name = value at= time"
    results = {"hbt_max": {}, "hbt_early": {}, "hbt_min": {}, "lv_max": {}}
    pattern = re.compile(r"^(hbt_max|hbt_early|hbt_min|lv_max)_(\d+)\S*\s*=\s*(\S+)\s+at=\s*(\S+)")
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        kind, index, value, time = match.group(1), int(match.group(2)), float(match.group(3)), float(match.group(4))
        table = results[kind]
        earlier = table.get(index)
        if earlier is None or (value < earlier[0] if kind == "hbt_min" else value > earlier[0]):
            table[index] = (value, time)
    if any(len(results[kind]) != len(hbts) for kind in ("hbt_max", "hbt_early", "hbt_min")):
        raise BenchError("not every HBT's VCE was measured")
    if len(results["lv_max"]) != len(mos):
        raise BenchError("not every low-voltage MOS was measured")

    if not mos:
        raise BenchError("no low-voltage MOS was found in the channel")
    worst_hbt = max(results["hbt_max"], key=lambda index: results["hbt_max"][index][0])
    least_hbt = min(results["hbt_min"], key=lambda index: results["hbt_min"][index][0])
    worst_mos = max(results["lv_max"], key=lambda index: results["lv_max"][index][0])
    for label, device, (value, time) in (
            ("largest VCE", hbts[worst_hbt][0], results["hbt_max"][worst_hbt]),
            ("least VCE in operation", hbts[least_hbt][0], results["hbt_min"][least_hbt]),
            ("largest low-voltage MOS voltage", mos[worst_mos][0], results["lv_max"][worst_mos])):
        print(f"{label}: {value:.4f} V at {time * 1e9:.1f} ns in {device}")
    over = sorted((value, time, hbts[index][0]) for index, (value, time) in results["hbt_max"].items() if value > 1.5)
    for value, time, device in over[::-1][:10]:
        print(f"over 1.5 V: {device} {value:.3f} V at {time * 1e9:.1f} ns")
    under = sorted((value, time, hbts[index][0]) for index, (value, time) in results["hbt_min"].items() if value < 0.6)
    for value, time, device in under[:10]:
        print(f"under 0.6 V in operation: {device} {value:.3f} V at {time * 1e9:.1f} ns")
    report("vce_max_v", results["hbt_max"][worst_hbt][0])
    report("vce_powerup_v", max(value for value, _ in results["hbt_early"].values()))
    report("vce_min_v", results["hbt_min"][least_hbt][0])
    report("lv_max_v", results["lv_max"][worst_mos][0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        sys.exit(1)
