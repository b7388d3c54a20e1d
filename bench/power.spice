tamebeam channel: power from both supplies, high range, every bit set, with EN high and low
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
* next stage on its own supply, so that its current is not counted
vnext vnext 0 {vdd}
xnext_p outp vnext 0 next_stage
xnext_n outn vnext 0 next_stage

* EN through the kit's buffer, altered low for the second run
vdrive_en drive_en 0 dc {vdd_lv}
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

.control
save v(vcc) v(vdd) v(ibias) v(iref) vcc#branch vdd#branch
tran 0.1n 40n
let supply_mw = -1000*(v(vcc)*i(vcc) + v(vdd)*i(vdd))
let icc_ma = -1000*i(vcc)
let idd_ma = -1000*i(vdd)
meas tran power_mw avg supply_mw from=20n to=40n
meas tran icc avg icc_ma from=20n to=40n
meas tran idd avg idd_ma from=20n to=40n
echo "icc_ma = $&icc"
echo "idd_ma = $&idd"

* reference pins and the headroom left to their current sources
let ibias_headroom = v(vcc) - v(ibias)
let iref_headroom = v(vdd) - v(iref)
meas tran ibias_v find v(ibias) at=40n
meas tran iref_v find v(iref) at=40n
meas tran ibias_headroom_v find ibias_headroom at=40n
meas tran iref_headroom_v find iref_headroom at=40n
destroy all

* EN low from the start, so the run begins in the off state; the bench references still push their current
alter vdrive_en dc=0
tran 0.1n 40n
let supply_off_mw = -1000*(v(vcc)*i(vcc) + v(vdd)*i(vdd))
let icc_off_ma = -1000*i(vcc)
let idd_off_ma = -1000*i(vdd)
meas tran power_off_mw avg supply_off_mw from=20n to=40n
meas tran icc_off avg icc_off_ma from=20n to=40n
meas tran idd_off avg idd_off_ma from=20n to=40n
echo "icc_off_ma = $&icc_off"
echo "idd_off_ma = $&idd_off"
.endc
.end
