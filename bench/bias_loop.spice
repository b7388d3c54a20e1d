tamebeam bias: phase margin of the VBN beta-helper loop, loaded by the channel
.include spice/tamebeam_channel.spice
.include bench/lib/next_stage.spice
.include bench/lib/references.spice

* supplies and references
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

* enabled, high range, both DACs at code 31
xbuffer_en en vdd vdd 0 sg13g2_buf_1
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

* loop break at the QR base
* The 1 F capacitor holds ref_base at the probe in AC, while RQ keeps the DC
* path from VBN, so the operating point is the closed-loop one. The forward
* side (QR base, megohms) is far above the return side (19 kOhm RQ from VBN),
* so the single voltage injection reads the loop gain to within about 1 %.
vprobe probe 0 dc 0 ac 1
cbreak probe xdut.xbias.ref_base 1

.control
save v(xdut.vbn) v(xdut.xbias.ref_base) v(xdut.xbias.ibias)
op
echo "vbn_v = $&v(xdut.vbn)"

ac dec 50 1k 10g
let loop = -v(xdut.vbn) / v(xdut.xbias.ref_base)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
let phase_margin = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
echo "loop_gain_dc_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity_mhz"
.endc
.end
