"""model_check: model parameters from the transistor channel, a table fitted on the model at 27 C,
the model against the transistors at the corner, then the model swept over temperature and supply."""

from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel_common import (BITS, CAL_FREQUENCIES, NOMINAL, ROOT, BenchError, ac_lines, alter_code,  # noqa: E402
                            calibration_settings, checks, circuit, corner, measurements,
                            nominal_check, OP_OPTIONS, read_complex, report, run_ngspice, set_conditions,
                            spiceinit)
from tamebeam import cal, measure, model  # noqa: E402

OSDI = ROOT / "build" / "model" / "tamebeam_channel.osdi"
BAND = (24.0e9, 24.25e9)
BAND_POINTS = 3
REFERENCE_INDEX = 1
# the source's EMF is 2, so the incident wave at RFIN is 1
INCIDENT = 1.0
JUDGE_FREQUENCY = 24.1e9
TAIL_VOLTAGE = 0.45
BLOCK_CODES = (2, 8, 31)
DAC_CODES = (0, 1, 2, 4, 8, 16)
SWEEP_TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 105.0)
SWEEP_SUPPLIES = (2.375, 2.5, 2.625)
PROBES = ("v(xdut.rfout)", "v(xdut.vip)-v(xdut.vin)", "v(xdut.vqp)-v(xdut.vqn)",
          "v(xdut.mod_p)-v(xdut.mod_n)", "v(outp)-v(outn)")


def conditions_of(condition: model.Condition) -> dict:
    return {"temp": condition.temp, "vdd": condition.vdd, "vdd_lv": condition.vdd_lv}


# DAC block: bias and both DACs with their tails held at the modulator's tail level. This deck is
# not the channel's netlist, so under mismatch its DACs are a draw of their own; the cell fits take
# up a scale error of the currents.

def dac_deck(here: dict, folder: Path) -> Path:
    lines = [
        f".include {here['header']}",
        f".include {here['netlist']}",
        f".include {ROOT / 'bench' / 'lib' / 'references.spice'}",
        "vcc vcc 0 {vdd}",
        "vdd vdd 0 {vdd_lv}",
        "xref ibias iref vcc vdd 0 bench_references",
        "xbias ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias",
        "xdac_i i0 i1 i2 i3 i4 tail_i vgdac vdd 0 dac5",
        "xdac_q q0 q1 q2 q3 q4 tail_q vgdac vdd 0 dac5",
        f"vtail_i tail_i 0 {TAIL_VOLTAGE}",
        f"vtail_q tail_q 0 {TAIL_VOLTAGE}",
    ]
    lines += [f"v{bit} {bit} 0 dc 0" for bit in BITS if bit not in ("ipol", "qpol")]
    lines += [".control", OP_OPTIONS]
    for index, condition in enumerate(model.CONDITIONS):
        lines += [f"alter vcc dc={condition.vdd}", f"alter vdd dc={condition.vdd_lv}",
                  f"option temp={condition.temp}"]
        for code in DAC_CODES:
            level = condition.vdd_lv
            for bit in range(5):
                value = level if (code >> bit) & 1 else 0
                lines += [f"alter vi{bit} dc={value}", f"alter vq{bit} dc={value}"]
            lines += ["op", "let dac_i = -i(vtail_i)", "let dac_q = -i(vtail_q)",
                      f'echo "dac {index} {code} $&dac_i $&dac_q"', "destroy all"]
    lines += [".endc", ".end"]
    deck = folder / "dac.sp"
    deck.write_text("model_check: DAC currents at each condition\n" + "\n".join(lines) + "\n")
    return deck


