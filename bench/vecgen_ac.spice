tamebeam vecgen: vector gains and angle at 24.1 GHz, DC levels, VCE with and without references
.include bench/lib/references.spice
* the bias cell makes VBN; where bias is a listed cell its own netlist stands instead
.include build/netlists/bias.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}

* bias cell on the bench references
xref ibias iref vcc vdd 0 bench_references
xbias ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias

* lna output stand-in, 50 Ohm at the VCC level of RFOUT
vsig source 0 dc {vdd} ac 1
rsig source in 50

vsense vcc vcc_dut 0
xdut in vip vin vqp vqn vbn enable_bar vcc_dut 0 vecgen

* modulator inputs as 30 fF each, so the vectors do not depend on the DAC codes
cvip vip 0 30f
cvin vin 0 30f
cvqp vqp 0 30f
cvqn vqn 0 30f

* power-up copy: 2.625 V with IBIAS and IREF at zero (only their 1 MOhm and 0.5 pF left),
* so no mirror unit carries current
vcc_off vcc_off 0 2.625
rbias_off vcc_off ibias_off 1meg
cbias_off vcc_off ibias_off 0.5p
rref_off vdd iref_off 1meg
cref_off vdd iref_off 0.5p
xbias_off ibias_off iref_off vdd vbn_off vgdac_off enable_off enable_bar_off vcc_off vdd 0 bias
rsig_off vcc_off in_off 50
xoff in_off vip_off vin_off vqp_off vqn_off vbn_off enable_bar_off vcc_off 0 vecgen
cvip_off vip_off 0 30f
cvin_off vin_off 0 30f
cvqp_off vqp_off 0 30f
cvqn_off vqn_off 0 30f

* disabled copy: EN low with the references on, so VBN is shunted and the divider header is off
vcc_dis vcc_dis 0 {vdd}
xref_dis ibias_dis iref_dis vcc_dis vdd 0 bench_references
xbias_dis ibias_dis iref_dis 0 vbn_dis vgdac_dis enable_dis enable_bar_dis vcc_dis vdd 0 bias
vsense_dis vcc_dis vcc_dut_dis 0
rsig_dis vcc_dis in_dis 50
xdis in_dis vip_dis vin_dis vqp_dis vqn_dis vbn_dis enable_bar_dis vcc_dut_dis 0 vecgen
cvip_dis vip_dis 0 30f
cvin_dis vin_dis 0 30f
cvqp_dis vqp_dis 0 30f
cvqn_dis vqn_dis 0 30f

.control
op

* DC levels and supply
echo "vip_dc_v = $&v(vip)"
echo "vqp_dc_v = $&v(vqp)"
let a1_level = v(xdut.a1_p)
let a3_level = v(xdut.a3_p)
echo "a1_out_dc_v = $&a1_level"
echo "a3_out_dc_v = $&a3_level"
let supply = i(vsense)*1000
echo "supply_ma = $&supply"
echo "vbn_v = $&v(vbn)"
echo "vbn_norefs_v = $&v(vbn_off)"
let filter_drop = (v(vbn) - v(xdut.mirror_base))*1000
echo "mirror_filter_drop_mv = $&filter_drop"

