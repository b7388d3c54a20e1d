# tamebeam

tamebeam is one receive channel of a 24 GHz automotive radar beamformer on IHP SG13G2. A
common-base HBT input and a cascode stage amplify the antenna signal, an active vector generator
splits it into two vectors about 100 deg apart, and a Gilbert vector modulator weights and flips
them with two 5-bit current DACs and sums them in current. An emitter follower drives the next
stage. A SystemVerilog decoder maps the range and a 4-bit state to DAC codes and polarity bits
from a table that the production calibration writes, so that each of the sixteen states turns
the signal by a multiple of 22.5 deg. A beamformer chip repeats the channel. The datasheet,
for an engineer who integrates the channel, is [doc/datasheet.rst](doc/datasheet.rst).

```
          IBIAS  IREF
            |     |
          [bias]--+------- VBN (RF mirror bus, beta-helper) ---------+
            |VGDAC                                                    |
 RFIN --[lna]--RFOUT--+--[A1]---------------EF--VI--+                 |
         |  RANGE     |                             |--[modulator]--[outbuf]--OUTP/OUTN
        (Q1 CB,       +--[A2]--[A3 pole]----EF--VQ--+   |      |         (next stage)
         Q2/Q3 cascode)    [vecgen]                   TAILI  TAILQ  IPOL QPOL
                                                      [dac5] [dac5]
                              range, state[3:0] -> [decoder] -> I0..I4, Q0..Q4, IPOL, QPOL
```

## Ports

The channel top is `tamebeam_channel` in `spice/tamebeam_channel.spice`.

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 0 V DC, through the input coil | antenna input, 50 Ohm |
| OUTP, OUTN | out | about 1.3 to 1.8 V | differential output into the next stage |
| RANGE | in | 0 / VDD | VDD selects the high range |
| EN | in | 0 / VDD | VDD switches the channel on; low shunts both references and opens the bias dividers |
| I0..I4, Q0..Q4 | in | 0 / VDD | DAC codes of the I and Q vectors, bit 0 is the LSB |
| IPOL, QPOL | in | 0 / VDD | VDD inverts the vector |
| IBIAS, IREF | in | current | 20 uA PTAT references for the RF mirrors and the DACs |
| VCC | supply | 2.5 V +-5 % | RF blocks and bias |
| VDD | supply | 1.2 V +-5 % | DACs and logic |
| GND | supply | 0 V | |

The decoder (`rtl/decoder.sv`) holds the 32 x 12-bit table, addressed by {range, state}, and
registers the addressed word onto its outputs every clock, and the host's enable onto en_o. Reset
clears the table, mutes the outputs and holds en_o low, so the channel stays off until the table
is loaded and the host raises enable.

| Port | Width | Function |
|---|---|---|
| clk, rst_n | 1 | 100 MHz clock, asynchronous reset (low) |
| range, state | 1, 4 | range and phase state |
| load_en, load_addr, load_data | 1, 5, 12 | table write port |
| enable | 1 | channel on, from the host |
| range_o, i_code, i_pol, q_code, q_pol | 1, 5, 1, 5, 1 | to RANGE, I0..I4, IPOL, Q0..Q4, QPOL |
| en_o | 1 | to EN, one clock after enable |

A table word is {q_pol, q_code[4:0], i_pol, i_code[4:0]}.

## Results

Every channel figure below comes from one run of `signoff run signoff/tamebeam.toml` (inside the
`.ci/run` of a clean clone of commit 8256da1 on 2026-12-21), in which
vecgen and modulator are their extracted layouts (Magic, capacitance only) and lna, outbuf, both
DACs and bias are schematics with estimated wire loads. The coils, the modulator's two 200 pH
peaking coils among them, are lumped models of Q 15 in the channel top, because the kit has no
inductor model; the drawn modulator excludes them. A range gives the worst and best of the four
corners (tt, ss_hot, ss_cold, ff_cold), and the bench and corner of the worst value are named.
Gain is the differential voltage gain into the next stage's input, not S21.

