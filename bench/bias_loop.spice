tamebeam bias: phase margin of the VBN beta-helper loop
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
xb ibias iref vbn vgdac vcc vdd 0 bias

* loads on VBN, collectors held at 1.2 V
vload coll 0 1.2
xload vbn coll 0 mirror_load

* loop break at the QR base. The 1 F capacitor pins that node to the probe
* in AC while RQ keeps the DC path from VBN, so the operating point is the
* closed-loop one. RQ then loads VBN with its 19 kOhm to AC ground, which
* is small beside the mirror load already there.
vprobe probe 0 dc 0 ac 1
cbreak probe xb.ref_base 1

.control
op
ac dec 50 1k 10g
let loop = -v(vbn) / v(xb.ref_base)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=1k
let phase_margin = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity_mhz"
.endc
.end
