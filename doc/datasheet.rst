tamebeam 24 GHz receive channel
===============================

tamebeam is one receive channel of an automotive radar beamformer at 24 GHz on IHP SG13G2. It
amplifies the antenna signal, turns it to one of sixteen phase states in steps of 22.5 deg and
drives the next stage differentially. A beamformer chip places one channel behind each antenna
element and gives each its own state, so the array can steer its beam and shape its sidelobes.

The phase shifter is an active vector modulator. The input stage feeds a vector generator that
makes two vectors about 100 deg apart, and a Gilbert modulator weights each vector with a 5-bit
current DAC, sets its sign and sums the two in current. Because the vectors are neither exactly
orthogonal nor exactly equal, every state depends on trim, and a production calibration writes
a 32-entry table (sixteen states in each of two gain ranges) into the channel's decoder.

Every figure in this datasheet comes from simulation in ngspice with the kit's models. Each
result names the run that made it and whether it comes from the transistor channel with the
extracted core (vecgen and modulator from their layouts, the other cells from their
schematics), from the schematic alone, or from the Verilog-A model.

Block diagram
-------------

::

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

==========  ========================================================================================================================================================================================
Block       Function
==========  ========================================================================================================================================================================================
lna         common-base HBT input (Q1, ten units) matched to 50 Ohm, then a Q2/Q3 cascode. RANGE cuts the cascode's current for the low range and leaves Q1 alone, so the match holds in both ranges
vecgen      A1 turns the signal differential, A2 does the same and A3 adds a pole that turns its vector about 100 deg from A1's. Emitter followers drive the modulator
modulator   two Gilbert cells, one for each vector, with their tails from the DACs and their signs from IPOL and QPOL, summed on shared 100 Ohm loads with 200 pH shunt-peaking coils
outbuf      differential emitter follower into the next stage
dac5 (two)  5-bit binary-weighted sg13_lv current DAC, 2.0 mA full scale at 27 C, with an always-on keep-alive unit
bias        mirrors the two reference currents onto the RF bias bus VBN (through a beta-helper) and the DAC gate line VGDAC
decoder     holds the calibration table and drives the DAC bits and polarities for the selected range and state
==========  ========================================================================================================================================================================================

Coils (the lna's and the modulator's two peaking coils) are lumped models of Q 15, because the
kit has no inductor model. The drawn modulator excludes its two coils.

Pins
----

The analog channel is ``tamebeam_channel`` in ``spice/tamebeam_channel.spice``.

==============  =========  ======================================================================  ============================================================================================================
Pin             Direction  Level                                                                   Function
==============  =========  ======================================================================  ============================================================================================================
RFIN            in         0 V DC, through the input coil to GND                                   antenna input, 50 Ohm
OUTP, OUTN      out        about 1.3 to 1.8 V DC                                                   differential output into the next stage's input (400 fF coupling into a common-emitter stage on the benches)
RANGE           in         0 or VDD                                                                VDD selects the high range
EN              in         0 or VDD                                                                VDD switches the channel on, 0 switches it off (see below)
I0..I4, Q0..Q4  in         0 or VDD                                                                DAC codes of the I and Q vectors, bit 0 the LSB
IPOL, QPOL      in         0 or VDD                                                                VDD inverts the vector
IBIAS           in         current from VCC, 20 uA PTAT (at 27 C); the pin sits at 1.84 to 2.05 V  RF bias reference
IREF            in         current from VDD, 20 uA PTAT (at 27 C); the pin sits at 0.36 to 0.46 V  DAC reference
VCC             supply     2.5 V                                                                   RF blocks and bias
VDD             supply     1.2 V                                                                   DACs and logic
GND             supply     0 V
==============  =========  ======================================================================  ============================================================================================================

RANGE, EN, the DAC bits and the polarity inputs each enter through 20 kOhm of rppd, which slows
the logic edges that reach the analog cells. They are driven by the decoder through the kit's
sg13g2 standard-cell buffers.

The reference sources need the headroom below at every corner (power bench, all bits set, high
range, ``signoff sim signoff/tamebeam.toml power --corner tt,ss_hot,ss_cold,ff_cold``). The
IBIAS pin is the gate of an hv NMOS follower above VBN, so a real reference must work with a
third of a volt at slow silicon.

