import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import decoder_stimulus  # noqa: E402
from netlist_devices import flatten, read_subcircuits  # noqa: E402


def test_stimulus_word_layout():
    # clock in bit 0, reset in bit 1, range in bit 2, state in 3..6, load in 7, address 8..12, data 13..24,
    # enable in 25
    assert decoder_stimulus.word(1, 0, 0, 0, 0, 0, 0, 0) == 1
    assert decoder_stimulus.word(0, 1, 1, 0b1010, 1, 0b10001, 0xABC, 0) == (
        0b10 | 0b100 | 0b1010 << 3 | 1 << 7 | 0b10001 << 8 | 0xABC << 13)
    assert decoder_stimulus.word(0, 0, 0, 0, 0, 0, 0, 1) == 1 << 25
    assert decoder_stimulus.WIDTH == 26


def test_stimulus_file_lists_msb_first(tmp_path):
    cycles, starts = decoder_stimulus.schedule([5] * 32, [(1, 3)], 2)
    path = tmp_path / "stimulus.txt"
    decoder_stimulus.write(path, cycles)
    lines = path.read_text().splitlines()
    assert len(lines) == 2 * len(cycles)
    assert all(len(line.split()) == 1 + decoder_stimulus.WIDTH for line in lines)
    # the first load cycle: address 0, data 5, load and reset_n high, clock low, enable low
    first_load = lines[2 * decoder_stimulus.RESET_CYCLES].split()
    bits = [int(token[0]) for token in first_load[1:]]
    value = int("".join(map(str, bits)), 2)
    assert value == decoder_stimulus.word(0, 1, 0, 0, 1, 0, 5, 0)
    wait = decoder_stimulus.WAKE_UP_CYCLES
    assert starts[(1, 3)] == pytest.approx((decoder_stimulus.RESET_CYCLES + 33 + wait) * decoder_stimulus.PERIOD)


def test_stimulus_enables_after_the_load_and_waits_out_the_wake_up():
    cycles, starts = decoder_stimulus.schedule([5] * 32, [(1, 3), (0, 7)], 2)
    enable = [cycle[-1] for cycle in cycles]
    first_on = enable.index(1)
    load_cycles = [index for index, cycle in enumerate(cycles) if cycle[3]]
    assert first_on > max(load_cycles)
    assert all(enable[first_on:])
    assert not any(enable[:first_on])
    # en_o rises at the edge of the first enabled cycle, the first state's codes one edge per cycle
    # of the wait later, which must outlast the channel's 2000 ns wake-up
    first_state = round(min(starts.values()) / decoder_stimulus.PERIOD)
    assert (first_state - first_on) * decoder_stimulus.PERIOD > 2000e-9
    assert first_state - first_on == decoder_stimulus.WAKE_UP_CYCLES


def test_stimulus_refuses_a_short_or_wide_table():
    with pytest.raises(ValueError):
        decoder_stimulus.schedule([0] * 31, [], 1)
    with pytest.raises(ValueError):
        decoder_stimulus.schedule([4096] + [0] * 31, [], 1)


def test_pacing_breakpoints_sit_ahead_of_each_output_change():
    table = [address for address in range(32)]
    cycles, starts = decoder_stimulus.schedule(table, [(0, 0), (1, 15), (0, 2)], 3)
    text = decoder_stimulus.pacing(cycles)
    values = [float(token) for line in text.splitlines() if line.startswith(("+", "vpace"))
              for token in line.replace("vpace pace 0 pwl(", "").strip("+ )").split()]
    times = values[0::2]
    assert values[1::2] == [0.0] * len(times)
    assert times == sorted(times)
    period = decoder_stimulus.PERIOD
    reset_release = decoder_stimulus.RESET_CYCLES * period + period / 2
    enable_edge = (decoder_stimulus.RESET_CYCLES + 33) * period + period / 2
    # (0, 0) reads what the wake-up cycles read, so its edge needs no breakpoint
    changes = [starts[(1, 15)] + period / 2, starts[(0, 2)] + period / 2]
    expected = [0.0]
    for edge in [reset_release, enable_edge] + changes:
        expected += [edge - 1e-9, edge - 0.5e-9]
    assert times == pytest.approx(expected, abs=1e-15)
    assert "rpace pace 0" in text


def test_netlist_bridges_every_output_onto_its_pin():
    text = decoder_stimulus.netlist("stimulus.txt", "decoder", 1.2)
    bridge = next(line for line in text.splitlines() if line.startswith("abridge"))
    inputs, outputs = [part.split() for part in bridge.split("[")[1:3]]
    outputs = [name for name in outputs if name != "]"][:len(inputs) - 1]
    inputs = [name.strip("]") for name in inputs if name != "]"]
    pairs = dict(zip(inputs, outputs))
    assert pairs["dout0"] == "drive_range"
    assert pairs["dout12"] == "drive_qpol"
    assert pairs["dout13"] == "drive_en"
    assert "xbuffer_en en drive_en vdd 0 sg13g2_buf_1" in text
    decoder = next(line for line in text.splitlines() if line.startswith("adecoder"))
    assert "din25" in decoder and "dout13" in decoder


def test_flatten_known_answer(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt inner a b gnd\n"
        "XQ1 a mid gnd gnd npn13G2 Nx=2\n"
        "XM1 b mid gnd gnd sg13_lv_nmos w=1u l=0.13u\n"
        "XR1 a mid gnd rppd w=1e-6 l=2e-6\n"
        "XQ9 gnd gnd gnd gnd npn13G2 Nx=1\n"
        ".ends\n"
        ".subckt outer x y gnd\n"
        "xin x y gnd inner\n"
        ".ends\n")
    devices = list(flatten(read_subcircuits([cells]), "outer", "xdut", ["n1", "n2", "0"]))
    assert devices == [
        ("hbt", "xdut.xin.xq1", ["n1", "xdut.xin.mid", "0"]),
        ("lv", "xdut.xin.xm1", ["n2", "xdut.xin.mid", "0", "0"]),
    ]


def test_flatten_refuses_a_port_count_mismatch(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inner a gnd\nXQ1 a a gnd gnd npn13G2\n.ends\n")
    with pytest.raises(ValueError):
        list(flatten(read_subcircuits([cells]), "inner", "xdut", ["n1"]))
