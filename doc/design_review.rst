Design review
=============

The plan of the channel was reviewed before any design work, a second review of the plan added
two cases later (S1, S2), and the plan for the drawn core, model, logic and faults had its own
review (L1 to L5). A review of the plan for the channel's enable and the benches' CPU time added E1
to E4. Each finding below names the failing case, its severity, the fix taken (or the
reason for none) and the test or run that covers it. Figures of R1 to R12, S1 and S2 come from
``signoff run signoff/tamebeam.toml`` on the schematic of the first cut, and figures of L1 to L5
from the same command with vecgen and modulator extracted from their layouts, unless the cell
names another bench. Figures of E1 to E4 come from the clean-clone ``.ci/run`` named under "CPU
time with the enable" below. A corner range means the worst and best of tt, ss_hot, ss_cold and ff_cold.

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
   * - E1
     - Off power: with the references at zero, vecgen (1.24 mA) and modulator (1.38 mA) still drew
       6.55 mW. vecgen's cascode-gate divider kept its tail cascodes on, so eight 9.9 kOhm bleeds
       pulled about 1.04 mA through the idle pairs, and the modulator's four quad-base dividers
       drew 0.65 mA.
     - serious
     - EN on the channel top (20 kOhm of rppd, driven through sg13g2_buf_1 on every bench). EN low
       shunts the IBIAS and IREF mirror inputs in the bias cell, and the bias cell shifts EN onto
       the VCC lines ENABLE and ENABLE_BAR, which open the cascode-gate dividers of vecgen and
       outbuf (the tail cascodes open and the bleeds stop) and the quad-line and clamp dividers of
       the modulator, whose lines then rest on a high-impedance holder. vecgen and modulator are
       redrawn: DRC 0 errors and LVS match (``signoff run signoff/vecgen.toml`` and
       ``signoff/modulator.toml``, both SIGNOFF PASS, 41,776 and 23,965 um2).
     - power with EN low at tt: 2.45 mW (power_off, limit 5 mW). stress holds EN low for 2 us with
       every bit set and crosses both EN edges in every run: vce 1.29 to 1.43 V (ff_cold),
       lv_voltage 1.16 to 1.27 V (ff_cold), and at ff, 105 C and 2.625 V vce_fast_hot 1.45 V and
       lv_voltage_fast_hot 1.27 V, all under 1.5 V and 1.32 V (clean-clone CI run below).
   * - E2
     - Wake-up: EN low grounds VGDAC and only IREF recharges it, about 35 pF, so the tails need
       about 1.2 us at ss_cold; a transient that steps states right after EN reads tails still off.
     - serious
     - Bound of 2000 ns at every corner as a row, on a transient with the RF off and coarse steps
       (the wakeup bench); no VGDAC boost. The decoder registers enable into en_o, cleared by
       reset. channel_tran starts with EN low, loads the table, raises EN, waits 201 clocks and
       then steps the states; decoder_cosim waits the same.
     - wakeup 1382 to 1714 ns (ss_cold), limit 2000 ns. channel_tran after the wake-up:
       function_typical 0.229 deg at tt, function 16.6 to 23.1 dB (ss_hot). decoder_cosim after
       the wake-up: dac_settle 1.73 to 2.12 ns (ss_hot). decoder_tb checks en_o after reset, one clock after
       enable, and enable before and after a table load: 1943 checks, 0 failed.
   * - E3
     - Faults go blind once lna and dac5 are drawn: their faults patch only the schematics.
     - serious
     - Open. lna and dac5 are still simulated from their schematics, so both circuit faults
       still reach the channel; the patch of layout and schematic together comes with their
       layouts.
     - faults check of the clean-clone CI run below: lna_replica_resistor_swapped caught by s11
       (-1.86 dB at ff_cold), dac5_msb_switch_narrow by phase_error_sweep (8.67 deg at ss_hot).
   * - E4
     - CPU sum: halving the five channel benches leaves about 96 CPU-minutes before the enable,
       and drawing four more cells adds more.
     - moderate
     - Every operating point goes straight to gmin stepping with at most 20 iterations a step;
       channel_tran stops its tone when the reading ends and reads 12 cycles; stress drives its
       tones as an envelope times a sine, with 5 ns steps between them; decoder_cosim steps up to
       20 ns between paced clock edges; the shared deck helpers are in bench/channel_common.py.
       The aim of 90 CPU-minutes is not met: the enable added about a fifth of the Newton
       iterations of every operating point, the 2 us wake-up wait to channel_tran and
       decoder_cosim and 4 us of EN-low and wake-up to every stress run, and what is left is set
       by operating points that ngspice starts from scratch and by the tone windows' time steps
       (design notes, "Channel benches at about nine tenths of their CPU time").
     - CPU table below: the clean-clone ``.ci/run`` took 157 CPU-minutes against 172.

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

