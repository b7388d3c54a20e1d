tamebeam modulator: gain and phase against code at 24.1 GHz, DC levels and VCE
.include bench/lib/references.spice
.include bench/lib/next_stage.spice
* bias, DACs, outbuf and the peaking coils stay schematics; where one is a listed cell its own
* netlist stands instead
.include build/netlists/bias.spice
.include build/netlists/dac5.spice
.include build/netlists/outbuf.spice
.include spice/coil.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}

* references and bias cell
xref ibias iref vcc vdd 0 bench_references
xb ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias

* codes as voltages, bits decoded from them and fed through 100 Ohm
vcode_i code_i 0 31
vcode_q code_q 0 0
bi0 drive_i0 0 v={vdd_lv} * (floor(v(code_i) + 0.5) - 2 * floor((v(code_i) + 0.5) / 2))
bi1 drive_i1 0 v={vdd_lv} * (floor((v(code_i) + 0.5) / 2) - 2 * floor((v(code_i) + 0.5) / 4))
bi2 drive_i2 0 v={vdd_lv} * (floor((v(code_i) + 0.5) / 4) - 2 * floor((v(code_i) + 0.5) / 8))
bi3 drive_i3 0 v={vdd_lv} * (floor((v(code_i) + 0.5) / 8) - 2 * floor((v(code_i) + 0.5) / 16))
bi4 drive_i4 0 v={vdd_lv} * floor((v(code_i) + 0.5) / 16)
bq0 drive_q0 0 v={vdd_lv} * (floor(v(code_q) + 0.5) - 2 * floor((v(code_q) + 0.5) / 2))
bq1 drive_q1 0 v={vdd_lv} * (floor((v(code_q) + 0.5) / 2) - 2 * floor((v(code_q) + 0.5) / 4))
bq2 drive_q2 0 v={vdd_lv} * (floor((v(code_q) + 0.5) / 4) - 2 * floor((v(code_q) + 0.5) / 8))
bq3 drive_q3 0 v={vdd_lv} * (floor((v(code_q) + 0.5) / 8) - 2 * floor((v(code_q) + 0.5) / 16))
bq4 drive_q4 0 v={vdd_lv} * floor((v(code_q) + 0.5) / 16)
ri0 drive_i0 i0 100
ri1 drive_i1 i1 100
ri2 drive_i2 i2 100
ri3 drive_i3 i3 100
ri4 drive_i4 i4 100
rq0 drive_q0 q0 100
rq1 drive_q1 q1 100
rq2 drive_q2 q2 100
rq3 drive_q3 q3 100
rq4 drive_q4 q4 100

* the two DACs
xdi i0 i1 i2 i3 i4 taili vgdac vdd 0 dac5
xdq q0 q1 q2 q3 q4 tailq vgdac vdd 0 dac5

* polarity bits through 100 Ohm
vipol ipol_drive 0 0
vqpol qpol_drive 0 0
ripol ipol_drive ipol 100
rqpol qpol_drive qpol 100

* vectors from 50 Ohm per side, 1 V differential EMF on VI
vsip sip 0 dc 0 ac 0.5
vsin sin 0 dc 0 ac 0.5 180
vsqp sqp 0 dc 0 ac 0
vsqn sqn 0 dc 0 ac 0
rsip sip vip 50
rsin sin vin 50
rsqp sqp vqp 50
rsqn sqn vqn 50

xm vip vin vqp vqn taili tailq ipol qpol outp outn tapp tapn vbn enable vcc vdd 0 modulator

* peaking coils and wire estimates, as in the channel top
xpeak_p tapp outp coil l=200p q=15
xpeak_n tapn outn coil l=200p q=15
xwire_vip vip 0 cparasitic c=10f
xwire_vin vin 0 cparasitic c=10f
xwire_vqp vqp 0 cparasitic c=10f
xwire_vqn vqn 0 cparasitic c=10f
xwire_taili taili 0 cparasitic c=10f
xwire_tailq tailq 0 cparasitic c=10f
xwire_outp outp 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=15f

* outbuf and its next stage on their own source, so that ivcc counts the modulator and bias only
vbuf vbuf 0 {vdd}
xob outp outn bufp bufn vbn enable_bar vbuf 0 outbuf
xnp bufp vbuf 0 next_stage
xnn bufn vbuf 0 next_stage

