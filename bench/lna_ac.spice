tamebeam lna: gain, range step, S11, noise figure, bias levels and the low-range tone
.include bench/lib/references.spice
.include bench/lib/next_stage.spice

* RFOUT load: vecgen, then the modulator at codes 31/31 with its DACs, outbuf and the next stage,
* their enable lines held on (ENABLE at VCC, ENABLE_BAR at ground)
.subckt lna_load rfout vbn vgdac vcc vdd gnd
xvecgen rfout vip vin vqp vqn vbn gnd vcc gnd vecgen
xmodulator vip vin vqp vqn tail_i tail_q gnd gnd mod_p mod_n tap_p tap_n vbn vcc vcc vdd gnd modulator
xpeak_p tap_p mod_p coil l=200p q=15
xpeak_n tap_n mod_n coil l=200p q=15
xwire_vip vip gnd cparasitic c=10f
xwire_vin vin gnd cparasitic c=10f
xwire_vqp vqp gnd cparasitic c=10f
xwire_vqn vqn gnd cparasitic c=10f
xwire_tail_i tail_i gnd cparasitic c=10f
xwire_tail_q tail_q gnd cparasitic c=10f
xwire_mod_p mod_p gnd cparasitic c=15f
xwire_mod_n mod_n gnd cparasitic c=15f
xdac_i vdd vdd vdd vdd vdd tail_i vgdac vdd gnd dac5
xdac_q vdd vdd vdd vdd vdd tail_q vgdac vdd gnd dac5
xoutbuf mod_p mod_n outp outn vbn gnd vcc gnd outbuf
xnext_p outp vcc gnd next_stage
xnext_n outn vcc gnd next_stage
.ends lna_load

* supplies
vcc_high vcc_high 0 {vdd}
vcc_low vcc_low 0 {vdd}
vdd vdd 0 {vdd_lv}

* high range copy
xref_high ibias_high iref_high vcc_high vdd 0 bench_references
xb_high ibias_high iref_high vdd vbn_high vgdac_high enable_high enable_bar_high vcc_high vdd 0 bias
vs_high source_high 0 dc 0 ac 2
rs_high source_high rfin_high 50
xpad_high rfin_high 0 cparasitic c=40f
x1 rfin_high rfout_high vdd vbn_high vcc_high vdd 0 lna
xload_high rfout_high vbn_high vgdac_high vcc_high vdd 0 lna_load

* low range copy, which also takes the -15 dBm tone (EMF 112.5 mV peak)
xref_low ibias_low iref_low vcc_low vdd 0 bench_references
xb_low ibias_low iref_low vdd vbn_low vgdac_low enable_low enable_bar_low vcc_low vdd 0 bias
vs_low source_low 0 dc 0 ac 2 sin(0 0.1125 24.1e9 0.1n)
rs_low source_low rfin_low 50
xpad_low rfin_low 0 cparasitic c=40f
x2 rfin_low rfout_low 0 vbn_low vcc_low vdd 0 lna
xload_low rfout_low vbn_low vgdac_low vcc_low vdd 0 lna_load

* references off with VCC up, the gated references still leak through 1 MOhm into the bias cell
vcc_off vcc_off 0 {vdd}
voff_enable off_enable 0 0
xref_off ibias_off iref_off vcc_off vdd 0 off_enable bench_references_gated
xb_off ibias_off iref_off vdd vbn_off vgdac_off enable_off enable_bar_off vcc_off vdd 0 bias
rs_off rfin_off 0 50
xpad_off rfin_off 0 cparasitic c=40f
x3 rfin_off rfout_off vdd vbn_off vcc_off vdd 0 lna
xvecgen_off rfout_off vip_off vin_off vqp_off vqn_off vbn_off enable_bar_off vcc_off 0 vecgen

* simulation temperature in kelvin for the noise reference
btemp kelvin 0 v=temper+273.15

.control
op
set t_kelvin = $&v(kelvin)

