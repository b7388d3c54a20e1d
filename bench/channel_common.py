"""Shared pieces of the channel's command benches: the circuit around the channel and ngspice runs."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tamebeam import cal  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BITS = ["i0", "i1", "i2", "i3", "i4", "ipol", "q0", "q1", "q2", "q3", "q4", "qpol"]
CAL_FREQUENCIES = (24.0e9, 24.125e9, 24.25e9)
NOMINAL = {"vdd": 2.5, "vdd_lv": 1.2, "temp": 27.0}
RANGES = (0, 1)

# Every code change needs an operating point from scratch. From ngspice's junction guess the first
# Newton attempt never converges on this channel and falls back to gmin stepping, so we go straight
# to gmin stepping. A gmin step that runs out of iterations is retried with a smaller gmin change.
# With the enable in, a cap of 20 iterations a step needed the fewest in all over the first twelve
# operating points of the calibration at tt, ss_hot and ff_cold (18 to 37 % fewer than a cap of 35)
# and about as few as any other cap at -40 and 105 C; the transfers moved by about 1 ppm.
OP_OPTIONS = "option noopiter itl2=20"


class BenchError(RuntimeError):
    pass


def corner() -> dict:
    """The corner that signoff runs this command at."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdd_lv": float(os.environ["SIGNOFF_VDD_LV"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"run through signoff: {missing} is not set") from None


def spiceinit(folder: Path, extra: list[Path] | None = None) -> None:
    """One thread and the kit's compiled models, and any of the project's, for ngspice runs in this folder."""
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += [f"osdi {path}" for path in extra or []]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def circuit(here: dict, bits: str = "dc", rf: str = "ac") -> str:
    """The channel with its bench around it: supplies, references, source, pad and next-stage loads.

    bits="dc" drives RANGE and the DAC bits from DC sources that the control block alters;
    bits="logic" leaves them to the caller (the decoder through standard-cell buffers).
    """
    text = [
        f".include {here['header']}",
        f".include {here['netlist']}",
        f".include {ROOT / 'spice' / 'tamebeam_channel.spice'}",
        f".include {ROOT / 'bench' / 'lib' / 'next_stage.spice'}",
        f".include {ROOT / 'bench' / 'lib' / 'references.spice'}",
        "",
        "* supplies",
        "vcc vcc 0 {vdd}",
        "vdd vdd 0 {vdd_lv}",
        "xref ibias iref vcc vdd 0 bench_references",
        "",
        "* 50 Ohm source and pad",
    ]
    if rf == "ac":
        text.append("vrf emf 0 dc 0 ac 2")
    else:
        text.append(rf)
    text += [
        "rsrc emf rfin 50",
        "xpad rfin 0 cparasitic c=40f",
        "",
        "* channel and its next stage",
        "xdut rfin outp outn range en " + " ".join(BITS) + " ibias iref vcc vdd 0 tamebeam_channel",
        "xnext_p outp vcc 0 next_stage",
        "xnext_n outn vcc 0 next_stage",
    ]
    if bits == "dc":
        text += ["", "* enabled through the kit's buffer", "xbuffer_en en vdd vdd 0 sg13g2_buf_1"]
        text += ["", "* range and DAC bits", "vrange range 0 dc 0"]
        text += [f"v{bit} {bit} 0 dc 0" for bit in BITS]
    return "\n".join(text) + "\n"


def alter_code(i_code: int, i_pol: int, q_code: int, q_pol: int, high: int, level: float) -> list[str]:
    """Control lines that set the range and both DACs' codes and polarities."""
    values = {"range": high, "ipol": i_pol, "qpol": q_pol}
    for bit in range(5):
        values[f"i{bit}"] = (i_code >> bit) & 1
        values[f"q{bit}"] = (q_code >> bit) & 1
    return [f"alter v{name} dc={level if value else 0}" for name, value in values.items()]


def measurement_settings(codes) -> list[tuple[int, int, int, int, int]]:
    """(range, i_code, i_pol, q_code, q_pol) of the calibration measurement, in the order it is read:
    each range, each vector alone at each polarity and code, then the zero vector at four polarities."""
    settings = []
    for high in (0, 1):
        for vector in range(2):
            for polarity in range(2):
                for code in codes:
                    settings.append((high, code, polarity, 0, 0) if vector == 0 else (high, 0, 0, code, polarity))
        for i_pol in range(2):
            for q_pol in range(2):
                settings.append((high, 0, i_pol, 0, q_pol))
    return settings


def ac_lines(datafile: str, points: int, start: float, stop: float) -> list[str]:
    return [f"ac lin {points} {start:.6g} {stop:.6g}", "let vo = v(outp) - v(outn)",
            f"wrdata {datafile} vo", "destroy all"]


def run_ngspice(deck: Path, log: Path, timeout: float = 600) -> str:
    """Run one deck in batch mode; any ngspice error is a failed bench."""
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout:.0f} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    lowered = output.lower()
    # ngspice recovers from a singular matrix by gmin stepping; a failure that it cannot recover from
    # ends in one of these words, and a missing result is caught when the data are read
    for word in ("error", "timestep too small", "aborted", "no convergence"):
        if word in lowered:
            line = next(line for line in output.splitlines() if word in line.lower())
            raise BenchError(f"{deck.name}: ngspice reported '{line.strip()}' (see {log})")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode} (see {log})")
    return output


