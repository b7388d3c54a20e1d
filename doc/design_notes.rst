Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix taken.
Figures name the bench and corner that showed them. The entries from "lna, fifth pass" on were
met while closing the corners and drawing the core.

lna
---

Noise figure of 6.1 dB (lna_ac, tt)
   With Q1 at Nx=4 its base-resistance noise was as large as its collector shot noise. Q1 went
   to Nx=8 at the same 0.6 mA, which gave 4.1 dB.

Range step of only 4.7 to 5.6 dB (lna_ac, all corners)
   In the low range Q2's input resistance rises, so it loaded Q1's tank less and the common-base
   gain rose by 2 to 2.7 dB, eating the step. L2 alone could not fix it. Q2 is now fed through a
   small coupling capacitor (C5) with a shunt coil (L4) that also carries its bias, which makes the
   common-base gain almost independent of range. The step is 8.1 to 8.8 dB, and L4 replaced a
   1.9 kOhm bias resistor and its noise.

Tanks resonating at 28 to 29 GHz (lna_ac, tt)
   The first coil values were too small. L1 went from 400 to 700 pH and L3 from 400 to 550 pH.

Starved reference at ss_hot (lna_ac, ss_hot)
   With 2.5 um fingers the PMOS mirror needed 1.67 V of source-gate voltage, which left the VBN
   unit Q8 at 0.43 V collector-emitter. Fingers of 10 um and a collector resistor (R14) fixed it.

Range switch dropping too much at ss_hot (lna_ac, ss_hot)
   The 5 um range switch M5 pushed M4 to the edge of triode and the high-range Q2 current fell
   13 % short. M5 is now 40 um wide.

Three HBTs over 1.5 V at ff_cold (lna_ac, ff_cold)
   Q2, Q4 and Q8 reached 1.49 to 1.53 V. Q3's base had been VCC less Q1's PTAT current in a
   resistor, which drops too little in the cold. Q3's base now sits on a 0.86 VCC divider, Q4 has
   its own collector resistor (R13) and Q8 has R14.

Common-base gain over its 8 dB budget (lna_ac, every corner)
   Q1's common-base gain is 12.1 dB (high range) and 10.4 dB (low range) at tt, and up to 13.4 dB
   at ss_hot. Holding 8 dB would need a resistor across Q1's tank, whose noise raises the noise
   figure to about 6 dB. We kept the noise figure. The collector swing at -15 dBm in the low range
   is 0.19 V peak at tt and 0.23 V at ss_hot, under the 0.25 V of the level plan, but Q1's least
   collector-emitter voltage during that tone falls to about 0.53 V at ss_hot. This stays open
   until the stress bench shows it on the whole channel.

vecgen and outbuf
-----------------

A3 gain 8 dB low (vecgen_ac, tt)
   With A3 at Nx=1 and 1 mA, the internal emitter and base resistances roughly doubled 1/gm. A3
   now runs at Nx=4 and A1 and A2 at Nx=2.

A cascode alone did not protect the mirrors (vecgen_ac and outbuf_ac, references off)
   With no current, the hv NMOS cascode's source floated to within a subthreshold gate-source
   voltage of its gate, which left about 2 V across the mirror below. A 10 kOhm bleed from each
   cascode source to ground now pins that node at the gate less the gate-source voltage of about
   90 uA.

Body effect in the cascodes (vecgen_ac, ss_hot)
   The hv NMOS bulk is at ground with its source near 0.9 V, so the gate-source voltage reached
   1.2 to 1.3 V at ss_hot and left 0.27 V across the mirror at 40 um/mA with the gate at 0.78 VCC.
   The cascodes are now 160 um/mA with the gate at 0.87 VCC.

Cascode capacitance on the outputs (vecgen_ac, tt)
   The wide cascodes cost the followers about 1.6 dB. A series resistor to isolate them only made
   the load resistive. We kept the wide cascodes and raised the A1 and A2 loads from 75 to 110 Ohm.

A3 headroom (vecgen_ac, ss_hot)
   With A2 DC-coupled into A3, A3's collector-emitter voltage is VBE - I(R3 - RL2), which was 0.53
   to 0.57 V at ss_hot. A2's loads now hang 0.1 V below VCC.

Base filter drop (vecgen_ac, ss_hot)
   A 150 Ohm base filter dropped 7 mV at ss_hot. It is now 75 Ohm (3.6 mV).

Vector ratio moves over corners (vecgen_ac, all corners)
   The Q/I ratio is 0.15 dB at tt but runs from -2.1 dB (ff_cold) to +2.5 dB (ss_hot), and moves
   1.3 dB between ss_cold and ss_hot. A3 is undegenerated, so above its pole its gain follows the
   HBT's gm over C3, while A1's gain is a resistor ratio. Degenerating A3 and AC-coupling it from A2
   with its own bias is the next step. This is open.

lna, second pass
----------------

Four HBTs over 1.5 V with the references off (stress, ff_cold)
   Before the bias references start nothing carries current, so drops that need current vanish.
   The Q1 feed follower Q4 had its emitter at 0 V and its collector at VCC (2.62 V), the mirror
   unit Q8 was pulled near VCC through its collector resistor (2.50 V), Q2's collector floated up
   through Q3 (1.88 V), and Q3's base bypass lagged the VCC ramp (1.62 V). The feed follower is now
   an hv NMOS source follower with its drain on VCC, and the replica diode below it a matching hv
   NMOS. Q8 sits under an hv NMOS cascode whose gate is a tap of a VCC divider, with a bleed that
   sets its collector without VBN. Q3's base is a divider with two diodes at about VCC/2 + VBE, a
   bleed holds Q2's collector near VCC/2 without current, and the base bypass is split between VCC
   and ground in about the ratio of the DC level.