* VCE of every HBT in operation
let vce_qb1 = v(xdut.bias_mirror) - v(xdut.bias_mirror_emitter)
echo "vce_qb1_v = $&vce_qb1"
let vce_qa1a = v(xdut.a1_n) - v(xdut.a1_emitter_a)
echo "vce_qa1a_v = $&vce_qa1a"
let vce_qa1b = v(xdut.a1_p) - v(xdut.a1_emitter_b)
echo "vce_qa1b_v = $&vce_qa1b"
let vce_qa1t = v(xdut.a1_mirror) - v(xdut.a1_mirror_emitter)
echo "vce_qa1t_v = $&vce_qa1t"
let vce_qa2a = v(xdut.a2_n) - v(xdut.a2_emitter_a)
echo "vce_qa2a_v = $&vce_qa2a"
let vce_qa2b = v(xdut.a2_p) - v(xdut.a2_emitter_b)
echo "vce_qa2b_v = $&vce_qa2b"
let vce_qa2t = v(xdut.a2_mirror) - v(xdut.a2_mirror_emitter)
echo "vce_qa2t_v = $&vce_qa2t"
let vce_qa3a = v(xdut.a3_n) - v(xdut.a3_emitter_a)
echo "vce_qa3a_v = $&vce_qa3a"
let vce_qa3b = v(xdut.a3_p) - v(xdut.a3_emitter_b)
echo "vce_qa3b_v = $&vce_qa3b"
let vce_qa3t = v(xdut.a3_mirror) - v(xdut.a3_mirror_emitter)
echo "vce_qa3t_v = $&vce_qa3t"
let vce_qf1 = v(vcc_dut) - v(vip)
echo "vce_qf1_v = $&vce_qf1"
let vce_qf2 = v(vcc_dut) - v(vin)
echo "vce_qf2_v = $&vce_qf2"
let vce_qf3 = v(vcc_dut) - v(vqp)
echo "vce_qf3_v = $&vce_qf3"
let vce_qf4 = v(vcc_dut) - v(vqn)
echo "vce_qf4_v = $&vce_qf4"
let vce_qs1 = v(xdut.vip_mirror) - v(xdut.vip_mirror_emitter)
echo "vce_qs1_v = $&vce_qs1"
let vce_qs2 = v(xdut.vin_mirror) - v(xdut.vin_mirror_emitter)
echo "vce_qs2_v = $&vce_qs2"
let vce_qs3 = v(xdut.vqp_mirror) - v(xdut.vqp_mirror_emitter)
echo "vce_qs3_v = $&vce_qs3"
let vce_qs4 = v(xdut.vqn_mirror) - v(xdut.vqn_mirror_emitter)
echo "vce_qs4_v = $&vce_qs4"
let vce_all = vector(18)
let vce_all[0] = vce_qb1
let vce_all[1] = vce_qa1a
let vce_all[2] = vce_qa1b
let vce_all[3] = vce_qa1t
let vce_all[4] = vce_qa2a
let vce_all[5] = vce_qa2b
let vce_all[6] = vce_qa2t
let vce_all[7] = vce_qa3a
let vce_all[8] = vce_qa3b
let vce_all[9] = vce_qa3t
let vce_all[10] = vce_qf1
let vce_all[11] = vce_qf2
let vce_all[12] = vce_qf3
let vce_all[13] = vce_qf4
let vce_all[14] = vce_qs1
let vce_all[15] = vce_qs2
let vce_all[16] = vce_qs3
let vce_all[17] = vce_qs4
let vce_top = vecmax(vce_all)
let vce_bottom = vecmin(vce_all)
echo "vce_max_v = $&vce_top"
echo "vce_min_v = $&vce_bottom"

* VCE with the references off
let off_all = vector(18)
let off_all[0] = v(xoff.bias_mirror) - v(xoff.bias_mirror_emitter)
let off_all[1] = v(xoff.a1_n) - v(xoff.a1_emitter_a)
let off_all[2] = v(xoff.a1_p) - v(xoff.a1_emitter_b)
let off_all[3] = v(xoff.a1_mirror) - v(xoff.a1_mirror_emitter)
let off_all[4] = v(xoff.a2_n) - v(xoff.a2_emitter_a)
let off_all[5] = v(xoff.a2_p) - v(xoff.a2_emitter_b)
let off_all[6] = v(xoff.a2_mirror) - v(xoff.a2_mirror_emitter)
let off_all[7] = v(xoff.a3_n) - v(xoff.a3_emitter_a)
let off_all[8] = v(xoff.a3_p) - v(xoff.a3_emitter_b)
let off_all[9] = v(xoff.a3_mirror) - v(xoff.a3_mirror_emitter)
let off_all[10] = v(vcc_off) - v(vip_off)
let off_all[11] = v(vcc_off) - v(vin_off)
let off_all[12] = v(vcc_off) - v(vqp_off)
let off_all[13] = v(vcc_off) - v(vqn_off)
let off_all[14] = v(xoff.vip_mirror) - v(xoff.vip_mirror_emitter)
let off_all[15] = v(xoff.vin_mirror) - v(xoff.vin_mirror_emitter)
let off_all[16] = v(xoff.vqp_mirror) - v(xoff.vqp_mirror_emitter)
let off_all[17] = v(xoff.vqn_mirror) - v(xoff.vqn_mirror_emitter)
let off_top = vecmax(off_all)
echo "vce_max_norefs_v = $&off_top"