def dac_currents(output: str) -> dict:
    """{condition index: (keep, weights) for the I and the Q DAC}."""
    found = {}
    for line in output.splitlines():
        if line.startswith("dac "):
            fields = line.split()
            if len(fields) != 5:
                raise BenchError(f"garbled DAC line: {line!r}")
            found[(int(fields[1]), int(fields[2]))] = (float(fields[3]), float(fields[4]))
    result = {}
    for index in range(len(model.CONDITIONS)):
        try:
            values = np.array([found[(index, code)] for code in DAC_CODES])
        except KeyError:
            raise BenchError(f"DAC currents missing at {model.CONDITIONS[index].name}") from None
        keep = values[0]
        weights = values[1:] - keep
        result[index] = [(keep[side], weights[:, side]) for side in range(2)]
    return result


# RF blocks, measured inside the channel at each condition

WIDE_STATES = ((31, 0, 0, 0, 1), (0, 0, 31, 0, 1), (31, 0, 0, 0, 0))
NARROW_STATES = tuple((code, 0, 0, 0, 1) for code in BLOCK_CODES if code != 31) + \
    tuple((0, 0, code, 0, 1) for code in BLOCK_CODES if code != 31) + \
    ((0, 0, 0, 0, 1), (0, 1, 0, 0, 1), (0, 0, 0, 1, 1))


def _probe(datafile: str, points: int, start: float, stop: float) -> list[str]:
    lines = [f"ac lin {points} {start:.6g} {stop:.6g}"]
    names = []
    for index, probe in enumerate(PROBES):
        lines.append(f"let probe{index} = {probe}")
        names.append(f"probe{index}")
    return lines + [f"wrdata {datafile} " + " ".join(names), "destroy all"]


def block_deck(here: dict, folder: Path) -> Path:
    lines = [".control", "set appendwrite", "set wr_singlescale", OP_OPTIONS]
    set_conditions(lines, NOMINAL)
    nominal_check(lines, NOMINAL["vdd_lv"])
    for condition in model.CONDITIONS:
        set_conditions(lines, conditions_of(condition))
        for state in WIDE_STATES:
            lines += alter_code(*state, condition.vdd_lv)
            lines += _probe("wide.dat", BAND_POINTS, *BAND)
        centre = (BAND[0] + BAND[1]) / 2
        for state in NARROW_STATES:
            lines += alter_code(*state, condition.vdd_lv)
            lines += _probe("narrow.dat", 1, centre, centre)
    lines += [".endc", ".end"]
    deck = folder / "blocks.sp"
    deck.write_text("model_check: block responses inside the channel at each condition\n"
                    + circuit(here) + "\n".join(lines) + "\n")
    return deck


def read_probes(path: Path, points: int, blocks: int) -> np.ndarray:
    """[block, point, probe] from wrdata rows of a frequency and five complex probes."""
    if not path.exists():
        raise BenchError(f"{path.name}: ngspice wrote no data")
    data = np.loadtxt(path, ndmin=2)
    columns = 1 + 2 * len(PROBES)
    if data.shape != (points * blocks, columns):
        raise BenchError(f"{path.name}: shape {data.shape}, expected {(points * blocks, columns)}")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return values.reshape(blocks, points, len(PROBES)), data[:points, 0]


