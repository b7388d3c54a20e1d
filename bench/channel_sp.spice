tamebeam channel: S11 and Rollett factor, both ranges, and the channel switched off
.include spice/tamebeam_channel.spice
.include bench/lib/next_stage.spice
.include bench/lib/references.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
xref ibias iref vcc vdd 0 bench_references

* ports: 50 Ohm at the input, 100 Ohm across the outputs
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
xpad rfin 0 cparasitic c=40f
vport2 outp outn dc 0 ac 1 portnum=2 z0=100

xdut rfin outp outn range en i0 i1 i2 i3 i4 ipol q0 q1 q2 q3 q4 qpol ibias iref vcc vdd 0 tamebeam_channel
xnext_p outp vcc 0 next_stage
xnext_n outn vcc 0 next_stage

* EN through the kit's buffer
vdrive_en drive_en 0 dc {vdd_lv}
xbuffer_en en drive_en vdd 0 sg13g2_buf_1

* a mid-radius state, I and Q at code 24
vrange range 0 dc {vdd_lv}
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

.control
op
let level_high = v(vdd)
set level = "$&level_high"

* Gain into the next stage alone, EN high and low, high range: port 2 is opened and quiet, so the
* outputs see only the next stage as in the product.
alter vrange dc=$level
alter vport2 z0=1e9
alter vport2 acmag=0
ac lin 1 24.1g 24.1g
let gain_on = db((v(outp) - v(outn)) / 0.5)
echo "gain_on_db = $&gain_on"
set gain_on_db = "$&gain_on"
destroy all
alter vdrive_en dc=0
ac lin 1 24.1g 24.1g
let gain_off = db((v(outp) - v(outn)) / 0.5)
echo "gain_off_db = $&gain_off"
let isolation = $gain_on_db - gain_off
echo "isolation_db = $&isolation"
destroy all

* input match with EN low, port 2 back
alter vport2 z0=100
alter vport2 acmag=1
sp lin 41 23g 25g
let s11_off = db(s_1_1)
let s11_off_worst = vecmax(s11_off)
echo "s11_off_max_db = $&s11_off_worst"
destroy all
alter vdrive_en dc=$level
foreach high 1 0
  if $high = 1
    alter vrange dc=$level
  else
    alter vrange dc=0
  end

  sp lin 41 23g 25g
  let s11 = db(s_1_1)
  let s11_worst = vecmax(s11)
  echo "s11_max_db = $&s11_worst"

  sp dec 40 1g 60g
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
  let k_worst = vecmin(k)
  echo "k_min = $&k_worst"
end
.endc
.end