* disabled: supply current and VCE of every HBT
let supply_disabled = i(vsense_dis)*1000
echo "supply_disabled_ma = $&supply_disabled"
echo "cascode_gate_disabled_v = $&v(xdis.cascode_gate)"
let dis_all = vector(18)
let dis_all[0] = v(xdis.bias_mirror) - v(xdis.bias_mirror_emitter)
let dis_all[1] = v(xdis.a1_n) - v(xdis.a1_emitter_a)
let dis_all[2] = v(xdis.a1_p) - v(xdis.a1_emitter_b)
let dis_all[3] = v(xdis.a1_mirror) - v(xdis.a1_mirror_emitter)
let dis_all[4] = v(xdis.a2_n) - v(xdis.a2_emitter_a)
let dis_all[5] = v(xdis.a2_p) - v(xdis.a2_emitter_b)
let dis_all[6] = v(xdis.a2_mirror) - v(xdis.a2_mirror_emitter)
let dis_all[7] = v(xdis.a3_n) - v(xdis.a3_emitter_a)
let dis_all[8] = v(xdis.a3_p) - v(xdis.a3_emitter_b)
let dis_all[9] = v(xdis.a3_mirror) - v(xdis.a3_mirror_emitter)
let dis_all[10] = v(vcc_dut_dis) - v(vip_dis)
let dis_all[11] = v(vcc_dut_dis) - v(vin_dis)
let dis_all[12] = v(vcc_dut_dis) - v(vqp_dis)
let dis_all[13] = v(vcc_dut_dis) - v(vqn_dis)
let dis_all[14] = v(xdis.vip_mirror) - v(xdis.vip_mirror_emitter)
let dis_all[15] = v(xdis.vin_mirror) - v(xdis.vin_mirror_emitter)
let dis_all[16] = v(xdis.vqp_mirror) - v(xdis.vqp_mirror_emitter)
let dis_all[17] = v(xdis.vqn_mirror) - v(xdis.vqn_mirror_emitter)
let dis_top = vecmax(dis_all)
echo "vce_max_disabled_v = $&dis_top"

* vectors at 24.1 GHz, angle is phase(VI) less phase(VQ), so VQ lags
ac lin 41 12.05e9 28.05e9
let vector_i = v(vip,vin)/v(in)
let vector_q = v(vqp,vqn)/v(in)
let stage_a3 = v(xdut.a3_p,xdut.a3_n)/v(xdut.a2_p,xdut.a2_n)
let lag = 180/pi*(ph(vector_i) - ph(vector_q))
meas ac gain_i_db find vdb(vector_i) at=24.1e9
meas ac gain_q_db find vdb(vector_q) at=24.1e9
meas ac lag_raw find lag at=24.1e9
meas ac a3_low_db find vdb(stage_a3) at=12.05e9
meas ac a3_high_db find vdb(stage_a3) at=24.1e9
let angle = lag_raw - 360*floor((lag_raw + 180)/360)
let ratio = gain_i_db - gain_q_db
let slope = a3_high_db - a3_low_db
echo "angle_deg = $&angle"
echo "ratio_db = $&ratio"
echo "a3_slope_db_oct = $&slope"

* input-referred noise of VI at 24.1 GHz, the 50 Ohm source included
noise v(vip,vin) vsig lin 1 24.1e9 24.1e9
setplot noise1
let noise_in = inoise_spectrum*1e9
echo "noise_in_nv = $&noise_in"
.endc
.end
