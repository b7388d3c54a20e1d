tamebeam lna: gain, range step, S11, noise figure and bias levels
.include bench/lib/references.spice

* supplies, one VCC source a copy
vcc_high vcc_high 0 {vdd}
vcc_low vcc_low 0 {vdd}
vdd vdd 0 {vdd_lv}

* bias cell on the bench references
xref ibias iref vcc_high vdd 0 bench_references
xb ibias iref vbn vgdac vcc_high vdd 0 bias

* high range copy
vs_high source_high 0 dc 0 ac 2
rs_high source_high rfin_high 50
xpad_high rfin_high 0 cparasitic c=40f
x1 rfin_high rfout_high vdd vbn vcc_high vdd 0 lna

* low range copy
vs_low source_low 0 dc 0 ac 2
rs_low source_low rfin_low 50
xpad_low rfin_low 0 cparasitic c=40f
x2 rfin_low rfout_low 0 vbn vcc_low vdd 0 lna

* vecgen input stand-in until that cell exists: 60 fF to ground
xload_high rfout_high 0 cparasitic c=60f
xload_low rfout_low 0 cparasitic c=60f

* simulation temperature in kelvin for the noise reference
btemp kelvin 0 v=temper+273.15

.control
op
set t_kelvin = $&v(kelvin)

* currents
let q1_current_ma = 1e3 * (l.x1.xle.l1#branch + v(rfin_high) / 50)
let q2_current_high_ma = 1e3 * l.x1.xl2.l1#branch
let q2_current_low_ma = 1e3 * l.x2.xl2.l1#branch
let supply_high_ma = -1e3 * i(vcc_high)
let supply_low_ma = -1e3 * i(vcc_low)
echo "q1_current_ma = $&q1_current_ma"
echo "q2_current_high_ma = $&q2_current_high_ma"
echo "q2_current_low_ma = $&q2_current_low_ma"
echo "supply_high_ma = $&supply_high_ma"
echo "supply_low_ma = $&supply_low_ma"

* levels
let q1_collector_v = v(x1.q1_collector)
let q2_collector_v = v(x1.q2_collector)
let q2_collector_low_v = v(x2.q2_collector)
let q3_base_v = v(x1.q3_base)
let vbn_v = v(vbn)
echo "vbn_v = $&vbn_v"
echo "q1_collector_v = $&q1_collector_v"
echo "q2_collector_v = $&q2_collector_v"
echo "q2_collector_low_v = $&q2_collector_low_v"
echo "q3_base_v = $&q3_base_v"

* collector-emitter voltages
let q1_vce_v = v(x1.q1_collector) - v(rfin_high)
let q2_vce_v = v(x1.q2_collector) - v(x1.q2_emitter)
let q2_vce_low_v = v(x2.q2_collector) - v(x2.q2_emitter)
let q3_vce_v = v(rfout_high) - v(x1.q2_collector)
let q3_vce_low_v = v(rfout_low) - v(x2.q2_collector)
let q4_vce_v = v(x1.follower_collector) - v(x1.q1_feed)
let q5_vce_v = v(x1.stack_top) - v(x1.stack_middle)
let q6_vce_v = v(x1.q1_reference) - v(x1.q1_replica_emitter)
let q7_vce_v = v(x1.q2_reference)
let q7_vce_low_v = v(x2.q2_reference)
let q8_vce_v = v(x1.unit_collector) - v(x1.unit_emitter)
echo "q1_vce_v = $&q1_vce_v"
echo "q2_vce_v = $&q2_vce_v"
echo "q2_vce_low_v = $&q2_vce_low_v"
echo "q3_vce_v = $&q3_vce_v"
echo "q3_vce_low_v = $&q3_vce_low_v"
echo "q4_vce_v = $&q4_vce_v"
echo "q5_vce_v = $&q5_vce_v"
echo "q6_vce_v = $&q6_vce_v"
echo "q7_vce_v = $&q7_vce_v"
echo "q7_vce_low_v = $&q7_vce_low_v"
echo "q8_vce_v = $&q8_vce_v"

* gain at 24.1 GHz, Vinc = 1 V
ac lin 1 24.1e9 24.1e9
let gain_high_db = db(v(rfout_high))
let gain_low_db = db(v(rfout_low))
let range_step_db = gain_high_db - gain_low_db
let common_base_high_db = db(v(x1.q1_collector))
let common_base_low_db = db(v(x2.q1_collector))
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
echo "range_step_db = $&range_step_db"
echo "common_base_high_db = $&common_base_high_db"
echo "common_base_low_db = $&common_base_low_db"

* S11 from 23 to 25 GHz
ac lin 81 23e9 25e9
let s11_high_max_db = vecmax(db(v(rfin_high) - 1))
let s11_low_max_db = vecmax(db(v(rfin_low) - 1))
let s11_max_db = max(s11_high_max_db, s11_low_max_db)
echo "s11_high_max_db = $&s11_high_max_db"
echo "s11_low_max_db = $&s11_low_max_db"
echo "s11_max_db = $&s11_max_db"

* noise figure, high range, source referred to 290 K
* inoise_spectrum is the density at the source EMF in V/sqrt(Hz), whatever the source's AC value.
noise v(rfout_high) vs_high lin 1 24.1e9 24.1e9
let boltzmann = 1.380649e-23
let source_excess = 4 * boltzmann * ($t_kelvin - 290) * 50
let source_290 = 4 * boltzmann * 290 * 50
let nf_db = 10 * log10((inoise_spectrum^2 - source_excess) / source_290)
echo "nf_db = $&nf_db"
.endc
.end