| Row | Limit | Result | Bench, worst corner | Source |
|---|---|---|---|---|
| Gain, high range, 24.1 GHz, mean of 16 states | at least 10 dB | 17.0 to 24.6 dB | channel_cal, ss_hot | extracted core |
| Range step (high less low) | 6 to 10 dB | 7.5 to 9.2 dB | channel_cal, ff_cold | extracted core |
| Range step, 6 mismatch samples at ss_hot | 6 to 10 dB | 6.82 to 7.62 dB | channel_cal, ss_hot | extracted core |
| Noise figure, high range, worst state | at most 8 dB | 3.2 to 6.9 dB | channel_cal, ss_hot | extracted core |
| Noise figure, 6 mismatch samples at ss_hot | at most 8 dB | 6.77 to 7.10 dB | channel_cal, ss_hot | extracted core |
| RMS phase error, 24.0 to 24.25 GHz, both ranges | at most 6 deg | 0.58 to 1.76 deg | channel_cal, ss_hot | extracted core |
| RMS gain error, 24.0 to 24.25 GHz, both ranges | at most 1 dB | 0.08 to 0.21 dB | channel_cal, ss_hot | extracted core |
| RMS phase error, 6 mismatch samples at -40 and 105 C | at most 6 deg | 0.92 to 1.24 deg | channel_cal, tt 105 C | extracted core |
| RMS gain error, 6 mismatch samples at -40 and 105 C | at most 1 dB | 0.10 to 0.23 dB | channel_cal, tt 105 C | extracted core |
| S11, 23 to 25 GHz, both ranges | at most -10 dB | -18.0 to -13.8 dB | channel_sp, ff_cold | extracted core |
| Power, high range, every bit set | at most 85 mW | 73.4 mW | power, tt | extracted core |
| Power with EN low, every bit set | at most 5 mW | 2.45 mW | power, tt | extracted core |
| Gain less the gain with EN low, 24.1 GHz | at least 40 dB | 178 to 187 dB | channel_sp, ss_cold | extracted core |
| Wake-up, EN high to both tails and Q1, Q2 within 1 % | at most 2000 ns | 1382 to 1714 ns | wakeup, ss_cold | extracted core |
| S11 with EN low, 23 to 25 GHz (shown) | none | -3.0 to -1.6 dB | channel_sp, ss_cold | extracted core |
| Largest HBT collector-emitter voltage | at most 1.5 V | 1.29 to 1.43 V | stress, ff_cold | extracted core |
| The same before the references start, 2.625 V | at most 1.5 V | 1.38 (-40 C), 1.43 V (105 C) | stress, tt at 2.625 V | extracted core |
| The same at ff, 105 C and 2.625 V | at most 1.5 V | 1.45 V | stress, ff_cold at 105 C | extracted core |
| Largest sg13_lv terminal voltage | at most 1.32 V | 1.16 to 1.27 V | stress, ff_cold | extracted core |
| The same at ff, 105 C and 2.625 V | at most 1.32 V | 1.27 V | stress, ff_cold at 105 C | extracted core |
| Beta-helper phase margin | at least 45 deg | 79.3 to 81.8 deg | bias_loop, ff_cold | extracted core |
| Transient through the quadrant states, RMS phase error | at most 6 deg (tt) | 0.23 deg | channel_tran, tt | extracted core |
| Transient through the quadrant states, gain | at least 10 dB | 16.6 to 23.1 dB | channel_tran, ss_hot | extracted core |
| Model against transistors, largest state phase difference at 24.1 GHz | at most 3 deg | 0.43 to 0.50 deg | model_check, ss_cold | model and extracted core |
| RMS phase error over -40 to 105 C and 2.375 to 2.625 V with the 27 C table | at most 6 deg | 1.09 to 1.39 deg | model_check, ff_cold | model |
| Rollett factor, 1 to 60 GHz (shown) | above 1 | above 2.8e9 | channel_sp, ss_hot | extracted core |
| Tail settling after a code change, slower tail (shown) | within 20 ns | 1.7 to 2.1 ns | decoder_cosim, ss_hot | extracted core |
| RMS phase error at tt (stretch) | at most 3 deg | 0.58 deg | channel_cal, tt | extracted core |
| Low-range IIP3 (stretch) | at least -8 dBm | -24.2 dBm, missed | iip3, tt | extracted core |
| Decoder testbench: failures, checks | 0 failures, at least 512 checks | 0 of 1943 | decoder_tb | RTL in Icarus |
| Decoder output bits unknown after reset | 0 | 0 | decoder_tb | RTL in Icarus |
| Decoder after routing: DRC and antenna violations | 0 | 0 | decoder_flow | OpenROAD flow |
| Decoder worst slack, slow and fast corners, 5 % derate, 100 MHz | at least 0 ns | +0.19 ns (hold, fast) | decoder_flow | OpenROAD flow |

The two drawn cells are judged on their own by `signoff run signoff/vecgen.toml` and
`signoff run signoff/modulator.toml`, with the kit's DRC deck and an LVS match against their
schematics, and one row each on the extracted cell at the four corners.

| Cell | Area | Wiring capacitance | DRC, LVS | Row on the extracted cell |
|---|---|---|---|---|
| vecgen | 41,776 um2 (384 x 109 um) | 905 fF | 0 errors, match | vector angle 85 to 115 deg: 91.3 to 101.6 deg (ff_cold) |
| modulator (without its two coils) | 23,965 um2 (253 x 95 um) | 974 fF | 0 errors, match | full-scale gain at least 4 dB: 4.84 to 6.73 dB (ss_hot) |

