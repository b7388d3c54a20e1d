tamebeam channel: wake-up from EN low, RF off
.include spice/tamebeam_channel.spice
.include bench/lib/next_stage.spice
.include bench/lib/references.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
xref ibias iref vcc vdd 0 bench_references

* quiet 50 Ohm source and pad
vrf emf 0 dc 0
rsrc emf rfin 50
xpad rfin 0 cparasitic c=40f

xdut rfin outp outn range en i0 i1 i2 i3 i4 ipol q0 q1 q2 q3 q4 qpol ibias iref vcc vdd 0 tamebeam_channel
xnext_p outp vcc 0 next_stage
xnext_n outn vcc 0 next_stage

* EN from the kit's buffer, low from the start and high at 100 ns with a 100 ps edge
vdrive_en drive_en 0 pwl(0 0 100n 0 100.1n {vdd_lv})
xbuffer_en en drive_en vdd 0 sg13g2_buf_1

* high range, both DACs at code 31
vrange range 0 dc {vdd_lv}
vi0 i0 0 dc {vdd_lv}
vi1 i1 0 dc {vdd_lv}
vi2 i2 0 dc {vdd_lv}
vi3 i3 0 dc {vdd_lv}
vi4 i4 0 dc {vdd_lv}
vipol ipol 0 dc 0
vq0 q0 0 dc {vdd_lv}
vq1 q1 0 dc {vdd_lv}
vq2 q2 0 dc {vdd_lv}
vq3 q3 0 dc {vdd_lv}
vq4 q4 0 dc {vdd_lv}
vqpol qpol 0 dc 0

* Tail currents as the drops across their emitter resistors, Q1 and Q2 as their coil currents.
* The run goes on well past the bound so that its last point is the settled value.
.options method=gear
.control
save v(xdut.tail_i) v(xdut.tail_q) v(xdut.xmodulator.degeneration_i1) v(xdut.xmodulator.degeneration_i2)
+ v(xdut.xmodulator.degeneration_q1) v(xdut.xmodulator.degeneration_q2)
+ l.xdut.xlna.xl1.l1#branch l.xdut.xlna.xl2.l1#branch
tran 1n 5u 0 10n
let drop_i = (v(xdut.xmodulator.degeneration_i1) + v(xdut.xmodulator.degeneration_i2))/2 - v(xdut.tail_i)
let drop_q = (v(xdut.xmodulator.degeneration_q1) + v(xdut.xmodulator.degeneration_q2))/2 - v(xdut.tail_q)
let q1_current = l.xdut.xlna.xl1.l1#branch
let q2_current = l.xdut.xlna.xl2.l1#branch
set wr_singlescale
wrdata wakeup.dat drop_i drop_q q1_current q2_current
.endc
.end