def fit_condition(index: int, wide: np.ndarray, narrow: np.ndarray, frequencies: np.ndarray,
                  dacs: dict) -> dict:
    """Every model quantity at one condition."""
    condition = model.CONDITIONS[index]
    rfout, vector_i, vector_q, modulator, output = range(len(PROBES))
    full_i, full_q, low_range = wide[index * 3:(index + 1) * 3]
    rows = narrow[index * len(NARROW_STATES):(index + 1) * len(NARROW_STATES), 0]
    quantities = {}

    # lna: RFOUT over the incident wave
    for name, state in (("lna_high", full_i), ("lna_low", low_range)):
        quantities.update(zip((f"{name}_re", f"{name}_im", f"{name}_tau"),
                              model.fit_stage(frequencies, state[:, rfout] / INCIDENT)))

    for name, state, probe in (("vec_i", full_i, vector_i), ("vec_q", full_q, vector_q)):
        quantities.update(zip((f"{name}_re", f"{name}_im", f"{name}_tau"),
                              model.fit_stage(frequencies, state[:, probe] / state[:, rfout])))

    ratio = np.concatenate([full_i[:, output] / full_i[:, modulator], full_q[:, output] / full_q[:, modulator]])
    re, im, _ = model.fit_stage(np.concatenate([frequencies, frequencies]), ratio, pole=False)
    quantities.update({"buf_re": re, "buf_im": im})

    # Gilbert cells at the band centre, against their vectors with the other cell at code 0
    narrow_codes = [code for code in BLOCK_CODES if code != 31]
    count = len(narrow_codes)
    zero, zero_i_flipped, zero_q_flipped = rows[2 * count:2 * count + 3, modulator]
    cells = {}
    for side, (name, full, probe, flipped) in enumerate((("cell_i", full_i, vector_i, zero_i_flipped),
                                                         ("cell_q", full_q, vector_q, zero_q_flipped))):
        at_codes = np.concatenate([rows[side * count:(side + 1) * count, modulator],
                                   [full[REFERENCE_INDEX, modulator]]])
        values = model.cell_values(at_codes, zero, flipped, full[REFERENCE_INDEX, probe])
        keep, weights = dacs[index][side]
        currents = model.tail_currents(keep, weights, [0] + narrow_codes + [31])
        cell = model.fit_cell(currents, values, condition.temp, frequencies[REFERENCE_INDEX])
        cells[name] = cell
        quantities.update({f"{name}_re": cell.re, f"{name}_im": cell.im, f"{name}_re_deg": cell.re_deg,
                           f"{name}_cq": cell.cq, f"{name}_tf": cell.tf})
        dac = "dac_i" if side == 0 else "dac_q"
        quantities[f"{dac}_keep"] = keep
        for bit in range(5):
            quantities[f"{dac}_w{bit}"] = weights[bit]
    quantities["_cells"] = cells
    return quantities


# the Verilog-A model in ngspice

def model_circuit(card: str) -> str:
    return "\n".join([
        "* supplies, 50 Ohm source and the model with EN tied to VDD",
        f"vcc vcc 0 dc {NOMINAL['vdd']}",
        f"vdd vdd 0 dc {NOMINAL['vdd_lv']}",
        "vrf emf 0 dc 0 ac 2",
        "rsrc emf rfin 50",
        "nchannel rfin outp outn range vdd " + " ".join(BITS) + " vcc vdd 0 channel_model",
        card.rstrip(),
        "vrange range 0 dc 0",
    ] + [f"v{bit} {bit} 0 dc 0" for bit in BITS]) + "\n"


def model_calibration_deck(folder: Path, card: str) -> Path:
    lines = [".control", "set appendwrite", "set wr_singlescale"]
    set_conditions(lines, NOMINAL)
    calibration_settings(lines, "model_cal.dat")
    lines += [".endc", ".end"]
    deck = folder / "model_cal.sp"
    deck.write_text("model_check: calibration of the model at 27 C\n" + model_circuit(card) + "\n".join(lines) + "\n")
    return deck


def states_deck(folder: Path, name: str, text: str, runs: list, points: int, start: float, stop: float,
                check: bool = False) -> Path:
    """A deck that sets each (conditions, range, table) in turn and writes every state's output."""
    lines = [".control", "set appendwrite", "set wr_singlescale", OP_OPTIONS]
    if check:
        set_conditions(lines, NOMINAL)
        nominal_check(lines, NOMINAL["vdd_lv"])
    for conditions, high, solution in runs:
        set_conditions(lines, conditions)
        for entry in solution.entries:
            lines += alter_code(entry.i_code, entry.i_pol, entry.q_code, entry.q_pol, high, conditions["vdd_lv"])
            lines += ac_lines(f"{name}.dat", points, start, stop)
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"model_check: {name}\n" + text + "\n".join(lines) + "\n")
    return deck