def read_complex(path: Path, rows_per_block: int, blocks: int) -> np.ndarray:
    """Read wrdata rows (x, real, imag) appended block after block."""
    if not path.exists():
        raise BenchError(f"{path.name}: ngspice wrote no data")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows_per_block * blocks, 3):
        raise BenchError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {rows_per_block * blocks} of 3")
    values = data[:, 1] + 1j * data[:, 2]
    return values.reshape(blocks, rows_per_block)


def report(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# calibration at nominal conditions, shared by every bench that calibrates the channel

def set_conditions(lines: list[str], conditions: dict) -> None:
    lines += [f"alter vcc dc={conditions['vdd']}", f"alter vdd dc={conditions['vdd_lv']}",
              f"option temp={conditions['temp']}"]


def nominal_check(lines: list[str], level: float) -> None:
    """Supply currents at nominal with every bit set: the same in both runs if the mismatch draw is."""
    lines += alter_code(31, 0, 31, 0, 1, level)
    lines += ["op", "let check_icc = -1000*i(vcc)", "let check_idd = -1000*i(vdd)",
              'echo "check_icc_ma = $&check_icc"', 'echo "check_idd_ma = $&check_idd"', "destroy all"]


def checks(output: str) -> tuple[float, float]:
    values = {}
    for line in output.splitlines():
        if line.startswith("check_"):
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    if set(values) != {"check_icc_ma", "check_idd_ma"}:
        raise BenchError("the nominal supply currents were not printed")
    return values["check_icc_ma"], values["check_idd_ma"]


def calibration_settings(lines: list[str], datafile: str) -> None:
    """The production calibration's settings at nominal supply, each read at CAL_FREQUENCIES."""
    for high, *codes in measurement_settings(cal.CODES):
        lines += alter_code(*codes, high, NOMINAL["vdd_lv"])
        lines += ac_lines(datafile, len(CAL_FREQUENCIES), CAL_FREQUENCIES[0], CAL_FREQUENCIES[-1])


def calibration_deck(here: dict, folder: Path) -> Path:
    lines = [".control", "set appendwrite", "set wr_singlescale", OP_OPTIONS]
    set_conditions(lines, NOMINAL)
    nominal_check(lines, NOMINAL["vdd_lv"])
    calibration_settings(lines, "cal.dat")
    lines += [".endc", ".end"]
    deck = folder / "calibrate.sp"
    deck.write_text("channel_cal: calibration at nominal supply and 27 C\n" + circuit(here) + "\n".join(lines) + "\n")
    return deck


def measurements(values: np.ndarray) -> dict[int, cal.Measurement]:
    per_range = 2 * 2 * len(cal.CODES) + 4
    result = {}
    for block, high in enumerate(RANGES):
        chunk = values[block * per_range:(block + 1) * per_range]
        vectors = chunk[:2 * 2 * len(cal.CODES)].reshape(2, 2, len(cal.CODES), len(CAL_FREQUENCIES))
        zero = chunk[2 * 2 * len(cal.CODES):].reshape(2, 2, len(CAL_FREQUENCIES))
        result[high] = cal.Measurement(frequencies=np.array(CAL_FREQUENCIES), vectors=vectors, zero=zero)
    return result


def calibrate(here: dict, folder: Path) -> tuple[dict[int, cal.Solution], tuple[float, float]]:
    """Run the production procedure at nominal conditions and return both ranges' tables."""
    (folder / "cal.dat").unlink(missing_ok=True)
    output = run_ngspice(calibration_deck(here, folder), folder / "calibrate.log")
    values = read_complex(folder / "cal.dat", len(CAL_FREQUENCIES), 2 * (2 * 2 * len(cal.CODES) + 4))
    tables = cal.solve_ranges(measurements(values))
    words = cal.table_words(high=tables[1], low=tables[0])
    (folder / "table.txt").write_text("".join(f"{word:03x}\n" for word in words))
    return tables, checks(output)