Channel noise figure of 9.4 dB at ss_hot (channel_cal, ss_hot)
   The blocks after the lna added as much noise as the lna itself. Q1 went to Nx=10 (0.80 mA at tt)
   with LE at 800 pH to re-centre the match. A larger output resistor across L3 (56 Ohm) gave 3 dB
   more gain but drove Q3 to 1.77 V and the vecgen's stages to 0.21 V on the -15 dBm low-range tone,
   so R6 stays at 39.5 Ohm.

vecgen, second pass
-------------------

Follower cascodes in triode (vecgen_ac, ss_hot)
   At ss_hot the Q followers' outputs sat at 1.18 V, which pushed their wide hv NMOS cascodes into
   triode, and the cascodes' gate capacitance then loaded the outputs. The followers lost 2.4 to
   2.8 dB and the Q followers' loss alone moved 0.58 dB with temperature, which was most of the
   ratio drift. The Q followers are now AC-coupled and all four share one bias, a 150 Ohm resistor
   isolates each cascode from its follower's emitter, and the followers are Nx=4. The follower loss
   is 1.2 to 2.1 dB and moves 0.06 to 0.1 dB.

Vector angle fell to 86 deg after A3 was degenerated (vecgen_ac, tt)
   A2 is now AC-coupled into A3, whose bases sit 0.26 V below VCC, and A3 has 15 Ohm of emitter
   degeneration. That took the lag out of the A2 output. A2's loads went to 100 Ohm (A1's are
   75 Ohm), which brings the angle to 94.4 deg at tt.

A3 tail mirror at 0.38 V at ss_hot (vecgen_ac, ss_hot)
   With A3's bases 0.45 V below VCC the tail cascode went into triode. The 0.26 V tap fixed it.

A series resistor at A3's base for extra lag (vecgen_ac, all corners)
   Its lag follows A3's input capacitance, so the ratio and angle drift got worse. Not used.

Input pairs under 0.6 V on the low-range tone (stress, every corner)
   QA1A, QA2A and QA3B fall to 0.42 V (ff_cold) and 0.53 to 0.54 V (tt) during the -15 dBm tone.
   The lna's low-range gain puts 0.37 V (tt) to 0.47 V (ff_cold) on the split node, about 6 dB more
   than the level plan, and the collector swings against the base. The stack leaves at most 1.3 V of
   DC collector-emitter voltage at ss_hot, so the vecgen cannot absorb it. This is open.

modulator, dac5 and bias
------------------------