def main() -> int:
    started = time.time()
    here = corner()
    folder = here["dir"]
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing: run make model")
    spiceinit(folder, [OSDI])
    for stale in ("wide.dat", "narrow.dat", "model_cal.dat", "judge.dat", "model_judge.dat", "sweep.dat"):
        (folder / stale).unlink(missing_ok=True)

    # block simulations: DACs on their own beside the RF blocks inside the channel
    with ThreadPoolExecutor(max_workers=2) as pool:
        dac_run = pool.submit(run_ngspice, dac_deck(here, folder), folder / "dac.log")
        block_run = pool.submit(run_ngspice, block_deck(here, folder), folder / "blocks.log")
        dacs = dac_currents(dac_run.result())
        block_output = block_run.result()
    reference = checks(block_output)
    count = len(model.CONDITIONS)
    wide, frequencies = read_probes(folder / "wide.dat", BAND_POINTS, count * len(WIDE_STATES))
    narrow, _ = read_probes(folder / "narrow.dat", 1, count * len(NARROW_STATES))
    fitted = [fit_condition(index, wide, narrow, frequencies, dacs) for index in range(count)]
    blocks_done = time.time()

    names = [name for name in fitted[0] if not name.startswith("_")]
    quantities = {name: model.slopes({condition.name: fitted[index][name]
                                      for index, condition in enumerate(model.CONDITIONS)})
                  for name in names}
    card = model.model_card("channel_model", quantities, f_ref=frequencies[REFERENCE_INDEX])
    (folder / "model_card.spice").write_text(card)

    # calibration on the model at 27 C and nominal supply
    run_ngspice(model_calibration_deck(folder, card), folder / "model_cal.log")
    values = read_complex(folder / "model_cal.dat", len(CAL_FREQUENCIES), 2 * (2 * 2 * len(cal.CODES) + 4))
    tables = cal.solve_ranges(measurements(values))
    words = cal.table_words(high=tables[1], low=tables[0])
    (folder / "table.txt").write_text("".join(f"{word:03x}\n" for word in words))

    # transistors and model on the table's high-range states at the corner
    at_corner = {"vdd": here["vdd"], "vdd_lv": here["vdd_lv"], "temp": here["temp"]}
    judge = [(at_corner, 1, tables[1])]
    output = run_ngspice(states_deck(folder, "judge", circuit(here), judge, 1, JUDGE_FREQUENCY, JUDGE_FREQUENCY,
                                     check=True),
                         folder / "judge.log")
    again = checks(output)
    if not np.allclose(again, reference, rtol=1e-6):
        raise BenchError(f"the block and judging runs disagree at nominal ({again} against {reference}): "
                         "they did not see the same mismatch draw")
    transistors = read_complex(folder / "judge.dat", 1, 16)[:, 0]
    run_ngspice(states_deck(folder, "model_judge", model_circuit(card), judge, 1, JUDGE_FREQUENCY, JUDGE_FREQUENCY),
                folder / "model_judge.log")
    modelled = read_complex(folder / "model_judge.dat", 1, 16)[:, 0]
    judged = time.time()

    # the model over temperature and supply with the 27 C table
    sweep = []
    for temp in SWEEP_TEMPS:
        for supply in SWEEP_SUPPLIES:
            ratio = supply / NOMINAL["vdd"]
            conditions = {"temp": temp, "vdd": supply, "vdd_lv": NOMINAL["vdd_lv"] * ratio}
            sweep += [(conditions, high, tables[high]) for high in (1, 0)]
    run_ngspice(states_deck(folder, "sweep", model_circuit(card), sweep, 3, CAL_FREQUENCIES[0], CAL_FREQUENCIES[-1]),
                folder / "sweep.log")
    swept = read_complex(folder / "sweep.dat", 3, 16 * len(sweep))
    phase_rms, gain_rms, where = [], [], []
    for run, (conditions, high, _) in enumerate(sweep):
        for point in range(3):
            phase, gain = measure.state_errors(swept[run * 16:(run + 1) * 16, point])
            phase_rms.append(phase)
            gain_rms.append(gain)
            where.append((conditions["temp"], conditions["vdd"], high, CAL_FREQUENCIES[point]))

    # where the parameters came from
    nominal, cold, hot = fitted[0], fitted[1], fitted[2]
    print(f"model calibrated at {NOMINAL['vdd']} V, {NOMINAL['vdd_lv']} V and {NOMINAL['temp']} C")
    print(f"parameters from {count} conditions: " + ", ".join(
        f"{c.name} {c.temp:g} C {c.vdd:g} V / {c.vdd_lv:g} V" for c in model.CONDITIONS))
    report("dac_lsb_ua", nominal["dac_i_w0"] * 1e6)
    report("dac_lsb_cold_ua", cold["dac_i_w0"] * 1e6)
    report("dac_lsb_hot_ua", hot["dac_i_w0"] * 1e6)
    report("dac_keep_ua", nominal["dac_i_keep"] * 1e6)
    def stage(name):
        return model.stage_response([JUDGE_FREQUENCY], nominal[f"{name}_re"], nominal[f"{name}_im"],
                                    nominal[f"{name}_tau"], frequencies[REFERENCE_INDEX])[0]

    report("lna_high_db", 20 * np.log10(abs(stage("lna_high"))))
    report("lna_low_db", 20 * np.log10(abs(stage("lna_low"))))
    gain_i, gain_q = stage("vec_i"), stage("vec_q")
    report("vector_angle_deg", float(measure.wrap_deg(np.degrees(np.angle(gain_i / gain_q)))))
    report("vector_ratio_db", 20 * np.log10(abs(gain_i / gain_q)))
    report("outbuf_db", 20 * np.log10(abs(nominal["buf_re"] + 1j * nominal["buf_im"] * JUDGE_FREQUENCY
                                          / frequencies[REFERENCE_INDEX])))
    for name in ("cell_i", "cell_q"):
        cell = nominal["_cells"][name]
        report(f"{name}_re_deg_ohm", cell.re_deg)
        report(f"{name}_cq_ff", cell.cq * 1e15)
        report(f"{name}_tf_ps", cell.tf * 1e12)
    report("cell_fit_worst_pct", 100 * max(fit["_cells"][name].worst_error for fit in fitted
                                           for name in ("cell_i", "cell_q")))
    report("block_check_icc_ma", reference[0])
    report("judge_check_icc_ma", again[0])
    report("model_cal_worst_state", max(tables[0].worst_error, tables[1].worst_error))

    # figures
    print(f"judged high range at {here['vdd']} V, {here['vdd_lv']} V and {here['temp']} C, "
          f"{JUDGE_FREQUENCY / 1e9:g} GHz")
    report("transistor_phase_rms_deg", measure.state_errors(transistors)[0])
    report("model_phase_rms_deg", measure.state_errors(modelled)[0])
    report("gain_diff_db", measure.mean_gain_db(modelled) - measure.mean_gain_db(transistors))
    report("phase_diff_deg", measure.phase_difference_deg(modelled, transistors))
    worst = int(np.argmax(phase_rms))
    temp, supply, high, frequency = where[worst]
    print(f"worst sweep point: {temp:g} C, {supply:g} V, {'high' if high else 'low'} range, {frequency / 1e9:g} GHz")
    report("gain_rms_sweep_db", measure.worst(gain_rms, "sweep gain error"))
    report("phase_rms_sweep_deg", measure.worst(phase_rms, "sweep phase error"))
    print(f"model_check took {time.time() - started:.0f} s "
          f"(blocks {blocks_done - started:.0f} s, judging {judged - blocks_done:.0f} s)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cal.CalibrationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model_check failed: {error}", file=sys.stderr)
        sys.exit(1)
