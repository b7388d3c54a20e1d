# tamebeam

tamebeam is one receive channel of a 24 GHz automotive radar beamformer on IHP SG13G2. A
common-base HBT input and a cascode stage amplify the antenna signal, an active vector generator
splits it into two vectors about 100 deg apart, and a Gilbert vector modulator weights and flips
them with two 5-bit current DACs and sums them in current. An emitter follower drives the next
stage. A SystemVerilog decoder maps the range and a 4-bit state to DAC codes and polarity bits
from a table that the production calibration writes, so that each of the sixteen states turns
the signal by a multiple of 22.5 deg. A beamformer chip repeats the channel.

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

## Results

RESULTS_TABLE

## Use

Two commands on a fresh clone:

| command | what it does |
|---|---|
| `make run` | netlists the cells, compiles the decoder, calibrates the channel at the typical corner and prints its 32-entry table with its gain, phase error and gain error |
| `make check` | the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages and calls `make check`.

The project needs these tools on the machine: ngspice 45, xschem, Icarus Verilog and the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the benches
against the specification's rows. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`),
which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the six leaf cells (`lna`, `vecgen`, `modulator`, `outbuf`, `dac5`, `bias`) and the coil symbol |
| `spice/` | the channel top `tamebeam_channel.spice` and the lumped coil model |
| `bench/` | ngspice decks and the command benches, fixtures in `bench/lib/` |
| `rtl/` | the decoder and its d_cosim wrapper |
| `tamebeam/` | the production calibration (`cal.py`) and the bench measurements (`measure.py`) |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests of the calibration, the measurements and the bench helpers |
| `doc/` | design review and design notes |
