Design review
=============

The plan of the channel was reviewed before any design work, a second review of the plan added
two cases later (S1, S2), and the plan for the drawn core, model, logic and faults had its own
review (L1 to L5). Each finding below names the failing case, its severity, the fix taken (or the
reason for none) and the test or run that covers it. Figures of R1 to R12, S1 and S2 come from
``signoff run signoff/tamebeam.toml`` on the schematic of the first cut, and figures of L1 to L5
from the same command with vecgen and modulator extracted from their layouts, unless the cell
names another bench. A corner range means the worst and best of tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Gilbert stack: with the first level plan the quads saturated at ss_hot and reached 1.62 V
       at ff_cold and code 0.
     - serious
     - Quad bases sit on VCC dividers (0.88 VCC on the pass line, 0.4k V lower on the other), the
       lower-pair bases at VBE plus a divider of VCC - VBE, and the DAC tail at 0.40 to 0.51 V at
       code 31. The loads are 100 Ohm, not 60 to 80 Ohm, because the DC-coupled outbuf needs the
       outputs about 0.2k V below VCC at full code and the shunt-peaking coils carry the gain.
     - stress at every corner, codes 0/0 and 31/31: vce row met, 1.29 to 1.44 V (ff_cold). Quad VCE 0.88 to
       1.08 V and lower-pair VCE 0.73 to 0.89 V on modulator_ac at every corner. Gain and phase
       rows at ss_hot met (17.8 dB, 0.95 deg).
   * - R2
     - VBN bus: about 21 mA of HBT mirrors on one 20 uA reference, so mirrored currents and the
       match move with beta.
     - serious
     - The bias cell drives VBN from a follower (an hv NMOS, after the HBT follower failed at
       power-up), with a local RC filter at every mirror base. Its phase margin is a row.
     - bias_loop on the whole channel at every corner: 79.4 to 81.8 deg. s11 at ss_hot: -18.1 dB.
   * - R3
     - Phase moves with code: a vector lags more as its tail current falls, so a fixed-phase model
       or a calibration on codes 8 to 31 misses the low-code states.
     - serious
     - Calibration measures codes 2, 4, 8, 16, 24 and 31 per vector and polarity and interpolates
       magnitude and phase between them. The measured lag runs from -49.5 deg at code 31 to
       -111.6 deg at code 2 (modulator_ac, tt). The model that carries it is not built yet.
     - pytest test_phase_moving_with_code_known_answer. phase_error rows: 0.61 to 1.12 deg over corners, 1.04 to 1.25 deg over the mismatch samples.
       model_agreement: not built, on the pending list.
   * - R4
     - CPU time: with the tone on during the table load, channel_tran would need 11 to 26 min.
     - serious
     - The table loads and the DACs settle with the tone off and large steps. A PWL tone of about
       2.6 ns a state forces fine steps only where the output is read.
     - Run times in the table below.
   * - R5
     - Gilbert gain budget: an undegenerated pair into 125 Ohm gives +13 dB, not +2 dB.
     - serious
     - The real HBT series resistance was found to matter more: Nx=4 lower pairs with 10 Ohm
       degeneration, 100 Ohm loads and 200 pH peaking coils give +6.8 dB at code 31 (tt).
     - modulator_ac: +5.8 to +7.4 dB over corners. gain row: 17.8 to 24.4 dB.
   * - R6
     - The gain was called S21, which a differential voltage into a capacitive load is not.
     - moderate
     - Every bench and document calls it the differential voltage gain into the next-stage load.
     - channel_cal gain_high_db, channel_tran gain_db.
   * - R7
     - Code 0: with leakage only, the tail floats past the 1.32 V limit of the off DAC switch.
     - moderate
     - Each DAC has an always-on keep-alive unit of 0.24 LSB, and the lower-pair bases are held
       from VCC, so the tail sits at 0.54 to 0.63 V at code 0. The zero vector is measured at all
       four polarity pairs.
     - stress at power-up and code 0: lv_voltage row 1.17 to 1.31 V (ff_cold).
   * - R8
     - RF swing: Q3 had 0.19 V left at ff_cold, Q1's tank swung about nine times the incident wave,
       and no stress tone level was named.
     - moderate
     - Stress tones of -15 dBm (low range) and -30 dBm (high range). Q3's base sits on a divider
       with two diodes at about VCC/2 + VBE. Q2's mean current is held by a bypassed emitter
       resistor, so the low-range tone no longer pumps it.
     - stress at every corner: vce row 1.29 to 1.44 V (ff_cold), least VCE in operation 0.62 to 0.80 V (shown).
   * - R9
     - Low-range linearity: an undegenerated Q2 behind Q1's tank gives an IIP3 near -30 dBm.
     - moderate
     - Q2 has a 55 pH emitter coil. The lna's common-base gain is 12 dB at tt, above the 8 dB of
       the plan, because a resistor across Q1's tank to hold 8 dB raised the noise figure to about
       6 dB. The low range stays short of the stretch target.
     - iip3 (stretch row, shown): -22.8 dBm, with -21.8 dBm up to RFOUT.
   * - R10
     - Range step: cutting Q2/Q3 from 3.0 to 1.2 mA gives only 4.6 to 5.2 dB.
     - moderate
     - The low range runs Q2 at 0.75 mA, and Q2 is fed through a small capacitor with a shunt coil
       so that Q1's common-base gain does not follow the range. Both ranges are calibrated on one
       radius share.
     - lna_ac at every corner (7.6 to 8.3 dB). low_range row: 7.6 to 8.3 dB.
   * - R11
     - Garbled calibration input: finite, well-shaped but wrong data still gave a table.
     - moderate
     - The procedure refuses missing, non-finite or misshapen data, polarities more than 20 deg
       from opposite, magnitudes that do not rise with code, vector angles outside 60 to 120 deg
       and solutions whose worst state misses by more than 0.12 of the radius.
     - pytest test_cal.py: six refusal cases, each checking the message.
   * - R12
     - Settling reference: "within 20 ns" had no start point, and a kick on VGDAC took 8 ns to fall
       under 1 %.
     - moderate
     - Settling counts from the clock edge at which the decoder's outputs change. VGDAC has 21 pF.
     - decoder_cosim (shown): 3.3 to 4.5 ns. The tails are read as the mean drop across the
       modulator's shared loads, which is the sum of both tail currents.
   * - S1
     - Undegenerated modulator pairs limit the low-range IIP3 to about -18 dBm against -8 dBm.
     - moderate
     - The lower pairs have 10 Ohm of emitter degeneration and the gain split was redone; the
       calibration fits the new gain-against-code curve. The modulator is no longer the limit:
       the path up to the vecgen outputs gives -22.2 dBm and the whole channel -22.8 dBm, so the
       lna sets the low-range IIP3 and the stretch row is still missed.
     - iip3 (stretch row, shown), with each node's intercept.
   * - S2
     - With VCC up before the references, the follower mirrors would see about 2 V.
     - serious
     - stress ramps VCC and starts the references 40 ns later. Every follower's current source sits
       under an hv NMOS cascode whose gate is on a VCC divider, with a bleed that holds its source
       without current. The lna's feed follower and the bias cell's beta-helper became hv NMOS
       followers with their drains on VCC.
     - vce row at every corner (1.29 to 1.44 V (ff_cold)) and the project's row vce_powerup at 2.625 V, -40 C
       and 105 C: 1.39 V and 1.45 V.
   * - L1
     - Six vecgen rppd resistors were shorter than the kit's 0.5 um minimum, so the PCell would
       draw them 18 to 25 % long and LVS would fail on all six.
     - serious
     - Redrawn at 0.5 um with the width that keeps the resistance at tt: A3's degeneration
       13.33 um wide (15.0 Ohm), the follower isolation resistors 1.15 um wide (172.9 Ohm), from
       the kit's model. The drawn cell rounds other lengths to the 5 nm grid, within 0.1 %.
     - ``signoff run signoff/vecgen.toml``: DRC clean, LVS match. vecgen_ac at every corner on the
       extracted cell: vector angle 91.3 to 101.6 deg (row 85 to 115 deg).
   * - L2
     - A circuit fault planted in a drawn cell's schematic never reaches a channel bench, which
       simulates the extraction of the unpatched layout.
     - serious
     - The circuit fault sits in the lna, which stays a schematic: the Q1 replica's emitter
       resistor with width and length swapped. Q1 then runs at about 20 mA in saturation.
     - The ``[[fault]]`` of signoff/tamebeam.toml, caught by the s11 row at every corner
       (``signoff run``, faults check passed). A hand run of the patched netlist read S11 of
       -2.8 dB at tt and -4.3 dB at ss_hot. The model's fault, in dac5, is under L3.
   * - L3
     - model_check absorbs a fault that only moves a parameter at 27 C.
     - serious
     - The model's fault moves the circuit over temperature. The DAC's MSB output switch is drawn
       3.2 um wide instead of 32 um (tests/faults/dac5_msb_switch_narrow.patch), so bit 4
       delivers 75 % of its weight at tt and 27 C, 59 % at 105 C and 50 % at ss and 105 C. The
       model takes the weights with their slopes from the DAC deck and follows the circuit
       (phase_diff_deg 0.40 to 0.62 deg), and the 27 C table no longer holds over temperature.
       Two weaker slips were tried first and are in the design notes: the bias reference's
       resistor in rhigh at its 27 C value (phase_rms_sweep_deg 3.45 to 3.52 deg) and a DAC held
       constant over temperature (about 2.2 deg), both under the 6 deg limit.
     - model_check on a patched copy: phase_rms_sweep_deg 8.67 deg at ss_hot and ss_cold (1.09 deg
       without the slip), so phase_error_sweep fails there; tt and ff_cold read 2.33 and 2.27 deg.
       In the faults check of ``make signoff`` the ``[[fault]]`` entry failed phase_error_sweep
       at 8.67 deg (ss_hot), with two of the four corners outside the limit.
   * - L4
     - The modulator's peaking coils and the wire estimates between blocks would be neither drawn
       nor estimated once the cells are extracted.
     - moderate
     - The two 200 pH coils are lumped coils of Q 15 in the channel top, joined to the modulator
       through its new ports TAPP and TAPN. The estimates of the nets between blocks (10 fF on
       VIP, VIN, VQP, VQN, TAILI, TAILQ, 15 fF on each modulator output) are in the channel top,
       and the drawn cells carry none. The README says that the drawn modulator excludes its coils.
     - Every channel row on the extracted core (``signoff run signoff/tamebeam.toml``): gain 17.0
       to 24.6 dB, noise figure at most 6.9 dB, and every other binding row met.
   * - L5
     - CI time after extraction: the planned factor of 1.5 took several benches over their
       budgets, and the configurations ran one after the other.
     - moderate
     - ``make signoff`` runs the three configurations side by side. The extraction first slowed
       the channel by 2.5 times, and three causes were removed (MOS fingers, a tight reltol in
       stress, and the extraction's floating resistor-body nets, now shunted by rshunt=1e12). The
       decoder's flow makes its routing tracks on the cells' grid with a layer adjustment of
       0.3, and ran in 552 s alone on 2 cores (``signoff sim`` of decoder_flow) and in 533 s
       inside the whole check, within its budget of 15 minutes.
     - Run times in the table below. channel_cal, stress, channel_tran and decoder_cosim still
       run over their per-run budgets on a fully loaded machine; the whole check stays under the
       30-minute aim.

Run times
---------

Each bench run against its budget, in wall-clock seconds of the longest run, from three full
sign-off runs on 8 cores with every run sharing the machine: the first cut on the schematic, the
channel with vecgen and modulator extracted (``signoff run signoff/tamebeam.toml``, after the
fixes of L5), and the whole check with the model and the decoder's testbench and flow (``make
signoff`` in the work tree, the three configurations side by side). The last column's times are
read from the run folders (first file written to last file written). The budgets are those set
for the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - First cut, schematic
     - Extracted core
     - With model and flow
     - Budget
   * - channel_cal
     - 4 corners and 18 mismatch runs
     - 102 s
     - 288 s (ss_hot sample), 172 s at tt
     - 328 s
     - 180 s
   * - channel_tran
     - 4 corners
     - 201 s
     - 419 s
     - 489 s
     - 360 s
   * - stress
     - 4 corners, 2 at 2.625 V, 1 at ff and 105 C
     - 85 s
     - 222 s
     - 306 s
     - 180 s
   * - decoder_cosim
     - 4 corners
     - 50 s
     - 127 s
     - 143 s
     - 90 s
   * - model_check
     - 4 corners
     - not built
     - not built
     - 104 s
     - 150 s
   * - decoder_tb
     - once
     - not built
     - not built
     - 1 s
     - 30 s
   * - decoder_flow
     - once
     - not built
     - not built
     - 533 s
     - 900 s
   * - iip3
     - tt
     - 24 s
     - 53 s
     - 67 s
     - 60 s
   * - channel_sp
     - 4 corners
     - 10 s
     - 16 s
     - 24 s
     - 60 s
   * - bias_loop
     - 4 corners
     - 4 s
     - 9 s
     - 8 s
     - 60 s
   * - power
     - tt
     - 2 s
     - 7 s
     - 9 s
     - 60 s

The runs over budget share the machine with seven others. With three runs on the machine, one
stress run took 353 s with the extraction's floating nets and 221 s with rshunt=1e12, and one
calibration deck 161 s and 94 s, so the per-run budgets hold only on a lighter load. With the
drawn core the spec check of
``signoff run signoff/tamebeam.toml`` took 1074 s of wall-clock time, and the faults check 24 s.
``.ci/run`` on a clean clone with an empty HOME spent 1302 s in ``make check``, with the three
configurations side by side (the channel's spec check 1258 s), against an aim of 30 minutes and a
limit of 120. With the model, the decoder's testbench and flow and the two new faults, ``make
signoff`` took 1660 s in the work tree: the channel's spec check 1476 s and its faults check 182 s
(model_check at four corners for the model's fault). The flow starts with the other benches and
runs beside them, so it is not on the critical path. ``.ci/run`` on a clean clone of
that work (commit 0a8b0a5), with an empty HOME and nothing else in its environment but PATH, spent 1682 s in ``make
check`` (28 minutes, the channel's spec check 1456 s and its faults check 186 s), and every
configuration ended in SIGNOFF PASS with the same figures as the work tree.