Modulator gain of +0.3 dB (modulator_ac, tt)
   With Nx=1 lower pairs and 24 Ohm of degeneration the gain was +0.3 dB, because the HBT's own
   series resistance already degenerates the pair (a transconductance of only 46 % of I/VT at
   Nx=1 and 1 mA). The first cut went to Nx=2 with no added resistor (+3.7 dB). The second pass
   went to Nx=4 lower pairs with 870 fF coupling capacitors (the 200 fF ones lost about 3 dB against
   the pairs' input capacitance), 200 pH shunt-peaking coils in series with the 100 Ohm loads, and
   10 Ohm of emitter degeneration for linearity (+6.8 dB at tt, +5.8 dB at ss_hot).

Level-shift tail at 0.57 V at ss_hot (modulator_ac, ss_hot)
   The translator's high level was too low. It went from 0.69 VCC to 0.74 VCC with half the bleed.

Level shifter at power-up (modulator_ac, references off)
   An emitter-driven HBT level shifter would float a collector above 1.5 V at power-up, and 0 to
   1.2 V logic cannot drive an HBT pair sitting above a mirror. The polarity lines are driven by
   hv NMOS translators into an HBT current switch.

Quad collector-emitter voltage on the low-range tone (stress, ff at 105 C and 2.625 V)
   With 114 Ohm loads the larger output swing drove three quads to 0.573 V. The loads went back to
   100 Ohm and the peaking coils carry the gain. A lower pair at 0.587 V (ss_cold) was fixed with a
   shorter base-bias resistor and the degeneration.

DAC LSB spread of 4 % over corners (dac5_dc, all corners)
   A single-finger reference did not track the units. The units, the reference and the keep-alive
   now use matching 1 um x 2 um fingers, which holds the ratio within 0.4 %. The unit output
   conductance still costs 4 % of full scale between a 0.45 V and a 0.3 V tail with l = 2 um; a
   cascode would remove it and was not added.

Beta-helper follower at 1.83 V with the references off (stress, ff_cold)
   The follower QF had its collector on a fixed 0.92 VCC divider, while VBN sits at only 0.45 to
   0.68 V before the references start. The follower is now an hv NMOS with its drain on VCC. VBN is
   still set by QR, so its level is unchanged, but the IBIAS pin now sits at VBN + VGS (1.93 V at
   tt, 2.05 V at ss_cold), which leaves about 0.33 V for the reference at ss_cold.

Slow bias start-up (stress, tt)
   VBN reached its level about 230 ns after the references started, because IBIAS charged the
   2.4 pF compensation capacitor. With the MOS follower a 0.6 pF capacitor keeps 79 to 82 deg of
   phase margin, and VBN settles to 95 % in 52 to 94 ns.

Bench pitfalls (modulator_ac, dac5_dc)
   A polarity step did not flip because the deck read the logic level from the AC plot, where it is
   0; the level is now saved after the operating point. A per-code loop lost its vectors at each new
   operating point and was replaced by a DC sweep of a code voltage.

lna, third pass
---------------

Q3 at 1.62 V on the -15 dBm low-range tone (stress, ff_cold)
   The tone put about 0.22 V on Q2's base through Q1's common-base gain, and Q2's base is fed from a
   stiff replica with no DC degeneration, so the tone pumped Q2's mean current from 0.8 to 6.7 mA.
   The low range expanded by about 5 dB and RFOUT swung 0.40 V. Q2's emitter now returns through L2
   to a node held by a 75 Ohm resistor bypassed at RF by a large MIM capacitor, with ten times that
   resistor in the replica's emitter so the mirror ratio holds, and L2 went to 55 pH. The mean
   current on the tone is about 2.0 mA and RFOUT swings 0.14 V. The block bench now drives the real
   vecgen, modulator and outbuf, because the 60 fF stand-in had hidden the swing.

Q2 at 1.52 V on the power-up ramp (stress, 2.625 V and 105 C)
   The bleed that holds Q2's collector left Q3's VBE low while Q2 was off (1.47 V at DC), and the
   split base bypass overshot by about 40 mV at the end of the ramp. The bleed now carries about
   0.17 mA and the bypass to ground is larger. Q2 peaks at 1.44 V.

calibration
-----------

Range step moved with the calibration's radius (channel_cal, ff_cold)
   Each range was calibrated on its own, and the search picked the radius that minimised its worst
   state. At ff_cold the high range landed on a smaller circle than the low range, which took 2 dB
   off the range step (6.79 dB against 8.86 dB with nearly the same RF path). The ranges are now
   solved on one radius, taken as the same share of each range's weaker vector, and among shares of
   equal accuracy the largest is taken. The range step is then the RF path's own.

lna, fourth pass
----------------

Low-range IIP3 set by Q2 (iip3, tt)
   Two tones at -50 dBm a tone, read at each node and referred to RFIN, give -19.1 dBm at Q1's
   collector, -16.5 dBm across Q2's base and emitter, -21.2 dBm at Q2's collector and -21.85 dBm at
   RFOUT, so Q2 sets the low range's linearity. In the low range it runs at 0.75 mA with only the
   55 pH coil in its emitter, and a bare junction's intercept is near 73 mV. One attempt set the
   range step with Q2's emitter degeneration instead of its current: Q2 at 3.0 mA in both ranges, a
   38 Ohm emitter resistor that an hv NMOS bypasses in the high range only, and L2 at 32 pH. It
   raised the intercept to RFOUT to -7.05 dBm and the channel's to -16.2 dBm, and held gain, range
   step, noise figure and S11 at ss_hot and ff_cold. It failed the stress tone at ss_hot, because
   the linear low range passes the whole -15 dBm swing: the vecgen's A3 fell to 0.566 V and the
   lna's Q3 reached 1.52 V (2.625 V, 105 C). Q2 at 1.5 mA with 20 Ohm in the low range did not
   recover the vecgen's headroom, so the attempt was taken back. It can return once the vecgen's
   input stages have headroom for the full swing.

Q8 18 mV under 1.5 V while the references start (stress, ff_cold)
   With Q8 off, only its bleed current runs through the cascode M14, whose source then rises to its
   gate less a subthreshold drop. M14's gate now comes from Q3's base node, about 60 mV lower. Q8
   peaks at 1.42 V at ff_cold and keeps 0.67 V in operation at ss_hot.

benches
-------

channel_tran over its run budget (signoff run, every corner)
   With the tone on for 3.9 ns a state at 24 points a cycle, channel_tran took 294 to 320 s a run
   on a loaded machine against a budget of 300 s, and stress took 123 to 153 s against 120 s. The
   tone windows are now 2.6 ns (channel_tran, 24 cycles read) and 2.5 ns (stress) at 20 points a
   cycle, with larger steps between them. channel_tran reads 0.36 deg at tt as before and takes
   201 s at most.

iip3 read 3 dB high (iip3, tt)
   At -30 dBm a tone the low range already expands, and the third-order products did not follow a
   3:1 slope (-19.5 dBm at -30 dBm, -22.3 dBm at -40 dBm, -22.7 dBm at -50 and -60 dBm). The bench
   now drives -50 dBm a tone.

The stress bench read garbage before the bias had started (stress, tt)
   The first sequence stepped the codes 40 ns after the references started, while VBN was still
   at 0.4 V, so every figure came from an unbiased channel. The codes now step at 600 ns.

lna, fifth pass
---------------

Noise figure and gain moved with mismatch (own AC and noise deck, ss_hot, 24 seeds)
   With codes 31/31 in the high range, 24 mismatch draws at ss_hot gave a noise figure of 5.76 to
   7.36 dB and a gain to RFOUT of 17.0 to 19.7 dB, and the two moved together. Printing each HBT's
   collector current showed Q1 running from 0.64 to 1.14 mA (0.95 mA nominal). The kit draws the
   area of every npn13G2 instance with 10 % sigma whatever its Nx, so a single Q1 biased from a
   single replica Q6 moved by about 13 % (one sigma). A first attempt put about 100 mV of emitter
   degeneration under Q1 (a bypassed resistor under LE). It lifted RFIN to 83 mV, and the 50 Ohm
   source then carried 1.7 mA of Q1's current, so it was dropped. Q1 is now ten Nx=1 instances
   and its replica five, each at Q1's unit current, with M2, M13, R4, R5 and R12 scaled for the
   replica's larger share. The same 24 draws give 5.80 to 6.43 dB and a gain spread of 0.24 dB
   (sigma), against 0.63 dB before. With the drawn core, the worst state's noise figure at ss_hot
   reads 6.73 to 7.21 dB on the six fixed seeds of ``signoff run signoff/tamebeam.toml`` and 6.98
   to 7.18 dB on six more (``signoff sim signoff/tamebeam.toml channel_cal --corner ss_hot
   --seed 11``), against the 8 dB limit and 6.93 dB without mismatch.

Range inverter 70 mV over its rail (own transient deck, ff_cold)
   Driven by the kit's sg13g2_buf_1, whose edge is a few tens of picoseconds, the 2 um / 1 um
   range inverter's output was kicked to 1.33 V and -0.06 V through its gate-drain capacitance,
   past the 1.32 V limit of the lv devices. RANGE, the DAC bits and the polarity inputs now enter
   through 20 kOhm of rppd, which slows the edge to about 0.2 ns. The kick is then about 10 mV.

stress read the DAC inverters 70 mV high (stress, ff_cold)
   With steps of up to 1 ns between the tone windows, trapezoidal integration rang from point to
   point after each logic edge (1.324 V, then 1.236 V, then 1.270 V on bit_true3). A run with
   0.05 ns steps or with gear integration read 1.268 V. The bench now uses gear. At ff, 105 C
   and 2.625 V the code step now and then stops with a timestep too small in the bias cell, after
   a NaN in the HBT's temperature limiting, and whether it does turns on details as small as the
   stop time. reltol=1e-4 carried every such run through but makes stress 1.8 times slower, so the
   bench repeats only a run that stops that way, with reltol=1e-4, and prints that it did.

Channel runs 2.5 times slower with the drawn core (signoff run signoff/tamebeam.toml)
   With both cells extracted the whole run took 40 minutes on 7 cores (channel_cal 237 to 511 s a
   run, channel_tran about 740 s, stress about 460 s). Three causes were found. The first vecgen
   drawing extracted to 326 MOS fingers, now 42. stress carried reltol=1e-4, now dropped. The
   extraction gives each rppd body a net of its own, tied to ground through 1e15 Ohm, and those
   80 nearly floating nodes slowed every run by 1.6 to 1.9 times (stress 353 s against 221 s,
   calibration 161 s against 94 s, with three runs sharing the machine). The configuration now
   sets rshunt=1e12, which moved the calibration data by 5 ppm. The whole run then took 18 minutes
   for its rows.

decoder_cosim read 40 ns on the code-1 steps (decoder_cosim, tt)
   Reading each tail on its own, as the drop across its two 10 Ohm emitter resistors, the steps to
   code 1 and 2 took 40 ns to come within 1 %. The drop alternated by 8 uV from one time point to
   the next (trapezoidal ringing), which is 2 % of a code-1 tail. With gear the slowest step
   settles in 1.45 ns.

decoder_cosim stopped after coarse steps (decoder_cosim, tt)
   With a step limit of 10 or 20 ns across the wake-up wait, the run stopped with "timestep too
   small" at the first code change after it. d_cosim runs the decoder only once ngspice has
   accepted a step. When that step has passed the clock edge by more than the decoder's 1 ns output
   delay, d_cosim cuts it back to a third of a nanosecond after the edge, and after a long step the
   run did not recover. With 5 ns steps, 28 of the 31 code changes were cut back and the run got
   through. The stimulus now comes with a flat PWL source whose breakpoints sit 1 ns and 0.5 ns
   ahead of each clock edge that can move the decoder's outputs, so the step across the edge is a
   few tenths of a nanosecond and none is cut back.

A looser trtol stopped decoder_cosim at ss (decoder_cosim, ss_hot, and ss at 100 and 110 C)
   ngspice lowers trtol from 7 to 1 when XSPICE devices are in the circuit. Set back to 7, it
   halved the steps at each code change and ran at tt and ff_cold, but at ss_hot the run stopped
   with "timestep too small" in the bias cell's HBTs within 2 ns of the first code change, as
   stress does now and then at ff, 105 C and 2.625 V. A trtol of 5 failed the same way. A trtol of
   3 ran at the four corners and at ff, 105 C and 2.625 V, but failed at ss and 2.375 V with 100 C
   and with 110 C. The bench keeps trtol at 1, which ran at all of these.

decoder_cosim at 84 % of its CPU time (decoder_cosim, tt and ss_hot)
   The aim was 40 %. Steps of up to 20 ns now carry the reset, the table load, the 2 us wake-up
   wait and the quiet part of each state, but the code changes take nearly all of the run. Each
   needs about 150 time points, set by the truncation error of the DAC's bit inverters and the
   standard-cell buffers, whose edges last a few picoseconds. With the wait added, the run takes
   82.7 s of CPU at tt and 93.1 s at ss_hot, against 98.1 s and 109.3 s before, and the slowest step
   settles in 1.846 ns at tt as before and in 2.121 ns at ss_hot against 2.123 ns (``signoff sim
   signoff/tamebeam.toml decoder_cosim``, both versions run side by side).

outbuf mirror at 1.496 V while the references start (stress, ff, 105 C, 2.625 V)
   Before VBN rises, the cascode's source sits at its gate less the gate-source voltage of the
   bleed current, which is smallest in fast silicon at 105 C. The cascode gate went from 0.875 to
   0.86 of VCC and the bleed from about 0.15 to 0.3 mA. outbuf_ac reads 1.437 V with the
   references off at that crossing, and the mirror keeps 0.64 V in operation at ss_hot.

modulator, second pass
----------------------

Drawn modulator 1.75 dB under its schematic (signoff run signoff/modulator.toml, ss_hot)
   The first drawing read 4.33 dB against 6.08 dB, with 15 deg more lag at code 31. Without its
   wiring capacitors the extracted netlist gave the schematic's figure exactly, so the whole loss
   was wiring. OUTP and OUTN ran 0.6 um apart for 70 um, and their 4.6 fF of coupling, which the
   differential gain sees on both sides, cost 0.75 dB on its own. The output lines now run 3.8 um
   apart on Metal5, the quad base jogs step sideways before they pass the emitter risers, and the
   switch drive lines no longer run under the outputs. The extracted cell reads 4.83 dB at ss_hot
   and 5.91 dB at tt. Of the 1.25 dB still lost at ss_hot, the outputs' 12 fF to GND and 1.4 fF of
   coupling take 0.86 dB, the quad emitters 0.17 dB and the lower-pair bases 0.12 dB.

Level-shifter switch at 2.3 V during a polarity change (stress, ff_cold)
   The stress bench had held both polarities at 0. Once it toggled them, the level shifter's off
   switch reached 2.26 V VCE. The hv NMOS pulls the new low drive line down in about 0.3 ns, but
   the new high line rises through its 30 kOhm pull-up in about 2 ns, so for a while both switch
   bases sit low and the tail pulls shift_i to 50 mV. Each switch pair now has two clamp HBTs
   whose bases sit on a divider at 0.69 of VCC, about 0.12 V under the high drive level. They
   carry a few percent of the tail in operation and hold shift_i near 0.95 V in the gap, which
   leaves 1.35 V on the switch (own transient deck, ff_cold, 10 ps steps).

vecgen layout, second cut
-------------------------

326 MOS devices in the extracted vecgen (every bench that includes the drawn cell)
   Magic extracts each finger of an nmosHV as its own device, and the cascodes had 64 fingers
   (MA1T, MA2T, MA3T), 32 (MS1 to MS4) and 6 (MB1). They only hold the mirrors' collectors at DC,
   so their finger width and gate resistance do not matter at 24 GHz. They are now drawn with
   40 um fingers (ng = 8 and ng = 4) and MB1 with two 16 um fingers, at the same total width and
   l = 0.45 um, turned along their rows, and the schematic carries the same ng. The extraction
   holds 42 MOS devices. The block bench's four corners took 24 s instead of 53 s on two cores.

Q vector 3.3 dB under its schematic (vecgen_ac, tt)
   The first drawing read -3.18 dB on the Q vector against +0.12 dB, and a ratio of +1.96 dB
   against -0.52 dB. With its wiring capacitors removed the extracted netlist gave the schematic's
   figures back, so the loss was wiring, spread over the A2 outputs, the A3 bases, the A3 outputs
   and the Q follower bases at 0.6 to 0.9 dB each. A3's outputs ran about 70 um to the follower
   bases, because the 53 um wide cascodes set the column pitch. Closing the columns up and
   putting the couplings in a row above A3 and the Q followers gave -2.41 dB, since the collectors
   still reached their plates on lanes of 33 to 59 um.

   The Q path is now a stack on one axis: A2 over its own tail, then the A2 to A3 couplings, A3,
   the A3 to follower couplings and the Q followers, with the A3 tail and the follower sinks in
   columns of their own. Each collector rises a few um into its bottom plate, and each base comes
   down onto its top plate. The bottom plate, with about 2 fF (10 um) to 3.4 fF (14.14 um) to the
   substrate, is on the lower-impedance side of CA3C1/2 (A2 outputs), CQC1/2 (A3 outputs) and CIN
   (IN), so their terminal order in the schematic is swapped. A Q follower base costs about
   0.1 dB per fF and an A3 output about 0.06 dB, which is why the plate sits on the A3 side.
   The collector jumpers are 1.5 um wide at the inner side, which takes the collector-emitter
   coupling from 1.3 fF to 0.9 fF.

   =======  ============  =============  =============  =============
   corner   angle (deg)   I gain (dB)    Q gain (dB)    ratio (dB)
   =======  ============  =============  =============  =============
   tt       96.7 (93.8)   -0.98 (-0.41)  -1.77 (+0.13)  +0.79 (-0.54)
   ss_hot   101.6 (99.1)  -1.17 (-0.56)  -3.59 (-1.73)  +2.42 (+1.17)
   ss_cold  99.9 (97.2)   -0.87 (-0.28)  -2.89 (-1.01)  +2.02 (+0.73)
   ff_cold  91.3 (87.9)   -0.76 (-0.22)  +0.12 (+2.04)  -0.87 (-2.26)
   =======  ============  =============  =============  =============

   The table gives the extracted cell with the schematic in parentheses. The Q vector is still
   1.9 dB under its schematic at every corner. Of that, at tt, the capacitance to ground of the A3
   outputs takes 0.40 dB, the follower bases 0.35 dB, the A2 outputs 0.25 dB, the A3 bases 0.24 dB
   and the split node 0.19 dB (on both vectors). The bottom plates hold about 3.4 fF of the A2
   outputs' 5.5 fF to ground and about 2.1 fF of the A3 outputs' 6.0 fF. The ratio stays above +1.5 dB at ss_hot and ss_cold. This is open. The schematic
   already spans -2.26 to +1.17 dB over the corners, so no wiring change alone holds +-1.5 dB at
   ss_hot and ff_cold together.

Low-range linearity
-------------------

The first attempt is under "lna, fourth pass". Two tones at -50 dBm a tone on the extracted core
now give -23.4 dBm up to RFOUT, -23.8 dBm up to the vecgen's I output and -24.2 dBm at the
channel output (iip3, tt), so the lna still sets the low range's intercept.

Second attempt, an attenuator ahead of Q2 (own netlist copy; lna_ac, iip3 and stress)
   Q2 stayed at 3.0 mA in both ranges (M5 always on) and the range step came from a shunt on
   Q2's base that RANGE switches in: 1.35 pF of cap_cmim, 13 Ohm of rppd and an 80 um hv NMOS
   gated from the level shifter's switch_gate. The range step was 8.8 dB and the intercept rose to
   -11.1 dBm at RFOUT, -14.2 dBm at the I output and -17.3 dBm at the channel (tt). It failed the
   stress tone. The shunt loads Q1's tank through C5 and detunes it, so the common-base gain went
   from 14.7 to 18.4 dB, and at ff_cold the -15 dBm tone drove Q1 to 1.53 V and 0.24 V. With L1
   cut from 700 to 500 pH to re-centre the tank, the two ranges detuned the tank differently
   (common-base gain 12.6 dB high, 17.1 dB low) and the range step fell to 4.6 dB. The change was
   taken back. Referred to RFIN, the second attempt's intercepts split into -11.1 dBm for the lna,
   -11.2 dBm for the vecgen and -14.3 dBm for the modulator and outbuf together.

Third attempt, by analysis: the modulator's swing
   With the lna and the vecgen made ideal, the modulator and outbuf alone hold the channel at
   -14.3 dBm. At -8 dBm the available input is 0.126 V peak, and with the low range's 13.8 dB of
   gain (channel_cal, tt) the output intercept must be 0.61 V peak across OUTP and OUTN. Each
   Gilbert cell can swing at most its tail current times its load, 2 mA into about 100 Ohm, or
   0.2 V peak differential, and a calibrated state never uses more than the weaker vector at full
   code. A degenerated pair's intercept lies two to three times above that clipping level, so
   the modulator sits 6 dB short, as the simulation shows. Three ways out were weighed:

   - Tails of 5 to 6 mA at the same loads add about 18 mW (two tails, 3.5 mA more each, at
     2.5 V), so power reaches about 89 mW at tt against the specification's 85 mW. The shared
     loads would also drop twice the voltage and take the quad headroom of the level plan.
   - Removing 6 dB of gain ahead of the modulator would have to come out of the lna, whose gain
     holds the noise figure at 6.9 dB at ss_hot against the 8 dB limit.
   - The range step cannot take the gain out of the low range alone, because it is bounded to
     6 to 10 dB and already spans 6.9 to 8.4 dB over the corners.

   So the -8 dBm target is out of reach with this architecture within the power, noise figure
   and range rows. The lna stays as it was before the second attempt, and the stretch row stays
   printed as missed with its figure of -24.2 dBm at tt on the extracted core.

lna, sixth pass
---------------

Range step 0.17 dB above its floor on one mismatch sample (channel_cal, ss_hot, sample 4)
   The step at ss_hot was 6.95 dB without mismatch and 6.17 to 7.45 dB over the six samples. The
   low range's Q2 current is mirrored from Q7, and each npn13G2 instance draws its own area with
   10 % sigma whatever its Nx, so a single Nx=10 Q2 against a single Q7 set the ratio to about
   14 % (one sigma). Sample 4 had Q2 at +8.5 % and Q7 at -8.6 %, and those two draws alone, put
   on the unmatched channel, moved the step by -0.56 dB. The low range is the sensitive one,
   because its Q7 drop across R19 is only about 80 mV against 310 mV in the high range. With
   each device moved by one sigma on its own, the step moved by -0.44 dB for Q2, +0.20 dB for
   Q7, -0.04 dB for each Q1 unit, +0.07 dB for Q3, -0.07 dB for Q8 and +0.05 dB for the bias
   cell's QR, and by 0.015 dB or less for each MOS of the lna's mirror. Q2 is now ten Nx=1 units
   and Q7 four Nx=1 units at the same unit current (M3 and M4 four times as wide, R19 four
   times as wide), which brought the step's spread over 16 draws from 0.45 to 0.36 dB. The
   low-range share of the mirror went from 30/120 to 108.8/476, which centres the step at
   7.52 dB at ss_hot (channel_cal), 8.71 dB at tt, 7.72 dB at ss_cold and 9.15 dB at ff_cold
   (own AC deck on the same netlist, one state a vector). Over 24 draws at ss_hot (seeds 1 to
   24, own AC deck) the step ran from 7.03 to 8.21 dB, mean 7.54 dB and sigma 0.33 dB, so the
   least keeps 1.03 dB to the floor. The four Q7 units cost 0.9 mA more in the high range
   (power at tt 73.4 mW against 71.1 mW).

decoder
-------

Flow over its 15-minute budget with the platform's tracks (OpenROAD flow by hand, 2 cores)
   A run with the platform's own routing tracks and its global-routing layer adjustment of
   0.05 took 1087 s, of which global routing took 252 s and detailed routing 725 s, starting
   from 1366 violations. Those tracks miss the cells' grid. The flow therefore makes its tracks at
   0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the site width and the row pitch, with
   an adjustment of 0.3. Global routing then takes 59 s, detailed routing starts from 709
   violations and ends clean, and the whole flow takes 491 s (552 s with the timing at both
   corners, ``signoff sim signoff/tamebeam.toml decoder_flow``).

model
-----

Quad transit time fitted below zero (model_check, tt)
   Fitted freely, each Gilbert cell took a transit time of -1.2 ps. The lag at codes 1 to 3 grows
   faster than one pole whose frequency follows the tail current, and the fit traded the high
   codes for them. A negative transit time turns the pole into a lead at full scale and has no
   physical meaning, so the fit now keeps it at zero or above. It lands on zero at every corner,
   and the cell's contribution is then off by at most 1.9 % of full scale, at codes 1 to 3, where
   the lower pair's own input pole adds lag the model leaves out. That moves a state by well under
   a degree (phase_diff_deg 0.43 to 0.51 deg over the corners).

Vectors move with the modulator's codes (model_check, tt)
   The I vector at the modulator's inputs is 3.5 deg and 2.4 % away from its code-31 value at code
   0, because the lower pair's input capacitance follows the tail current. The model keeps each
   vector fixed, so each cell's contribution at every code is taken against its vector at code 31,
   which puts the loading into the cell's curve, where the fit follows it.

model_check at 144 s at ss_hot (model_check, ss_hot)
   Nearly all of the run went into operating points, one for every code change. The Newton attempt
   from the junction guess failed on the channel every time before gmin stepping took over, and at
   105 C each gmin step spent up to 50 iterations before it gave up. The bench now goes straight to
   gmin stepping with at most 20 iterations a step, which moved the transfers by under 1 ppm. Three
   block codes a cell (2, 8 and 31) fit the cells as well as four did, and the DAC deck runs beside
   the channel deck. The run takes 78 to 87 s at the four corners.

A reference that loses its PTAT slope did not fail phase_error_sweep (model_check, tt and ss)
   As a candidate for the model's planted fault, the VBN reference resistor RR was drawn in rhigh
   (-2300 ppm/K) at its 27 C value, so the RF mirror currents lost their PTAT slope. The Q/I ratio
   then moved with A3's gm, but phase_rms_sweep_deg only rose from 1.1 deg to 3.45 deg (tt) and
   3.52 deg (ss_hot, ss_cold). The DAC currents reach both Gilbert cells alike, and the tt model with
   its DAC currents held constant over temperature read only 2.2 deg, because the phase against
   code barely changes between the codes the states use. The planted fault is therefore a width
   slip on the MSB switch of dac5, which makes the DAC's weights themselves move with temperature
   and supply (8.67 deg at ss_hot and ss_cold).

channel enable
--------------

hv NMOS footers on the 1.2 V enable too weak (own DC deck, every corner)
   A footer under a bias divider has to pass up to 0.7 mA with a few tens of ohms across it. With
   its gate at VDD an sg13_hv_nmos reads 4.9 kOhm um in triode at tt and 8.6 kOhm um at ss_hot, and
   a 10 um device saturated at about 0.5 mA. With the gate at VCC it reads 1.8 kOhm um at tt and
   2.7 kOhm um at ss_hot. The bias cell therefore shifts the enable to VCC (ENABLE and ENABLE_BAR),
   and every switch in the RF cells is an hv device on those lines.

Level-shift switches at 1.46 V with only the quad-line footers open (own DC deck, ff_cold)
   Cutting the quad-line pull-downs leaves each quad line at VCC less its bleed drop, 2.54 V at
   2.625 V, while shift_i sits a cold VBE under the 0.74 VCC drive lines. QSIP and QSII read
   1.464 V. Lowering the drive lines instead would put QTI over 1.5 V at 105 C, because the two
   share the line voltage with one VBE between them. RVL now ends on its own footer with RVX below
   it, so while off switch_reference rises from 0.69 to 0.77 of VCC and the clamps lift shift_i:
   1.379 V on the switches at ff_cold and 1.385 V on QTI at ff, 105 C and 2.625 V.

Quad lines outran the clamp reference at EN's falling edge (own transient deck, ff_cold)
   When the footer opens, the quad lines reach VCC in about 1.5 ns through their 1.5 kOhm pull-ups,
   while switch_reference takes about 5 ns to rise through its 36 kOhm. QSIP read 1.459 V for that
   moment. A 12 um cmim on each footer (CFI, CFQ) holds the lines until the reference is up, and
   the worst switch reads 1.386 V through both edges. Larger caps slowed the lines' fall at the
   rising edge instead (1.392 V with 16 um, 1.403 V with 25 um).

vecgen mirrors at 1.47 V just after EN rose (own transient deck, ff, 105 C, 2.625 V)
   The divider header came on within nanoseconds, so for the 100 ns or so until VBN returned, the
   cascodes held the idle mirrors in the state met before the references start, for longer than on
   the power-up ramp. QA1T and QA2T read 1.470 V, against 1.461 V on the ramp before the enable.
   ENABLE_BAR now falls through a 0.5 by 20 um hv NMOS, so the headers come on over about 100 ns,
   and the mirrors read 1.415 V (outbuf's 1.406 V).

Internal enable net shorted to the ENABLE_BAR port (own DC deck, ff_cold)
   The first bias schematic named an internal VDD net enable_bar beside the port ENABLE_BAR. SPICE
   does not tell case apart, so two inverters drove one node, and the operating point at ff_cold
   settled with ENABLE at 0.96 V and ENABLE_BAR at 0.62 V. The internal nets are now enable_in,
   core_off and level_bar.

vecgen header too far from an n-well tie (signoff run signoff/vecgen.toml, DRC LU.a)
   The header's 20 um fingers had one ntap over their source end, 21 um from the far end of the p+.
   A second ntap runs along the device's left side and joins the source strap.

New guard rings on ground through the substrate only (signoff run signoff/modulator.toml, LVS)
   The rings of MFI, MFQ and MFR reached the rest of GND only through the substrate. MFI's and
   MFQ's rings drop to the ground track, and MFR's ring joins MFQ's below it.

RVX folded differently in the schematic and the layout (signoff run signoff/modulator.toml, LVS)
   The schematic held 26.19 um stripes with 5 bends, the script drew 12.9 um stripes with 11 bends
   to fit over the clamp divider, and LVS compares the folded length. The schematic carries the
   drawn l and b (the off-state reference ratio moves from 0.771 to 0.773).

The enable logic added a fifth of the operating-point iterations (channel_cal's calibration deck, tt)
   The calibration deck of channel_cal took 25213 Newton iterations against 20805 before the enable
   (84 to 99 s against 58 to 60 s of ngspice time, on a loaded machine). Tying ENABLE and
   ENABLE_BAR to the rails inside the bias cell gave 16390, and the level shifter, the ENABLE
   inverter and the footers each added about a third of the difference. Replacing the first
   cross-coupled level shifter by a resistor-loaded one removed three MOS devices and left the count
   unchanged (25527). This is not fixed here. Each operating point of the deck falls back to gmin
   stepping, in which the switching nodes take extra steps, so the bench's operating-point options
   are the place to recover it.

benches, second pass
--------------------

model_check stopped on the bias cell's new ports (clean-clone CI, faults check)
   The enable gave the bias cell the ports EN, ENABLE, ENABLE_BAR and VDD. Every deck that
   instantiates the channel followed, but model_check's DAC deck instantiates the bias cell on its
   own and kept the old six ports, so ngspice stopped with "Too few parameters for subcircuit type
   bias" and model_check gave no figure at any corner. CI failed after 2028 s, and the faults
   check reported that phase_error_sweep failed without the DAC fault too. The deck now ties EN to
   VDD and names the two enable lines (model_check, tt: phase_diff_deg 0.426 deg,
   phase_rms_sweep_deg 1.117 deg, as before the enable).

One gmin-step cap for every temperature (channel_cal, tt, ss_hot and ff_cold)
   With the enable in, a cap of 35 iterations a gmin step at 27 C was no longer the best. Over the
   first twelve operating points of each calibration deck, a cap of 20 took 3599 Newton
   iterations against 4403 at tt, 1847 against 2934 at ss_hot and 2557 against 3052 at ff_cold,
   and the judging decks at -40 and 105 C already used 20. The benches now use 20 everywhere; the
   transfers moved by at most 1.3 ppm. channel_cal took 129 s of CPU at tt and 137 s at ss_hot
   against 146 s and 158 s (``signoff sim signoff/tamebeam.toml channel_cal --corner tt`` and
   ``--corner ss_hot``, three runs on the machine).

channel_tran stopped with a time reversal in the Icarus shim (clean-clone CI, ss_hot and ss_cold)
   With steps of up to 2 ns and the 2 us wake-up wait, the ss_hot and ss_cold runs stopped at a
   clock edge that changes the state (2.485 us and 2.445 us): the step that crossed the edge was cut
   back after the decoder had already moved on. tt and ff_cold ran. The deck now carries the
   pacing source of decoder_cosim, whose breakpoints sit 1 ns and 0.5 ns ahead of each edge that
   can move the decoder's outputs, and both corners run (channel_tran, ss_hot: 16.61 dB,
   0.694 deg; ss_cold: 18.18 dB, 0.427 deg).

Channel benches at about nine tenths of their CPU time, not two fifths (clean-clone CI)
   The aim was a clean-clone ``.ci/run`` of at most 90 CPU-minutes with the enable in. It took
   156 CPU-minutes (commit 8256da1, 26 min 25 s on 8 cores), against 172 before. Each of three
   attempts is kept here.

   First, the operating points. A channel_cal run solves about 110 of them, one for every code
   change, each from ngspice's junction guess: the direct Newton attempt ends in NaN in the bias
   cell's reference diode XQD (its self-heating node) and falls back to gmin stepping, 230 to 400
   Newton iterations at about 4 ms each (219 PSP MOS, 104 HBTs and 122 rppd; the PSP evaluation is
   the largest part of a load). With the benches going straight to gmin stepping, at most 20
   iterations a step, a tt run takes 129 s of CPU against 160 s for the design and bench before
   this work (``signoff sim signoff/tamebeam.toml channel_cal --corner tt``), although the enable
   added about a fifth of the iterations.

   Second, warm starts, which would have cut each point to a few iterations. A .nodeset of every
   node from the solved point still fell back to gmin stepping and made each iteration ten times
   slower (one point 20.1 s against 1.9 s); nodesets on the two reference pins, or on the 26 nodes
   of the bias cell, left the count unchanged (436 and 431 iterations against 431). Source
   stepping and the older gmin stepping failed outright in XQD. ngspice solves the point again
   before every AC or noise analysis, so an operating point cannot be carried from one code to
   the next.

   Third, the transients. In stress 77 % of the time points fall in the two 2.5 ns tone windows,
   where the truncation error holds the steps near 0.6 ps; in channel_tran 81 % fall in the four
   1.7 ns windows, at about 0.67 ps with trtol at 1, which ngspice sets whenever XSPICE devices are
   in the circuit (a looser trtol stopped decoder_cosim at ss, see above). The envelope source and
   5 ns steps of stress, the shorter reading of channel_tran and the coarse, paced steps of
   decoder_cosim paid for the 4 us of EN low and wake-up in stress and the 2 us wake-up wait in
   the two cosimulations, and little more: on one run at tt, channel_tran takes 293 s of CPU against
   467 s with its former tone and steps on the same design (``signoff sim ... channel_tran --corner
   tt``), and stress 864 s for its four runs against 851 s before the enable.

   What is left would change an analysis: a calibration that measures fewer codes, one
   calibration shared by the -40 C and 105 C runs of each mismatch sample, or shorter tone
   windows. The CPU aim stays open.
