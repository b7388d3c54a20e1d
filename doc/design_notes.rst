Design notes
============

Each entry is a failure met while designing the first cut of the channel, with its cause and
the fix taken. Figures name the bench and corner that showed them.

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