* power-up copy at the corner supply (2.625 V at ff_cold) with both references
* at zero current, so only their 1 MOhm and 0.5 pF remain; codes 0, polarity 0
vcc_up vcc_up 0 {vdd}
rbias_off vcc_up ibias_off 1meg
cbias_off vcc_up ibias_off 0.5p
rref_off vdd iref_off 1meg
cref_off vdd iref_off 0.5p
xb_off ibias_off iref_off vdd vbn_off vgdac_off enable_off enable_bar_off vcc_up vdd 0 bias
xdi_off 0 0 0 0 0 taili_off vgdac_off vdd 0 dac5
xdq_off 0 0 0 0 0 tailq_off vgdac_off vdd 0 dac5
rin_off1 vip_off 0 50
rin_off2 vin_off 0 50
rin_off3 vqp_off 0 50
rin_off4 vqn_off 0 50
xm_off vip_off vin_off vqp_off vqn_off taili_off tailq_off 0 0 outp_off outn_off tapp_off tapn_off vbn_off enable_off vcc_up vdd 0 modulator
xpeak_p_off tapp_off outp_off coil l=200p q=15
xpeak_n_off tapn_off outn_off coil l=200p q=15
xob_off outp_off outn_off bufp_off bufn_off vbn_off enable_bar_off vcc_up 0 outbuf
xnp_off bufp_off vcc_up 0 next_stage
xnn_off bufn_off vcc_up 0 next_stage

* disabled copy: EN low with the references on, codes 31/31, polarity 0, on its own supply source
* so that ivcc_disabled counts the modulator and bias only
vcc_dis vcc_dis 0 {vdd}
vbuf_dis vbuf_dis 0 {vdd}
xref_dis ibias_dis iref_dis vcc_dis vdd 0 bench_references
xb_dis ibias_dis iref_dis 0 vbn_dis vgdac_dis enable_dis enable_bar_dis vcc_dis vdd 0 bias
xdi_dis vdd vdd vdd vdd vdd taili_dis vgdac_dis vdd 0 dac5
xdq_dis vdd vdd vdd vdd vdd tailq_dis vgdac_dis vdd 0 dac5
rin_dis1 vip_dis 0 50
rin_dis2 vin_dis 0 50
rin_dis3 vqp_dis 0 50
rin_dis4 vqn_dis 0 50
xm_dis vip_dis vin_dis vqp_dis vqn_dis taili_dis tailq_dis 0 0 outp_dis outn_dis tapp_dis tapn_dis vbn_dis enable_dis vcc_dis vdd 0 modulator
xpeak_p_dis tapp_dis outp_dis coil l=200p q=15
xpeak_n_dis tapn_dis outn_dis coil l=200p q=15
xob_dis outp_dis outn_dis bufp_dis bufn_dis vbn_dis enable_bar_dis vbuf_dis 0 outbuf
xnp_dis bufp_dis vbuf_dis 0 next_stage
xnn_dis bufn_dis vbuf_dis 0 next_stage