========================  ========  ===============  =======  ===============
Corner                    V(IBIAS)  headroom to VCC  V(IREF)  headroom to VDD
========================  ========  ===============  =======  ===============
tt (2.5 V, 27 C)          1.92 V    0.58 V           0.40 V   0.80 V
ss_hot (2.375 V, 105 C)   2.05 V    0.32 V           0.46 V   0.68 V
ss_cold (2.375 V, -40 C)  2.04 V    0.33 V           0.45 V   0.69 V
ff_cold (2.625 V, -40 C)  1.84 V    0.79 V           0.36 V   0.90 V
========================  ========  ===============  =======  ===============

Decoder (``rtl/decoder.sv``):

=====================================  =============  =============================================================================
Port                                   Width          Function
=====================================  =============  =============================================================================
clk                                    1              100 MHz clock
rst_n                                  1              asynchronous reset, low; clears the table, en_o and every code
range, state                           1, 4           range (1 is high) and phase state
load_en, load_addr, load_data          1, 5, 12       table write port, address {range, state}
enable                                 1              channel on, from the host
range_o, i_code, i_pol, q_code, q_pol  1, 5, 1, 5, 1  to RANGE, I0..I4, IPOL, Q0..Q4, QPOL
en_o                                   1              to EN, enable registered one clock later
=====================================  =============  =============================================================================

A table word is {q_pol, q_code[4:0], i_pol, i_code[4:0]}. The decoder registers the addressed
word onto its outputs every clock, so a new range or state reaches the DACs one clock after it is
sampled, and each modulator tail settles within 1 % in 1.7 to 2.1 ns after that edge
(decoder_cosim, all four corners). This is the tails' settling. The RF output takes longer after
a change of IPOL or QPOL, and after a change of RANGE it has not settled one clock after the
edge, so a host allows more than one clock after a range change before it relies on the output.
After the OpenROAD flow the decoder is 1752 cells on 38,857 um2 (clock tree and repair buffers
included, fillers left out).

Start-up and the off state
--------------------------

EN switches the whole channel off. In the bias cell EN low shunts the IBIAS and IREF mirror
inputs to ground, so VBN and VGDAC fall to 0 V and every RF mirror and DAC unit stops, the
keep-alive units too. The bias cell also shifts EN onto two VCC-level lines, ENABLE and
ENABLE_BAR, which open the cascode-gate dividers of vecgen and outbuf and the quad-line and
clamp dividers of the modulator, so the dividers draw no current either. What is left is the
lna's own dividers (about 0.5 mA), the modulator's lower-pair bias divider (about 0.2 mA) and
the references that the host still pushes into the shunts. Every HBT stays at or under 1.5 V and
every sg13_lv device at or under 1.32 V in the off state and through both EN edges.

A host brings the channel up in this order:

1. Power both supplies and start the references, with rst_n low. Reset clears the table and
   holds en_o low, so the channel stays off.
2. Release reset and load the 32 table words through the write port, one a clock.
3. Raise enable. en_o and with it EN rise one clock later.
4. Wait 2 us for the wake-up, then select the range and state.

Pulling enable low switches the channel off one clock later, with the table kept. The table
is only lost at reset.

The figures of the off state come from the same run as the performance table below, on the
extracted core.

============================================================  ================================  ==========================
Figure                                                        Result                            Run
============================================================  ================================  ==========================
Supply power with EN low, all bits set, high range            2.45 mW at tt (limit 5 mW)        power, tt
Gain less the gain with EN low, 24.1 GHz, code 24 on both     178 to 187 dB (limit 40 dB)       channel_sp, four corners
Wake-up, EN high to both tails and Q1, Q2 within 1 %          1382 to 1714 ns (limit 2000 ns)   wakeup, four corners
S11 with EN low, 23 to 25 GHz                                 -3.0 to -1.6 dB (shown)           channel_sp, four corners
============================================================  ================================  ==========================

The isolation is the simulated channel's, with ideal supplies and no substrate, package or
bond-wire coupling, so a real part is limited by those paths long before 178 dB. The wake-up is
set by the DAC gate line, which only IREF recharges: about 35 pF of decoupling and unit gates
come up in 1.4 to 1.7 us, while VBN and the lna's currents settle within about 0.2 us. With EN
low the input is no longer matched, because Q1 is off.

Operating conditions
--------------------

=====================  ========  ====================  =========================================
Parameter              Min       Typ                   Max
=====================  ========  ====================  =========================================
VCC                    2.375 V   2.5 V                 2.625 V
VDD                    1.14 V    1.2 V                 1.26 V
Temperature            -40 C     27 C                  105 C
IBIAS, IREF                      20 uA x T / 300.15 K
Frequency              24.0 GHz  24.125 GHz            24.25 GHz
Input level, survived                                  -15 dBm (low range), -30 dBm (high range)
=====================  ========  ====================  =========================================

