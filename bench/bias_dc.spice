tamebeam bias: VBN, unit mirror current, VGDAC and supply currents
.include bench/lib/references.spice

* stand-in for the RF mirrors on VBN: 105 units (21 mA at 27 C) in eleven
* groups, each behind a 1 kOhm, 2 pF base filter, until the channel top exists
.subckt mirror_load vbn coll gnd
xf1 vbn b1 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc1 b1 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq1 coll b1 e1 gnd npn13G2 Nx=10
xr1 e1 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf2 vbn b2 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc2 b2 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq2 coll b2 e2 gnd npn13G2 Nx=10
xr2 e2 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf3 vbn b3 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc3 b3 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq3 coll b3 e3 gnd npn13G2 Nx=10
xr3 e3 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf4 vbn b4 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc4 b4 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq4 coll b4 e4 gnd npn13G2 Nx=10
xr4 e4 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf5 vbn b5 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc5 b5 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq5 coll b5 e5 gnd npn13G2 Nx=10
xr5 e5 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf6 vbn b6 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc6 b6 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq6 coll b6 e6 gnd npn13G2 Nx=10
xr6 e6 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf7 vbn b7 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc7 b7 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq7 coll b7 e7 gnd npn13G2 Nx=10
xr7 e7 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf8 vbn b8 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc8 b8 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq8 coll b8 e8 gnd npn13G2 Nx=10
xr8 e8 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf9 vbn b9 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc9 b9 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq9 coll b9 e9 gnd npn13G2 Nx=10
xr9 e9 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf10 vbn b10 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc10 b10 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq10 coll b10 e10 gnd npn13G2 Nx=10
xr10 e10 gnd gnd rppd w=10e-6 l=3.6e-6 b=0 m=1
xf11 vbn b11 gnd rppd w=1e-6 l=3.6e-6 b=0 m=1
xc11 b11 gnd cap_cmim w=36e-6 l=36e-6 m=1
xq11 coll b11 e11 gnd npn13G2 Nx=5
xr11 e11 gnd gnd rppd w=5e-6 l=3.6e-6 b=0 m=1
.ends mirror_load

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}

* references and bias cell
xref ibias iref vcc vdd 0 bench_references
xb ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias

* loads on VBN, collectors held at 1.2 V
vload coll 0 1.2
xload vbn coll 0 mirror_load
vunit unit_coll 0 1.2
xunit unit_coll vbn unit_emitter 0 npn13G2 Nx=1
xru unit_emitter 0 0 rppd w=1e-6 l=3.6e-6 b=0 m=1

* power-up copy on its own supply source: both references at zero current,
* so only their 1 MOhm and 0.5 pF remain, with the same mirror load
vcc_off vcc_off 0 {vdd}
rbias_off vcc_off ibias_off 1meg
cbias_off vcc_off ibias_off 0.5p
rref_off vdd iref_off 1meg
cref_off vdd iref_off 0.5p
xb_off ibias_off iref_off vdd vbn_off vgdac_off enable_off enable_bar_off vcc_off vdd 0 bias
vload_off coll_off 0 1.2
xload_off vbn_off coll_off 0 mirror_load

* disabled copy on its own supply sources: EN low with both references on, the same mirror load
vcc_dis vcc_dis 0 {vdd}
vdd_dis vdd_dis 0 {vdd_lv}
xref_dis ibias_dis iref_dis vcc_dis vdd_dis 0 bench_references
xb_dis ibias_dis iref_dis 0 vbn_dis vgdac_dis enable_dis enable_bar_dis vcc_dis vdd_dis 0 bias
vload_dis coll_dis 0 1.2
xload_dis vbn_dis coll_dis 0 mirror_load

* die temperature in kelvin as a node, for the PTAT target
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg

.control
op
let i_unit = -1e6 * i(vunit)
let i_target = 200 * v(kelvin) / 300.15
let unit_error = 100 * (i_unit / i_target - 1)
let i_load = -1e3 * i(vload)
let i_vcc = -1e6 * i(vcc)
let i_vdd = -1e6 * i(vdd)
let vce_qd = v(ibias) - v(xb.ref_collector)
let vce_qr = v(xb.ref_collector) - v(xb.ref_emitter)
let vgs_mf = v(ibias) - v(vbn)
echo "vbn_v = $&v(vbn)"
echo "i_unit_ua = $&i_unit"
echo "unit_error_pct = $&unit_error"
echo "i_load_ma = $&i_load"
echo "vgdac_v = $&v(vgdac)"
echo "ivcc_ua = $&i_vcc"
echo "ivdd_ua = $&i_vdd"
echo "vce_qd_v = $&vce_qd"
echo "vce_qr_v = $&vce_qr"
echo "vgs_mf_v = $&vgs_mf"

* power-up copy
let vce_qd_off = v(ibias_off) - v(xb_off.ref_collector)
let vce_qr_off = v(xb_off.ref_collector) - v(xb_off.ref_emitter)
echo "vbn_v_refs_off = $&v(vbn_off)"
echo "vgdac_v_refs_off = $&v(vgdac_off)"
echo "vce_qd_v_refs_off = $&vce_qd_off"
echo "vce_qr_v_refs_off = $&vce_qr_off"

* disabled copy: the references flow into the shunts
let i_load_dis = -1e6 * i(vload_dis)
let i_vcc_dis = -1e6 * i(vcc_dis)
echo "vbn_v_disabled = $&v(vbn_dis)"
echo "vgdac_v_disabled = $&v(vgdac_dis)"
echo "ibias_v_disabled = $&v(ibias_dis)"
echo "iref_v_disabled = $&v(iref_dis)"
echo "i_load_ua_disabled = $&i_load_dis"
echo "ivcc_ua_disabled = $&i_vcc_dis"
echo "enable_v = $&v(enable)"
echo "enable_bar_v = $&v(enable_bar)"
echo "enable_v_disabled = $&v(enable_dis)"
echo "enable_bar_v_disabled = $&v(enable_bar_dis)"
.endc
.end