.control
* DC at codes 31/31, VCE of every HBT
alter vcode_q dc = 31
op
set logic_high = $&v(vdd)
let vce_full = vector(19)
let vce_full[0] = v(xm.lower_bias) - v(xm.bias_divider)
let vce_full[1] = v(xm.quad_emitter_ip) - v(xm.degeneration_i1)
let vce_full[2] = v(xm.quad_emitter_in) - v(xm.degeneration_i2)
let vce_full[3] = v(outn) - v(xm.quad_emitter_ip)
let vce_full[4] = v(outp) - v(xm.quad_emitter_ip)
let vce_full[5] = v(outp) - v(xm.quad_emitter_in)
let vce_full[6] = v(outn) - v(xm.quad_emitter_in)
let vce_full[7] = v(xm.pass_i) - v(xm.shift_i)
let vce_full[8] = v(xm.invert_i) - v(xm.shift_i)
let vce_full[9] = v(xm.shift_i) - v(xm.shift_tail_i)
let vce_full[10] = v(xm.quad_emitter_qp) - v(xm.degeneration_q1)
let vce_full[11] = v(xm.quad_emitter_qn) - v(xm.degeneration_q2)
let vce_full[12] = v(outn) - v(xm.quad_emitter_qp)
let vce_full[13] = v(outp) - v(xm.quad_emitter_qp)
let vce_full[14] = v(outp) - v(xm.quad_emitter_qn)
let vce_full[15] = v(outn) - v(xm.quad_emitter_qn)
let vce_full[16] = v(xm.pass_q) - v(xm.shift_q)
let vce_full[17] = v(xm.invert_q) - v(xm.shift_q)
let vce_full[18] = v(xm.shift_q) - v(xm.shift_tail_q)
let vce_full_max = vecmax(vce_full)
let vce_qbd = vce_full[0]
echo "vce_qbd_v_3131 = $&vce_qbd"
let vce_qi1 = vce_full[1]
echo "vce_qi1_v_3131 = $&vce_qi1"
let vce_qi2 = vce_full[2]
echo "vce_qi2_v_3131 = $&vce_qi2"
let vce_qi3 = vce_full[3]
echo "vce_qi3_v_3131 = $&vce_qi3"
let vce_qi4 = vce_full[4]
echo "vce_qi4_v_3131 = $&vce_qi4"
let vce_qi5 = vce_full[5]
echo "vce_qi5_v_3131 = $&vce_qi5"
let vce_qi6 = vce_full[6]
echo "vce_qi6_v_3131 = $&vce_qi6"
let vce_qsip = vce_full[7]
echo "vce_qsip_v_3131 = $&vce_qsip"
let vce_qsii = vce_full[8]
echo "vce_qsii_v_3131 = $&vce_qsii"
let vce_qti = vce_full[9]
echo "vce_qti_v_3131 = $&vce_qti"
let vce_qq1 = vce_full[10]
echo "vce_qq1_v_3131 = $&vce_qq1"
let vce_qq2 = vce_full[11]
echo "vce_qq2_v_3131 = $&vce_qq2"
let vce_qq3 = vce_full[12]
echo "vce_qq3_v_3131 = $&vce_qq3"
let vce_qq4 = vce_full[13]
echo "vce_qq4_v_3131 = $&vce_qq4"
let vce_qq5 = vce_full[14]
echo "vce_qq5_v_3131 = $&vce_qq5"
let vce_qq6 = vce_full[15]
echo "vce_qq6_v_3131 = $&vce_qq6"
let vce_qsqp = vce_full[16]
echo "vce_qsqp_v_3131 = $&vce_qsqp"
let vce_qsqi = vce_full[17]
echo "vce_qsqi_v_3131 = $&vce_qsqi"
let vce_qtq = vce_full[18]
echo "vce_qtq_v_3131 = $&vce_qtq"
let vce_full_min = vecmin(vce_full)
let tail_i_full = v(taili)
let tail_q_full = v(tailq)
let out_drop = v(vcc) - v(outp)
let pass_line = v(vcc) - v(xm.pass_i)
let invert_line = v(vcc) - v(xm.invert_i)
echo "outp_v_3131 = $&v(outp)"
echo "outn_v_3131 = $&v(outn)"
echo "out_drop_v_3131 = $&out_drop"
echo "tail_i_v_3131 = $&tail_i_full"
echo "tail_q_v_3131 = $&tail_q_full"
echo "pass_line_drop_v = $&pass_line"
echo "invert_line_drop_v = $&invert_line"
echo "lower_bias_v = $&v(xm.lower_bias)"
let supply_ma = -1e3 * i(vcc)
echo "ivcc_ma_3131 = $&supply_ma"
echo "vce_max_v_3131 = $&vce_full_max"
echo "vce_min_v_3131 = $&vce_full_min"
* power-up copy
let vce_off = vector(19)
let vce_off[0] = v(xm_off.lower_bias) - v(xm_off.bias_divider)
let vce_off[1] = v(xm_off.quad_emitter_ip) - v(xm_off.degeneration_i1)
let vce_off[2] = v(xm_off.quad_emitter_in) - v(xm_off.degeneration_i2)
let vce_off[3] = v(outn_off) - v(xm_off.quad_emitter_ip)
let vce_off[4] = v(outp_off) - v(xm_off.quad_emitter_ip)
let vce_off[5] = v(outp_off) - v(xm_off.quad_emitter_in)
let vce_off[6] = v(outn_off) - v(xm_off.quad_emitter_in)
let vce_off[7] = v(xm_off.pass_i) - v(xm_off.shift_i)
let vce_off[8] = v(xm_off.invert_i) - v(xm_off.shift_i)
let vce_off[9] = v(xm_off.shift_i) - v(xm_off.shift_tail_i)
let vce_off[10] = v(xm_off.quad_emitter_qp) - v(xm_off.degeneration_q1)
let vce_off[11] = v(xm_off.quad_emitter_qn) - v(xm_off.degeneration_q2)
let vce_off[12] = v(outn_off) - v(xm_off.quad_emitter_qp)
let vce_off[13] = v(outp_off) - v(xm_off.quad_emitter_qp)
let vce_off[14] = v(outp_off) - v(xm_off.quad_emitter_qn)
let vce_off[15] = v(outn_off) - v(xm_off.quad_emitter_qn)
let vce_off[16] = v(xm_off.pass_q) - v(xm_off.shift_q)
let vce_off[17] = v(xm_off.invert_q) - v(xm_off.shift_q)
let vce_off[18] = v(xm_off.shift_q) - v(xm_off.shift_tail_q)
let vce_off_max = vecmax(vce_off)
let vce_off_min = vecmin(vce_off)
let tail_off_max = v(taili_off)
if v(tailq_off) > v(taili_off)
  let tail_off_max = v(tailq_off)
