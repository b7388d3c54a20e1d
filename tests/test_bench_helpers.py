import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import decoder_stimulus  # noqa: E402
from netlist_devices import flatten, read_subcircuits  # noqa: E402


def test_stimulus_word_layout():
    # clock in bit 0, reset in bit 1, range in bit 2, state in 3..6, load in 7, address 8..12, data 13..24
    assert decoder_stimulus.word(1, 0, 0, 0, 0, 0, 0) == 1
    assert decoder_stimulus.word(0, 1, 1, 0b1010, 1, 0b10001, 0xABC) == (
        0b10 | 0b100 | 0b1010 << 3 | 1 << 7 | 0b10001 << 8 | 0xABC << 13)


def test_stimulus_file_lists_msb_first(tmp_path):
    cycles, starts = decoder_stimulus.schedule([5] * 32, [(1, 3)], 2)
    path = tmp_path / "stimulus.txt"
    decoder_stimulus.write(path, cycles)
    lines = path.read_text().splitlines()
    assert len(lines) == 2 * len(cycles)
    # the first load cycle: address 0, data 5, load and reset_n high, clock low
    first_load = lines[2 * decoder_stimulus.RESET_CYCLES].split()
    bits = [int(token[0]) for token in first_load[1:]]
    value = int("".join(map(str, bits)), 2)
    assert value == decoder_stimulus.word(0, 1, 0, 0, 1, 0, 5)
    assert starts[(1, 3)] == pytest.approx((decoder_stimulus.RESET_CYCLES + 33) * decoder_stimulus.PERIOD)


def test_stimulus_refuses_a_short_or_wide_table():
    with pytest.raises(ValueError):
        decoder_stimulus.schedule([0] * 31, [], 1)
    with pytest.raises(ValueError):
        decoder_stimulus.schedule([4096] + [0] * 31, [], 1)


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