CPU time with the enable
------------------------

The aim for this work was a clean-clone ``.ci/run`` of at most 90 CPU-minutes (user plus system
time, as bash's ``time`` prints it) with the enable in, so that a machine of 2 cores stays well
inside CI's 120 minutes. It is not met. The runs, whose CPU differs by about 4 % between two runs of the same benches:

.. list-table::
   :header-rows: 1

   * - Clean-clone ``.ci/run``, empty HOME, 8 cores
     - Wall
     - CPU (user + system)
     - Verdict
   * - before this work, as recorded by CI
     - 27 min 41 s
     - 172 min
     - green
   * - commit c241241 (this work before the channel_tran fix)
     - 25 min 38 s
     - 153 min 52 s + 3 min 4 s = 157 min
     - failed: channel_tran stopped at ss_hot and ss_cold
   * - commit 8256da1
     - 26 min 25 s
     - 152 min 40 s + 3 min 8 s = 156 min
     - green, SIGNOFF PASS on all three configurations, ``make check`` 1582 s
   * - commit ae3e2bc (the same benches, one helper shared, decks byte-identical)
     - 27 min 42 s
     - 158 min 40 s + 3 min 15 s = 162 min
     - green, every figure the same as on 8256da1, ``make check`` 1658 s

Seconds summed over the runs of each bench in the channel's spec check. The before column is
the one CI recorded; the after column is read from the run folders of commit 8256da1 (first file
written to last file written, each run). Both are wall-clock times of runs that share 8 cores
with eight to ten others, so they run above the CPU that each run uses.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before
     - After
     - After / before
   * - channel_cal
     - 22
     - 4690 s
     - 4296 s
     - 92 %
   * - channel_tran
     - 4
     - 1803 s
     - 1267 s
     - 70 %
   * - stress
     - 7
     - 1646 s
     - 1369 s
     - 83 %
   * - decoder_cosim
     - 4
     - 543 s
     - 531 s
     - 98 %
   * - model_check
     - 4
     - 388 s
     - 469 s
     - 121 %
   * - decoder_flow
     - 1
     - 561 s
     - 521 s
     - 93 %
   * - wakeup (new)
     - 4
     - none
     - 51 s
     -
   * - channel_sp, iip3, bias_loop, power, decoder_tb
     - 11
     - not recorded apart
     - 204 s
     -

CPU of one run at tt, user plus system time of ``signoff sim signoff/tamebeam.toml BENCH
--corner tt --samples 0`` under ``/usr/bin/time``, before on the commit at the start of this
work (dc3ed8b) and after on this work, each with up to eight runs on the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - After / before
   * - channel_cal
     - 160.2 s
     - 128.8 s
     - 80 %
   * - channel_tran
     - 409.6 s
     - 293.0 s (before the pacing source; ss_hot 275.2 s and ss_cold 258.1 s with it)
     - 72 %
   * - stress, tt and its three crossings
     - 851.1 s
     - 863.8 s
     - 101 %
   * - decoder_cosim
     - 123.8 s
     - 103.9 s
     - 84 %
   * - model_check
     - 101.0 s
     - 113.8 s
     - 113 %

channel_cal takes 80 % of its CPU before this work with the enable's extra iterations in, and
channel_tran 63 % of what the present design costs with its former tone and steps (293 s against
467 s at tt). The enable added about a fifth of the Newton iterations of every
operating point, a 2 us wake-up wait to channel_tran and decoder_cosim, and 4 us of EN low and
wake-up to every stress run. The three attempts and what is left are in the design notes
("Channel benches at about nine tenths of their CPU time, not two fifths").

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of the spec check of commit 8256da1 against the spec check of ``signoff run
signoff/tamebeam.toml`` at the start of this work (commit dc3ed8b), row by row: the largest change
over the row's corners and samples. The design changed as well as the benches, so a row's
change is split where runs allow.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 44

   * - Row
     - Largest change
     - Of limit
     - Reason
   * - gain
     - -0.44 dB at tt (21.74 to 21.31 dB)
     - 4.4 %
     - The lna's sixth pass alone gives 21.44 dB (channel_cal at tt on commit 8d8aaf8), and the
       redrawn cells with the enable the remaining -0.13 dB.
   * - low_range
     - +0.76 dB at ff_cold (8.40 to 9.16 dB)
     - 7.6 %
     - Intended: the low range's share of the lna mirror is centred at ss_hot for the range step
       under mismatch (8.71 dB at tt on commit 8d8aaf8).
   * - low_range_mismatch
     - +1.21 dB on ss_hot sample 4 (6.17 to 7.38 dB)
     - 12 %
     - Intended, as above; the least sample is now 6.82 dB (sample 3), 0.82 dB above the floor.
       Four more draws read 7.39 to 7.60 dB (``signoff sim signoff/tamebeam.toml channel_cal
       --corner ss_hot --seed 11 --samples 4``).
   * - noise_figure
     - -0.007 dB at ff_cold
     - 0.1 %
     -
   * - phase_error, phase_error_typical
     - +0.12 deg at tt (0.45 to 0.58 deg)
     - 2.0 %, 4.1 %
     - The lna's sixth pass (0.60 deg at tt on commit 8d8aaf8): the calibration's worst state
       moves with the vectors it is given.
   * - gain_error
     - +0.011 dB at ff_cold (0.143 to 0.154 dB)
     - 1.1 %
     - The same calibration residue, with the lna change and the redraws; not split further.
   * - phase_error_mismatch, gain_error_mismatch, noise_figure_mismatch
     - -0.34 deg (tt, -40 C, sample 4), +0.057 dB (tt, 105 C, sample 3), -0.21 dB (ss_hot,
       sample 1)
     - 5.7 %, 5.7 %, 2.6 %
     - The lna's Q2 and Q7 are now fourteen instances instead of two, so each fixed seed draws a
       new set of mismatch values over the whole channel: every sample is a new draw.
   * - s11
     - -0.024 dB at ss_hot
     - 0.2 %
     -
   * - power
     - +2.36 mW at tt (71.08 to 73.43 mW)
     - 2.8 %
     - The lna's sixth pass (36.25 mA from VCC against 35.33 mA on commit 8d8aaf8 alone); the enable
       adds 0.02 mA.
   * - vce
     - +0.017 V at ss_cold (1.323 to 1.340 V)
     - 1.1 %
     - A new case: the largest VCE at ss_cold is now the modulator's QCII at 2802 ns, as EN rises
       after 2 us low.
   * - vce_fast_hot
     - -0.016 V (1.461 to 1.445 V)
     - 1.1 %
     - vecgen's cascode-gate divider now comes on through its header over about 100 ns, so QA2T
       no longer peaks on the power-up ramp; the largest is the lna's Q2 at 56 ns.
   * - lv_voltage, lv_voltage_fast_hot, vce_powerup
     - +0.0001 V, +0.0002 V, +0.001 V
     - under 0.1 %
     -
   * - bias_stability
     - +0.007 deg at ff_cold
     - under 0.1 %
     -
   * - function, function_typical
     - -0.48 dB at tt (20.90 to 20.41 dB), +0.15 deg at tt (0.08 to 0.23 deg)
     - 4.8 %, 2.5 %
     - The design: with the former tone and steps the present design reads 20.43 dB and 0.20 deg
       (channel_tran at tt), so the bench's change is -0.016 dB and +0.025 deg.
   * - model_agreement, phase_error_sweep
     - +0.002 deg at ss_hot, +0.004 deg at ff_cold
     - under 0.1 %
     -
   * - dac_settle
     - -0.013 ns at ss_cold
     - 0.1 %
     -
   * - iip3_low
     - +0.007 dB at tt
     - 0.1 %
     -
   * - decoder_bench, decoder_reset, decoder_route, decoder_slack
     - none, none, none, -0.0001 ns
     - none
     -
   * - decoder_checks
     - 891 to 1943
     - above the floor
     - The testbench's checks of enable and en_o.
   * - rollett
     - +2.1e9 at ff_cold (1.85e10 to 2.05e10)
     - (shown)
     - The factor of a reverse transfer near zero in simulation; it stays above 2.8e9.
   * - power_off, isolation, wakeup
     - new rows
     -
     - 2.45 mW at tt; 178 to 187 dB; 1382 to 1714 ns.