end
echo "vce_max_v_refs_off = $&vce_off_max"
echo "vce_min_v_refs_off = $&vce_off_min"
echo "lv_max_v_refs_off = $&tail_off_max"
echo "vbn_v_refs_off = $&v(vbn_off)"

* disabled copy
let vce_dis = vector(19)
let vce_dis[0] = v(xm_dis.lower_bias) - v(xm_dis.bias_divider)
let vce_dis[1] = v(xm_dis.quad_emitter_ip) - v(xm_dis.degeneration_i1)
let vce_dis[2] = v(xm_dis.quad_emitter_in) - v(xm_dis.degeneration_i2)
let vce_dis[3] = v(outn_dis) - v(xm_dis.quad_emitter_ip)
let vce_dis[4] = v(outp_dis) - v(xm_dis.quad_emitter_ip)
let vce_dis[5] = v(outp_dis) - v(xm_dis.quad_emitter_in)
let vce_dis[6] = v(outn_dis) - v(xm_dis.quad_emitter_in)
let vce_dis[7] = v(xm_dis.pass_i) - v(xm_dis.shift_i)
let vce_dis[8] = v(xm_dis.invert_i) - v(xm_dis.shift_i)
let vce_dis[9] = v(xm_dis.shift_i) - v(xm_dis.shift_tail_i)
let vce_dis[10] = v(xm_dis.quad_emitter_qp) - v(xm_dis.degeneration_q1)
let vce_dis[11] = v(xm_dis.quad_emitter_qn) - v(xm_dis.degeneration_q2)
let vce_dis[12] = v(outn_dis) - v(xm_dis.quad_emitter_qp)
let vce_dis[13] = v(outp_dis) - v(xm_dis.quad_emitter_qp)
let vce_dis[14] = v(outp_dis) - v(xm_dis.quad_emitter_qn)
let vce_dis[15] = v(outn_dis) - v(xm_dis.quad_emitter_qn)
let vce_dis[16] = v(xm_dis.pass_q) - v(xm_dis.shift_q)
let vce_dis[17] = v(xm_dis.invert_q) - v(xm_dis.shift_q)
let vce_dis[18] = v(xm_dis.shift_q) - v(xm_dis.shift_tail_q)
let vce_dis_max = vecmax(vce_dis)
let tail_dis_max = v(taili_dis)
if v(tailq_dis) > v(taili_dis)
  let tail_dis_max = v(tailq_dis)
end
let supply_dis = -1e3 * i(vcc_dis)
echo "ivcc_ma_disabled = $&supply_dis"
echo "vce_max_v_disabled = $&vce_dis_max"
echo "lv_max_v_disabled = $&tail_dis_max"
echo "vbn_v_disabled = $&v(vbn_dis)"
echo "vgdac_v_disabled = $&v(vgdac_dis)"