Within these conditions no HBT sees more than 1.5 V collector to emitter and no sg13_lv device
more than 1.32 V, at power-up (VCC up before the references), at codes 0 and 31 and with the
input tones above, and through both EN edges (stress bench, largest 1.45 V and 1.27 V).

Calibration
-----------

Each channel is calibrated once in production test at 2.5 V, 1.2 V and 27 C, and the table then
holds over supply and temperature. The tester measures, writes a record, and runs the
calibration on it:

1. For each range, measure the transfer at 24.0, 24.125 and 24.25 GHz with each vector alone
   (the other at code 0), at both polarities and codes 2, 4, 8, 16, 24 and 31, and with both
   codes at 0 at all four polarity pairs (28 settings a range).
2. Write the readings into a record, one reading a line, in the columns below.
3. Run ``python -m tamebeam.cal RECORD -o TABLE`` (from the repository, or after
   ``pip install .``, which also installs it as ``tamebeam-cal``). It writes the 32 table words
   into TABLE (``table.hex`` by default), three hex digits a line in load order, so that
   ``$readmemh`` reads the file, and prints the table with its fields.

The procedure subtracts the zero vector, interpolates each vector's magnitude and phase against
code, and predicts every one of the 2 x 2 x 32 x 32 code and polarity pairs by superposition.
For the sixteen states it picks the pairs nearest a circle of ideal 22.5 deg steps, with the
common phase and the radius chosen to minimise the worst state, and solves at the middle
frequency. Both ranges share the radius as a fraction of each range's weaker vector, so the
range step stays the RF path's own. Word k of the table is address k = {range, state}, so the
low range comes first.

==============  ===========================================================================
Record column   Content
==============  ===========================================================================
range           1 for the high range, 0 for the low range
i_code, i_pol   I DAC code (0 to 31) and polarity (0 or 1)
q_code, q_pol   Q DAC code and polarity; a reading sets at most one vector away from code 0
frequency_hz    test frequency in Hz
real, imag      differential output phasor per volt of available source voltage
==============  ===========================================================================

Fields are separated by blanks, and ``#`` starts a comment. Readings at codes that the
procedure does not use are allowed and left unused, so a dense record such as
``tests/cases/channel_tt_vectors.txt`` (every code of each vector) can be calibrated as it is.
Every calibration setting must be read at the same frequencies, once each.

The command refuses a record that is missing or unreadable, has a line that is not eight
numbers, a setting out of range, a second reading of one setting and frequency, or a missing
setting. It then refuses a measurement that is physically wrong: polarity pairs more than
20 deg from opposite, a magnitude that does not rise with code, an angle between the vectors
outside 60 to 120 deg, and a solution whose worst state misses its ideal point by more than 0.12
of the radius. A refused record ends with the reason on standard error and exit status 1, and
no table is written (an existing TABLE is left as it was).

The table is loaded after reset through the write port, one word a clock with load_en high
(``make run`` prints the table of the typical corner with its fields). Until it is loaded every
entry is 0, which mutes the channel.

Performance
-----------

Figures over the four corners of the specification (tt; ss at 2.375 V and 105 C; ss at 2.375 V
and -40 C; ff at 2.625 V and -40 C). Gain is the differential voltage gain into the next stage's
input per volt of available source voltage, not S21. Every row below comes from one run of
``signoff run signoff/tamebeam.toml`` (inside the ``.ci/run`` of a clean clone of commit 8256da1
on 2026-12-21), in which the
channel benches simulate the extracted core. The model rows come from model_check in the same
run, and the decoder rows from its Icarus testbench and OpenROAD flow.