* currents
let q1_current_ma = 1e3 * (l.x1.xle.l1#branch + v(rfin_high) / 50)
let q2_current_high_ma = 1e3 * l.x1.xl2.l1#branch
let q2_current_low_ma = 1e3 * l.x2.xl2.l1#branch
echo "q1_current_ma = $&q1_current_ma"
echo "q2_current_high_ma = $&q2_current_high_ma"
echo "q2_current_low_ma = $&q2_current_low_ma"

* levels
let q1_collector_v = v(x1.q1_collector)
let q2_collector_v = v(x1.q2_collector)
let q2_collector_low_v = v(x2.q2_collector)
let q3_base_v = v(x1.q3_base)
let vbn_v = v(vbn_high)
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
let q6_vce_v = v(x1.q1_reference) - v(x1.q1_replica_emitter)
let q7_vce_v = v(x1.q2_reference) - v(x1.q7_emitter)
let q7_vce_low_v = v(x2.q2_reference) - v(x2.q7_emitter)
let q8_vce_v = v(x1.unit_collector) - v(x1.unit_emitter)
let q9_vce_v = v(x1.q3_base) - v(x1.string_middle)
let q10_vce_v = v(x1.string_middle) - v(x1.string_bottom)
echo "q1_vce_v = $&q1_vce_v"
echo "q2_vce_v = $&q2_vce_v"
echo "q2_vce_low_v = $&q2_vce_low_v"
echo "q3_vce_v = $&q3_vce_v"
echo "q3_vce_low_v = $&q3_vce_low_v"
echo "q6_vce_v = $&q6_vce_v"
echo "q7_vce_v = $&q7_vce_v"
echo "q7_vce_low_v = $&q7_vce_low_v"
echo "q8_vce_v = $&q8_vce_v"
echo "q9_vce_v = $&q9_vce_v"
echo "q10_vce_v = $&q10_vce_v"

* largest VCE with the references off
let off_vce = vector(8)
let off_vce[0] = v(x3.q1_collector) - v(rfin_off)
let off_vce[1] = v(x3.q2_collector) - v(x3.q2_emitter)
let off_vce[2] = v(rfout_off) - v(x3.q2_collector)
let off_vce[3] = v(x3.q1_reference) - v(x3.q1_replica_emitter)
let off_vce[4] = v(x3.q2_reference) - v(x3.q7_emitter)
let off_vce[5] = v(x3.unit_collector) - v(x3.unit_emitter)
let off_vce[6] = v(x3.q3_base) - v(x3.string_middle)
let off_vce[7] = v(x3.string_middle) - v(x3.string_bottom)
let off_vce_max_v = vecmax(off_vce)
let off_vbn_v = v(vbn_off)
echo "off_vbn_v = $&off_vbn_v"
echo "off_vce_max_v = $&off_vce_max_v"

* gain at 24.1 GHz, Vinc = 1 V
ac lin 1 24.1e9 24.1e9
let gain_high_db = db(v(rfout_high))
let gain_low_db = db(v(rfout_low))
let range_step_db = gain_high_db - gain_low_db
let common_base_high_db = db(v(x1.q1_collector))
let common_base_low_db = db(v(x2.q1_collector))
let output_high_db = db(v(xload_high.outp) - v(xload_high.outn))
echo "gain_high_db = $&gain_high_db"
echo "gain_low_db = $&gain_low_db"
echo "range_step_db = $&range_step_db"
echo "common_base_high_db = $&common_base_high_db"
echo "common_base_low_db = $&common_base_low_db"
echo "output_high_db = $&output_high_db"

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

* low-range tone, judged after the input coupling has settled
tran 1p 2.2n
let tone_q1_vce = v(x2.q1_collector) - v(rfin_low)
let tone_q2_vce = v(x2.q2_collector) - v(x2.q2_emitter)
let tone_q3_vce = v(rfout_low) - v(x2.q2_collector)
let tone_q2_current = l.x2.xl2.l1#branch
meas tran tone_q1_vce_min_v min tone_q1_vce from=1.2n to=2.2n
meas tran tone_q1_vce_max_v max tone_q1_vce from=1.2n to=2.2n
meas tran tone_q2_vce_min_v min tone_q2_vce from=1.2n to=2.2n
meas tran tone_q2_vce_max_v max tone_q2_vce from=1.2n to=2.2n
meas tran tone_q3_vce_min_v min tone_q3_vce from=1.2n to=2.2n
meas tran tone_q3_vce_max_v max tone_q3_vce from=1.2n to=2.2n
meas tran tone_rfout_min_v min v(rfout_low) from=1.2n to=2.2n
meas tran tone_rfout_max_v max v(rfout_low) from=1.2n to=2.2n
meas tran tone_q2_current_a avg tone_q2_current from=1.2n to=2.2n
let tone_q2_current_ma = 1e3 * tone_q2_current_a
let tone_rfout_swing_v = (tone_rfout_max_v - tone_rfout_min_v) / 2
echo "tone_q1_vce_min_v = $&tone_q1_vce_min_v"
echo "tone_q1_vce_max_v = $&tone_q1_vce_max_v"
echo "tone_q2_vce_min_v = $&tone_q2_vce_min_v"
echo "tone_q2_vce_max_v = $&tone_q2_vce_max_v"
echo "tone_q3_vce_min_v = $&tone_q3_vce_min_v"
echo "tone_q3_vce_max_v = $&tone_q3_vce_max_v"
echo "tone_rfout_swing_v = $&tone_rfout_swing_v"
echo "tone_q2_current_ma = $&tone_q2_current_ma"
.endc
.end
