Design review
=============

The plan of the channel was reviewed before any design work, and a second review of the plan
added two cases later. Each finding below names the failing case, its severity, the fix taken (or
the reason for none) and the test or run that covers it. Figures come from
``signoff run signoff/tamebeam.toml`` on the schematic (every block on transistors, no layout
extracted) unless the cell names another bench; a corner range means the worst and best of tt,
ss_hot, ss_cold and ff_cold.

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

Run times
---------

Each bench run against its budget, from the full sign-off run on 8 cores with every run
sharing the machine (wall-clock seconds of one run, worst corner).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Budget
   * - channel_cal
     - 4 corners and 12 mismatch runs
     - 102 s
     - 120 s
   * - channel_tran
     - 4 corners
     - 201 s
     - 300 s
   * - stress
     - 4 corners and 2 at 2.625 V
     - 85 s
     - 120 s
   * - decoder_cosim
     - 4 corners
     - 50 s
     - 60 s
   * - iip3
     - tt
     - 24 s
     - 60 s
   * - channel_sp
     - 4 corners
     - 10 s
     - 60 s
   * - bias_loop
     - 4 corners
     - 4 s
     - 60 s
   * - power
     - tt
     - 2 s
     - 60 s

The whole sign-off run took 6 min 4 s of wall-clock time and 38.6 CPU-minutes. ``.ci/run`` on a
clean clone, with an empty HOME and 8 cores, took 6 min 12 s in all (369 s of it in ``make check``),
against an aim of 30 minutes and a limit of 120.