* DC at codes 0/0, VCE of every HBT
alter vcode_i dc = 0
alter vcode_q dc = 0
op
let vce_zero = vector(19)
let vce_zero[0] = v(xm.lower_bias) - v(xm.bias_divider)
let vce_zero[1] = v(xm.quad_emitter_ip) - v(xm.degeneration_i1)
let vce_zero[2] = v(xm.quad_emitter_in) - v(xm.degeneration_i2)
let vce_zero[3] = v(outn) - v(xm.quad_emitter_ip)
let vce_zero[4] = v(outp) - v(xm.quad_emitter_ip)
let vce_zero[5] = v(outp) - v(xm.quad_emitter_in)
let vce_zero[6] = v(outn) - v(xm.quad_emitter_in)
let vce_zero[7] = v(xm.pass_i) - v(xm.shift_i)
let vce_zero[8] = v(xm.invert_i) - v(xm.shift_i)
let vce_zero[9] = v(xm.shift_i) - v(xm.shift_tail_i)
let vce_zero[10] = v(xm.quad_emitter_qp) - v(xm.degeneration_q1)
let vce_zero[11] = v(xm.quad_emitter_qn) - v(xm.degeneration_q2)
let vce_zero[12] = v(outn) - v(xm.quad_emitter_qp)
let vce_zero[13] = v(outp) - v(xm.quad_emitter_qp)
let vce_zero[14] = v(outp) - v(xm.quad_emitter_qn)
let vce_zero[15] = v(outn) - v(xm.quad_emitter_qn)
let vce_zero[16] = v(xm.pass_q) - v(xm.shift_q)
let vce_zero[17] = v(xm.invert_q) - v(xm.shift_q)
let vce_zero[18] = v(xm.shift_q) - v(xm.shift_tail_q)
let vce_zero_max = vecmax(vce_zero)
let vce_qbd = vce_zero[0]
echo "vce_qbd_v_0000 = $&vce_qbd"
let vce_qi1 = vce_zero[1]
echo "vce_qi1_v_0000 = $&vce_qi1"
let vce_qi2 = vce_zero[2]
echo "vce_qi2_v_0000 = $&vce_qi2"
let vce_qi3 = vce_zero[3]
echo "vce_qi3_v_0000 = $&vce_qi3"
let vce_qi4 = vce_zero[4]
echo "vce_qi4_v_0000 = $&vce_qi4"
let vce_qi5 = vce_zero[5]
echo "vce_qi5_v_0000 = $&vce_qi5"
let vce_qi6 = vce_zero[6]
echo "vce_qi6_v_0000 = $&vce_qi6"
let vce_qsip = vce_zero[7]
echo "vce_qsip_v_0000 = $&vce_qsip"
let vce_qsii = vce_zero[8]
echo "vce_qsii_v_0000 = $&vce_qsii"
let vce_qti = vce_zero[9]
echo "vce_qti_v_0000 = $&vce_qti"
let vce_qq1 = vce_zero[10]
echo "vce_qq1_v_0000 = $&vce_qq1"
let vce_qq2 = vce_zero[11]
echo "vce_qq2_v_0000 = $&vce_qq2"
let vce_qq3 = vce_zero[12]
echo "vce_qq3_v_0000 = $&vce_qq3"
let vce_qq4 = vce_zero[13]
echo "vce_qq4_v_0000 = $&vce_qq4"
let vce_qq5 = vce_zero[14]
echo "vce_qq5_v_0000 = $&vce_qq5"
let vce_qq6 = vce_zero[15]
echo "vce_qq6_v_0000 = $&vce_qq6"
let vce_qsqp = vce_zero[16]
echo "vce_qsqp_v_0000 = $&vce_qsqp"
let vce_qsqi = vce_zero[17]
echo "vce_qsqi_v_0000 = $&vce_qsqi"
let vce_qtq = vce_zero[18]
echo "vce_qtq_v_0000 = $&vce_qtq"
let vce_zero_min = vecmin(vce_zero)
echo "outp_v_0000 = $&v(outp)"
echo "tail_i_v_0000 = $&v(taili)"
echo "tail_q_v_0000 = $&v(tailq)"
echo "vce_max_v_0000 = $&vce_zero_max"
echo "vce_min_v_0000 = $&vce_zero_min"

* I vector against code, Q at 0
foreach code 31 24 16 8 4 2
  alter vcode_i dc = $code
  ac lin 1 24.1g 24.1g
  let gain = (v(outp) - v(outn)) / (v(vip) - v(vin))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  echo "gain_i_c{$code}_db = $&gain_db"
  echo "phase_i_c{$code}_deg = $&phase"
end
alter vcode_i dc = 31
ac lin 1 24.1g 24.1g
let gain = (v(outp) - v(outn)) / (v(vip) - v(vin))
let gain_fs = db(gain)
echo "gain_fs_db = $&gain_fs"

* inverted polarity at code 31
alter vipol dc = $logic_high
ac lin 1 24.1g 24.1g
let gain = (v(outp) - v(outn)) / (v(vip) - v(vin))
let phase = 180 / pi * cph(gain)
let gain_db = db(gain)
echo "gain_i_inverted_db = $&gain_db"
echo "phase_i_inverted_deg = $&phase"
alter vipol dc = 0

* Q vector alone at code 31
alter vcode_i dc = 0
alter vcode_q dc = 31
alter @vsip[acmag] = 0
alter @vsin[acmag] = 0
alter @vsqp[acmag] = 0.5
alter @vsqn[acmag] = 0.5
alter @vsqn[acphase] = 180
ac lin 1 24.1g 24.1g
let gain = (v(outp) - v(outn)) / (v(vqp) - v(vqn))
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
echo "gain_q_fs_db = $&gain_db"
echo "phase_q_c31_deg = $&phase"
.endc
.end
