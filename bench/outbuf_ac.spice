tamebeam outbuf: gain into the next stage at 24.1 GHz, output levels, VCE with and without references
.include bench/lib/next_stage.spice
.include bench/lib/references.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}

* bias cell on the bench references
xref ibias iref vcc vdd 0 bench_references
xbias ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias

* modulator stand-in at full code: 70 Ohm rppd loads carrying 2.86 mA PTAT each, so the inputs sit
* at VCC - 0.2k V, driven differentially by a Norton source
xloadp vcc inp 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xloadn vcc inn 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
btailp inp 0 i=2.857m*(temper+273.15)/300.15
btailn inn 0 i=2.857m*(temper+273.15)/300.15
isig inn inp dc 0 ac 1m

vsense vcc vcc_dut 0
xdut inp inn outp outn vbn enable_bar vcc_dut 0 outbuf
xn1 outp vcc 0 next_stage
xn2 outn vcc 0 next_stage

* code 0 copy: the modulator loads carry no current, so the inputs sit at VCC
xloadp_idle vcc inp_idle 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xloadn_idle vcc inn_idle 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xidle inp_idle inn_idle outp_idle outn_idle vbn enable_bar vcc 0 outbuf
xn1_idle outp_idle vcc 0 next_stage
xn2_idle outn_idle vcc 0 next_stage

* power-up copy: 2.625 V with IBIAS and IREF at zero (only their 1 MOhm and 0.5 pF left),
* so neither the mirrors nor the modulator carry current
vcc_off vcc_off 0 2.625
rbias_off vcc_off ibias_off 1meg
cbias_off vcc_off ibias_off 0.5p
rref_off vdd iref_off 1meg
cref_off vdd iref_off 0.5p
xbias_off ibias_off iref_off vdd vbn_off vgdac_off enable_off enable_bar_off vcc_off vdd 0 bias
xloadp_off vcc_off inp_off 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xloadn_off vcc_off inn_off 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xoff inp_off inn_off outp_off outn_off vbn_off enable_bar_off vcc_off 0 outbuf
xn1_off outp_off vcc_off 0 next_stage
xn2_off outn_off vcc_off 0 next_stage

* disabled copy: EN low with the references on, inputs at VCC as the modulator leaves them
vcc_dis vcc_dis 0 {vdd}
xref_dis ibias_dis iref_dis vcc_dis vdd 0 bench_references
xbias_dis ibias_dis iref_dis 0 vbn_dis vgdac_dis enable_dis enable_bar_dis vcc_dis vdd 0 bias
vsense_dis vcc_dis vcc_dut_dis 0
xloadp_dis vcc_dis inp_dis 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xloadn_dis vcc_dis inn_dis 0 rppd w=10e-6 l=2.423e-6 m=1 b=0
xdis inp_dis inn_dis outp_dis outn_dis vbn_dis enable_bar_dis vcc_dut_dis 0 outbuf
xn1_dis outp_dis vcc_dis 0 next_stage
xn2_dis outn_dis vcc_dis 0 next_stage

.control
op

* levels and supply
echo "in_dc_v = $&v(inp)"
echo "out_dc_v = $&v(outp)"
echo "out_dc_code0_v = $&v(outp_idle)"
let supply = i(vsense)*1000
echo "supply_ma = $&supply"
echo "vbn_v = $&v(vbn)"
echo "vbn_norefs_v = $&v(vbn_off)"

* VCE of every HBT at full code and at code 0
let vce_qf1 = v(vcc_dut) - v(outp)
let vce_qf2 = v(vcc_dut) - v(outn)
let vce_qs1 = v(xdut.outp_mirror) - v(xdut.outp_mirror_emitter_a)
let vce_qs2 = v(xdut.outn_mirror) - v(xdut.outn_mirror_emitter_a)
let vce_qf1_code0 = v(vcc) - v(outp_idle)
let vce_qs1_code0 = v(xidle.outp_mirror) - v(xidle.outp_mirror_emitter_a)
echo "vce_qf1_v = $&vce_qf1"
echo "vce_qf2_v = $&vce_qf2"
echo "vce_qs1_v = $&vce_qs1"
echo "vce_qs2_v = $&vce_qs2"
echo "vce_qf1_code0_v = $&vce_qf1_code0"
echo "vce_qs1_code0_v = $&vce_qs1_code0"
let vce_all = vector(6)
let vce_all[0] = vce_qf1
let vce_all[1] = vce_qf2
let vce_all[2] = vce_qs1
let vce_all[3] = vce_qs2
let vce_all[4] = vce_qf1_code0
let vce_all[5] = vce_qs1_code0
let vce_top = vecmax(vce_all)
let vce_bottom = vecmin(vce_all)
echo "vce_max_v = $&vce_top"
echo "vce_min_v = $&vce_bottom"

* VCE with the references off
let off_all = vector(6)
let off_all[0] = v(vcc_off) - v(outp_off)
let off_all[1] = v(vcc_off) - v(outn_off)
let off_all[2] = v(xoff.outp_mirror) - v(xoff.outp_mirror_emitter_a)
let off_all[3] = v(xoff.outp_mirror) - v(xoff.outp_mirror_emitter_b)
let off_all[4] = v(xoff.outn_mirror) - v(xoff.outn_mirror_emitter_a)
let off_all[5] = v(xoff.outn_mirror) - v(xoff.outn_mirror_emitter_b)
let off_top = vecmax(off_all)
echo "vce_max_norefs_v = $&off_top"
echo "out_dc_norefs_v = $&v(outp_off)"

* disabled
let supply_disabled = i(vsense_dis)*1000
let dis_all = vector(4)
let dis_all[0] = v(vcc_dut_dis) - v(outp_dis)
let dis_all[1] = v(vcc_dut_dis) - v(outn_dis)
let dis_all[2] = v(xdis.outp_mirror) - v(xdis.outp_mirror_emitter_a)
let dis_all[3] = v(xdis.outn_mirror) - v(xdis.outn_mirror_emitter_a)
let dis_top = vecmax(dis_all)
echo "supply_disabled_ma = $&supply_disabled"
echo "vce_max_disabled_v = $&dis_top"

* differential gain from the input pins into the next stage
ac lin 41 12.05e9 28.05e9
let transfer = v(outp,outn)/v(inp,inn)
meas ac gain_db find vdb(transfer) at=24.1e9
.endc
.end
