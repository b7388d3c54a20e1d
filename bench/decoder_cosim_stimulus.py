"""Stimulus for decoder_cosim: a table that walks both DACs over their codes, read at all 32 addresses,
and the breakpoints that pace the run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decoder_stimulus  # noqa: E402

CYCLES_PER_STATE = 4


def table() -> list[int]:
    """Entry k: both codes k, polarities from the address bits, so every bit toggles."""
    words = []
    for address in range(32):
        i_code = q_code = address
        i_pol, q_pol = address & 1, (address >> 1) & 1
        words.append(q_pol << 11 | q_code << 6 | i_pol << 5 | i_code)
    return words


def addresses() -> list[int]:
    """Read order 0, 31, 1, 30, ...: every step swings the tails by a large part of full scale."""
    order = []
    for low in range(16):
        order += [low, 31 - low]
    return order


def states() -> list[tuple[int, int]]:
    return [(address >> 4, address & 15) for address in addresses()]


def main(stimulus: str, pacing: str) -> None:
    cycles, _ = decoder_stimulus.schedule(table(), states(), CYCLES_PER_STATE)
    decoder_stimulus.write(Path(stimulus), cycles)
    Path(pacing).write_text("* breakpoints ahead of the code changes of decoder_cosim\n"
                            + decoder_stimulus.pacing(cycles))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