==================================================================  ===================  =====================  ========================  ========================
Figure                                                              Limit                Result                 Run, worst corner         Source
==================================================================  ===================  =====================  ========================  ========================
Gain, high range, 24.1 GHz, mean of 16 states                       at least 10 dB       17.0 to 24.6 dB        channel_cal, ss_hot       extracted core
Range step (high less low)                                          6 to 10 dB           7.5 to 9.2 dB          channel_cal, ff_cold      extracted core
Range step, 6 mismatch samples at ss_hot                            6 to 10 dB           6.82 to 7.62 dB        channel_cal, ss_hot       extracted core
Noise figure, high range, worst state                               at most 8 dB         3.2 to 6.9 dB          channel_cal, ss_hot       extracted core
Noise figure, 6 mismatch samples at ss_hot                          at most 8 dB         6.77 to 7.10 dB        channel_cal, ss_hot       extracted core
RMS phase error, 24.0 to 24.25 GHz, both ranges                     at most 6 deg        0.58 to 1.76 deg       channel_cal, ss_hot       extracted core
RMS gain error, 24.0 to 24.25 GHz, both ranges                      at most 1 dB         0.08 to 0.21 dB        channel_cal, ss_hot       extracted core
RMS phase error, 6 mismatch samples at -40 and 105 C                at most 6 deg        0.92 to 1.24 deg       channel_cal, tt at 105 C  extracted core
RMS gain error, 6 mismatch samples at -40 and 105 C                 at most 1 dB         0.10 to 0.23 dB        channel_cal, tt at 105 C  extracted core
S11, 23 to 25 GHz, both ranges                                      at most -10 dB       -18.0 to -13.8 dB      channel_sp, ff_cold       extracted core
Power, high range, every bit set                                    at most 85 mW at tt  73.4 mW                power, tt                 extracted core
Largest HBT collector-emitter voltage                               at most 1.5 V        1.29 to 1.43 V         stress, ff_cold           extracted core
The same at ff, 105 C and 2.625 V                                   at most 1.5 V        1.45 V                 stress, ff_cold at 105 C  extracted core
Largest sg13_lv terminal voltage                                    at most 1.32 V       1.16 to 1.27 V         stress, ff_cold           extracted core
Beta-helper phase margin                                            at least 45 deg      79.3 to 81.8 deg       bias_loop, ff_cold        extracted core
Quadrant states in transient, rms phase error                       at most 6 deg at tt  0.23 deg               channel_tran, tt          extracted core
Quadrant states in transient, gain                                  at least 10 dB       16.6 to 23.1 dB        channel_tran, ss_hot      extracted core
Model against transistors, largest state phase difference           at most 3 deg        0.43 to 0.50 deg       model_check, ss_cold      model and extracted core
RMS phase error over -40 to 105 C and 2.375 to 2.625 V, 27 C table  at most 6 deg        1.09 to 1.39 deg       model_check, ff_cold      model
Rollett factor, 1 to 60 GHz (shown)                                 above 1              above 2.8e9            channel_sp, ss_hot        extracted core
Tail settling after a code change (shown)                           within 20 ns         1.7 to 2.1 ns          decoder_cosim, ss_hot     extracted core
RMS phase error at tt (stretch)                                     at most 3 deg        0.58 deg               channel_cal, tt           extracted core
Low-range IIP3 at tt (stretch)                                      at least -8 dBm      -24.2 dBm, missed      iip3, tt                  extracted core
Decoder testbench, failures of its checks                           0 of at least 512    0 of 1943              decoder_tb                RTL in Icarus
Decoder outputs unknown after reset                                 0                    0                      decoder_tb                RTL in Icarus
Decoder routing and antenna violations                              0                    0                      decoder_flow              OpenROAD flow
Decoder worst slack, slow and fast, 5 % derate, 100 MHz             at least 0 ns        +0.19 ns (hold, fast)  decoder_flow              OpenROAD flow
==================================================================  ===================  =====================  ========================  ========================

Curves
------

.. image:: plots/states.png

