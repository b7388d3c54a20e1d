"""Clock, reset, table load, enable and state sequence for the decoder in d_cosim, as a d_source file."""

from __future__ import annotations

from pathlib import Path

PERIOD = 10e-9
RESET_CYCLES = 2
WIDTH = 26

# The channel's wake-up from EN is bounded at 2000 ns at every corner. The first state follows
# the edge that raises en_o by one cycle more than that, which covers the bridge and the buffer.
WAKE_UP_CYCLES = 201


def word(clock: int, reset_n: int, high: int, state: int, load: int, address: int, data: int,
         enable: int) -> int:
    """The wrapper's input vector: {enable, load_data, load_addr, load_en, state, range, rst_n, clk}."""
    return (clock | reset_n << 1 | high << 2 | (state & 15) << 3 | load << 7
            | (address & 31) << 8 | (data & 0xFFF) << 13 | enable << 25)


def schedule(table: list[int], states: list[tuple[int, int]], cycles_per_state: int) -> tuple[list[tuple], dict]:
    """Input values per cycle, and the start time of each state's cycle.

    The channel stays off through reset and the table load. Enable rises after the load, and the
    first state waits out the wake-up.
    """
    if len(table) != 32 or any(not 0 <= entry < 4096 for entry in table):
        raise ValueError("the table must hold 32 words of 12 bits")
    cycles = []
    for _ in range(RESET_CYCLES):
        cycles.append((0, 0, 0, 0, 0, 0, 0))
    for address, data in enumerate(table):
        cycles.append((1, 0, 0, 1, address, data, 0))
    cycles.append((1, 0, 0, 0, 0, 0, 0))
    cycles += [(1, 0, 0, 0, 0, 0, 1)] * WAKE_UP_CYCLES
    starts = {}
    for high, state in states:
        starts[(high, state)] = len(cycles) * PERIOD
        cycles += [(1, high, state, 0, 0, 0, 1)] * cycles_per_state
    return cycles, starts


def write(path: Path, cycles: list[tuple]) -> None:
    """Inputs change while the clock is low; the clock rises half a period later."""
    lines = []
    for index, (reset_n, high, state, load, address, data, enable) in enumerate(cycles):
        for clock, offset in ((0, 0.0), (1, PERIOD / 2)):
            value = word(clock, reset_n, high, state, load, address, data, enable)
            bits = " ".join(f"{(value >> bit) & 1}s" for bit in reversed(range(WIDTH)))
            lines.append(f"{index * PERIOD + offset:.6e} {bits}")
    path.write_text("\n".join(lines) + "\n")


def pacing(cycles: list[tuple]) -> str:
    """A flat PWL source whose corners are breakpoints 1 ns and 0.5 ns ahead of each clock edge that can
    move the decoder's outputs, so that no step of a coarse run carries across the edge.

    d_cosim cuts back a step that passes a clock edge by more than its 1 ns output delay, and such a
    cut after a long step stopped ngspice with "timestep too small".
    """
    times = []
    previous = None
    for index, (reset_n, high, state, load, address, _, enable) in enumerate(cycles):
        steering = (reset_n, high, state, enable)
        writes_read_entry = load and address == (high << 4 | state)
        if previous is not None and (steering != previous or writes_read_entry):
            edge = index * PERIOD + PERIOD / 2
            times += [edge - 1e-9, edge - 0.5e-9]
        previous = steering
    corners = [f"{time:.6e} 0" for time in [0.0] + times]
    rows = [" ".join(corners[start:start + 6]) for start in range(0, len(corners), 6)]
    return "vpace pace 0 pwl(\n" + "\n".join(f"+ {row}" for row in rows) + " )\nrpace pace 0 1meg\n"


def netlist(vectors: str, model: str, level: float) -> str:
    """d_source into the decoder, then bridges and the kit's buffers onto the channel's control pins.

    Both vectors list the most significant bit first, as the Icarus bridge maps them.
    """
    inputs = " ".join(f"din{bit}" for bit in reversed(range(WIDTH)))
    pins = ["range", "i0", "i1", "i2", "i3", "i4", "ipol", "q0", "q1", "q2", "q3", "q4", "qpol", "en"]
    outputs = " ".join(f"dout{bit}" for bit in reversed(range(len(pins))))
    lines = [
        "* decoder in d_cosim",
        f"astimulus [ {inputs} ] stimulus",
        f'.model stimulus d_source(input_file="{vectors}")',
        f"adecoder [ {inputs} ] [ {outputs} ] null decoder",
        f'.model decoder d_cosim simulation="ivlng" sim_args=["{model}"]',
        f"abridge [ {' '.join(f'dout{bit}' for bit in range(len(pins)))} ] [ {' '.join(f'drive_{pin}' for pin in pins)} ] bridge",
        f".model bridge dac_bridge(out_low=0 out_high={level} t_rise=100p t_fall=100p)",
        "",
        "* standard-cell buffers onto the control pins",
    ]
    lines += [f"xbuffer_{pin} {pin} drive_{pin} vdd 0 sg13g2_buf_1" for pin in pins]
    return "\n".join(lines) + "\n"
