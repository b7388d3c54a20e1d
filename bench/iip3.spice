tamebeam channel: two-tone IIP3 in the low range
.include spice/tamebeam_channel.spice
.include bench/lib/next_stage.spice
.include bench/lib/references.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
xref ibias iref vcc vdd 0 bench_references

* Two tones of -50 dBm available each from a 50 Ohm source (EMF 2 mV peak each). At -30 dBm the
* low range already expands and the third-order products no longer follow a 3:1 slope.
vtone1 emf1 0 sin(0 2m 24.0g)
vtone2 emf emf1 sin(0 2m 24.25g)
rsrc emf rfin 50
xpad rfin 0 cparasitic c=40f

xdut rfin outp outn range en i0 i1 i2 i3 i4 ipol q0 q1 q2 q3 q4 qpol ibias iref vcc vdd 0 tamebeam_channel
xnext_p outp vcc 0 next_stage
xnext_n outn vcc 0 next_stage

* enabled through the kit's buffer
xbuffer_en en vdd vdd 0 sg13g2_buf_1

* low range, I and Q at code 24
vrange range 0 dc 0
vi0 i0 0 dc 0
vi1 i1 0 dc 0
vi2 i2 0 dc 0
vi3 i3 0 dc {vdd_lv}
vi4 i4 0 dc {vdd_lv}
vipol ipol 0 dc 0
vq0 q0 0 dc 0
vq1 q1 0 dc 0
vq2 q2 0 dc 0
vq3 q3 0 dc {vdd_lv}
vq4 q4 0 dc {vdd_lv}
vqpol qpol 0 dc 0

* 4 ns holds whole cycles of both tones and both third-order products
.control
save v(outp) v(outn) v(emf) v(xdut.rfout) v(xdut.vip) v(xdut.vin)
tran 1.5p 7n 2.5n 1.5p
set wr_singlescale
wrdata iip3.dat v(outp) v(outn) v(xdut.rfout) v(xdut.vip) v(xdut.vin)
echo "input_dbm_per_tone = -50"
.endc
.end