Gain and phase of the sixteen calibrated states from 20 to 28 GHz in both ranges, with the
calibration band shaded. The phases are drawn from state 0. (``make datasheet-runs``:
``signoff sim bench/datasheet.toml datasheet_curves --corner tt``, extracted core, table from
that run's own calibration, drawn by ``doc/plots/curves.py``.)

.. image:: plots/constellation.png

The calibrated states of both ranges at 24.1 GHz (channel_cal at tt in the sign-off run,
extracted core, ``doc/plots/constellation.py``).

.. image:: plots/noise_s11.png

S11 and the noise figure against frequency for state 0 of each range (the same datasheet_curves
run). The specification bounds the noise figure in the high range only.

Over temperature and supply
---------------------------

The table below is the transistor channel at tt with the extracted core, calibrated once at 27 C
and judged at each temperature with that table (``make temperature-sweep`` on 2026-12-21, on the
design of commit 8256da1: ``signoff sim
signoff/tamebeam.toml channel_cal --corner tt --at temp=-40,-10,27,60,105``). Phase and gain
errors are the worst over 24.0 to 24.25 GHz and both ranges.

===========  ================  ==========  ============  ===============  ==============
Temperature  Gain, high range  Range step  Noise figure  RMS phase error  RMS gain error
===========  ================  ==========  ============  ===============  ==============
-40 C        22.1 dB           8.6 dB      3.8 dB        0.91 deg         0.11 dB
-10 C        21.7 dB           8.6 dB      4.2 dB        0.68 deg         0.09 dB
27 C         21.3 dB           8.7 dB      4.7 dB        0.58 deg         0.08 dB
60 C         20.9 dB           8.7 dB      5.1 dB        0.79 deg         0.11 dB
105 C        20.3 dB           8.7 dB      5.6 dB        1.20 deg         0.16 dB
===========  ================  ==========  ============  ===============  ==============

The Verilog-A model of the channel (``model/tamebeam_channel.va``) carries the longer sweeps.
Its parameters come from block simulations of the channel at tt, and it was swept from -40 to
105 C and 2.375 to 2.625 V with the table that the calibration fits on the model at 27 C and
2.5 V (``make model-sweep``, recorded in ``doc/model_sweep.rst``). The worst rms phase error is
1.12 deg (-40 C, 2.625 V) and the worst rms gain error 0.18 dB (105 C, 2.375 V). At -40 and
105 C and 2.5 V the model reads 0.99 and 0.90 deg where the transistors above read 0.91 and
1.20 deg.

.. image:: plots/model_sweep.png

RMS phase and gain error against temperature at five supplies, from the model (drawn by
``doc/plots/model_sweep.py`` from ``doc/model_sweep.csv``).

Calibration with measurement noise
----------------------------------

A tester reads gain and phase with some noise. We recorded the channel's transfer with each
vector alone at every code and polarity and the zero vector, both ranges, at 2.5 V, 1.2 V and
27 C at tt on the extracted core (``make vector-case``, kept as
``tests/cases/channel_tt_vectors.txt``). ``make noise-study`` takes the tester's 28 settings a
range from that record, multiplies each reading by a gain error and turns it by a phase error
(normal, seed 1, 50 trials a level), solves, and judges the chosen states on the record itself
at the three calibration frequencies. The figures are the worst over both ranges and
frequencies, as mean and worst of the 50 trials. No trial was refused.

===========================  =============================  ============================
Measurement noise (1 sigma)  RMS phase error, mean / worst  RMS gain error, mean / worst
===========================  =============================  ============================
none                         0.43 deg                       0.095 dB
0.05 dB, 0.3 deg             0.81 / 1.25 deg                0.110 / 0.140 dB
0.1 dB, 1 deg                1.14 / 1.68 deg                0.149 / 0.212 dB
0.2 dB, 2 deg                1.91 / 2.58 deg                0.230 / 0.328 dB
===========================  =============================  ============================

A tester with 0.2 dB and 2 deg of noise still leaves the typical channel well inside 6 deg and
1 dB. The study judges states by superposition of the recorded vectors, as the calibration
itself predicts them, so it holds the measurement noise alone and not the small interaction
between the two Gilbert cells. ``tests/test_sensitivity.py`` solves the recorded measurement.

Drawn cells
-----------

vecgen and modulator are drawn by KLayout scripts (``layout/vecgen.py``,
``layout/modulator.py``) from the kit's PCells. ``signoff run`` on ``signoff/vecgen.toml`` and
``signoff/modulator.toml`` runs the kit's DRC deck and an LVS against the schematic, extracts
the capacitance with Magic and simulates the extracted cell at the four corners.

=================================  =========================  ==================  ===============  ==============================================
Cell                               Area                       Wiring capacitance  DRC, LVS         Row on the extracted cell
=================================  =========================  ==================  ===============  ==============================================
vecgen                             41,776 um2 (384 x 109 um)  905 fF              0 errors, match  vector angle 85 to 115 deg: 91.3 to 101.6 deg
modulator (without its two coils)  23,965 um2 (253 x 95 um)   974 fF              0 errors, match  full-scale gain at least 4 dB: 4.84 to 6.73 dB
=================================  =========================  ==================  ===============  ==============================================

.. image:: plots/vecgen.png

.. image:: plots/modulator.png

Schematics
----------

The leaf cells as drawn in xschem, exported by xschem itself (``make schematic-plots``). The
netlists that the benches and LVS read are made from these files.

.. image:: plots/schematic_lna.png

.. image:: plots/schematic_vecgen.png

.. image:: plots/schematic_modulator.png

.. image:: plots/schematic_outbuf.png

.. image:: plots/schematic_dac5.png

.. image:: plots/schematic_bias.png

Known limits
------------

The low range misses the specification's stretch target for linearity (IIP3 at least -8 dBm at
tt) at -24.2 dBm. The design notes record the attempts and the analysis.

The Rollett factor is large because the simulated reverse path has no substrate or supply
coupling, and the noise figure comes from ``.noise`` on transistors.