The least HBT collector-emitter voltage in operation and under the stress tones is 0.605 V
(stress, ss_hot), against the 0.6 V floor of the level plan. The Rollett factor is large because
the simulated reverse path has no substrate or supply coupling. The low range misses its
linearity target. Its design notes keep three attempts: two on the lna, each taken back because
the linear low range passed the -15 dBm stress tone into devices that then left their voltage
limits, and an analysis that shows the modulator's swing holds the channel under -14 dBm unless
power, noise figure or the range step give way. The extracted vecgen's Q vector is 1.9 dB
under its schematic, so the I/Q ratio runs from -0.9 dB to +2.4 dB over the corners, wider than
the plan's 1 dB; the calibration absorbs it, and no row is missed.

Four planted faults guard the checks. Each is a patch in `tests/faults/` that `signoff run`
applies to a copy of the project, and each must make its row fail:

| Patch | Slip | Caught by (faults check of `make signoff`) |
|---|---|---|
| `lna_replica_resistor_swapped` | the Q1 replica's emitter resistor with width and length swapped | s11, -1.86 dB at ff_cold |
| `dac5_msb_switch_narrow` | the DAC's MSB output switch drawn 3.2 um wide instead of 32 um, so bit 4 loses weight as it warms | phase_error_sweep on the model, 8.67 deg at ss_hot |
| `modulator_crossed_quad_bases` | the quad bases of one Gilbert cell crossed in the layout script | LVS of the modulator |
| `decoder_address_swapped` | the decoder reads its table at {state, range} | decoder_bench, 1501 failed checks |

The block benches were also run once outside CI at six crossings of process, supply,
temperature and passives that the locked corners leave out (`make crossings`, recorded in
`doc/crossings.rst`).

![vecgen](doc/plots/vecgen.png)

![modulator](doc/plots/modulator.png)

The drawn vecgen (top) and modulator (bottom), rendered by `doc/plots/layout.py` from the GDS
that `make layout` writes (`make plots`).

![Calibrated states](doc/plots/constellation.png)

The plot shows the sixteen calibrated states of both ranges at 24.1 GHz (channel_cal, tt, with
the extracted core, drawn by `doc/plots/constellation.py` from that run's `judge.dat`).

## Use

Two commands on a fresh clone:

| command | what it does |
|---|---|
| `make run` | netlists the cells, draws the core, compiles the decoder, calibrates the channel at the typical corner and prints its 32-entry table with its gain, phase error and gain error |
| `make check` | the Python tests, then `signoff run` on every configuration in `signoff/`, side by side |

`.ci/run` installs the Python packages and calls `make check`. Outside CI:

| command | what it does |
|---|---|
| `make tb`, `make flow` | the decoder's testbench in Icarus, and its OpenROAD flow into `build/flow` |
| `make crossings` | the block benches at the crossed corners of `bench/crossings.toml` |
| `make datasheet-runs` | the datasheet's curves against frequency at tt, and their plots |
| `make temperature-sweep` | the phase error on transistors at tt from -40 to 105 C |
| `make vector-case`, `make noise-study` | the vector record kept in `tests/cases/`, and the calibration against measurement noise |
| `make plots`, `make schematic-plots` | the drawn cells, and the schematics through xschem |
| `python -m tamebeam.cal RECORD -o TABLE` | the production calibration: solves a measurement record (format in the datasheet) into the 32 table words |

The plot targets check what they use first. `make datasheet-runs` and `make model-sweep` need
matplotlib, and `make plots` KLayout's Python module in `$PYTHON_EXE`; a missing one is
installed from PyPI. `make schematic-plots` needs `xvfb-run` (Debian package xvfb) and
ImageMagick's `magick` (Debian package imagemagick), which it installs with apt-get when run as
root. Otherwise the target stops and names the package that is missing.

The project needs these tools on the machine: ngspice 45, xschem, Icarus Verilog, OpenVAF,
KLayout with its Python module (for the layout scripts), Magic and Netgen (which `signoff` runs
for the extraction and LVS), Yosys and OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`),
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges the benches against the specification's rows. Only `SIGNOFF PASS`, the last line of
`signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the six leaf cells (`lna`, `vecgen`, `modulator`, `outbuf`, `dac5`, `bias`) and the coil symbol |
| `spice/` | the channel top `tamebeam_channel.spice` with the modulator's peaking coils and the wire estimates between blocks, and the lumped coil model |
| `layout/` | the KLayout scripts that draw vecgen and modulator |
| `bench/` | ngspice decks and the command benches, fixtures in `bench/lib/` |
| `rtl/` | the decoder and its d_cosim wrapper |
| `verif/` | the decoder's self-checking testbench and its run script |
| `flow/` | the OpenROAD flow settings of the decoder and the script that runs it |
| `model/` | the Verilog-A model of the channel |
| `tamebeam/` | the production calibration (`cal.py`) and the bench measurements (`measure.py`) |
| `signoff/` | the configurations of the channel and of the two drawn cells, the copies of the locked limits and the pending list |
| `tests/` | pytest tests of the calibration, the measurements and the bench helpers, a recorded measurement in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes, the crossed-corner runs and the plots |
