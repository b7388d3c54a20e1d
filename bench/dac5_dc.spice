tamebeam dac5: LSB, full scale, keep-alive, linearity and settling
.include bench/lib/references.spice

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}

* references and bias cell
xref ibias iref vcc vdd 0 bench_references
xb ibias iref vdd vbn vgdac enable enable_bar vcc vdd 0 bias

* code as a voltage, bits decoded from it and fed through 100 Ohm
vcode code 0 0
bb0 drive0 0 v={vdd_lv} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bb1 drive1 0 v={vdd_lv} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 drive2 0 v={vdd_lv} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 drive3 0 v={vdd_lv} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 drive4 0 v={vdd_lv} * floor((v(code) + 0.5) / 16)
rb0 drive0 b0 100
rb1 drive1 b1 100
rb2 drive2 b2 100
rb3 drive3 b3 100
rb4 drive4 b4 100

* DAC into a tail held at 0.45 V
xdac b0 b1 b2 b3 b4 iout vgdac vdd 0 dac5
vtail iout 0 0.45

* second DAC on the same VGDAC for settling, stepped 0 to 31 to 0 with
* 50 ps edges through 100 Ohm into an HBT emitter like the Gilbert tail
vstep step_drive 0 dc 0 pulse(0 {vdd_lv} 5n 50p 50p 35n 100n)
rs0 step_drive s0 100
rs1 step_drive s1 100
rs2 step_drive s2 100
rs3 step_drive s3 100
rs4 step_drive s4 100
xstep s0 s1 s2 s3 s4 step_tail vgdac vdd 0 dac5
vsense step_emitter step_tail 0
xtail vcc tail_base step_emitter 0 npn13G2 Nx=4
vtail_base tail_base 0 1.3

.control
dc vcode 0 31 1
let current = -1e6 * i(vtail)

* LSB from the end points, keep-alive at code 0
let keep_alive = current[0]
let full_scale = current[31] / 1000
let lsb = (current[31] - current[0]) / 31
let ideal = current[0] + lsb * v(code)
let inl = (current - ideal) / lsb
let steps = (current[1,31] - current[0,30]) / lsb - 1
let dnl_worst = vecmax(abs(steps))
let inl_worst = vecmax(abs(inl))
let keep_alive_lsb = keep_alive / lsb
echo "lsb_ua = $&lsb"
echo "fs_ma = $&full_scale"
echo "keep_alive_ua = $&keep_alive"
echo "keep_alive_lsb = $&keep_alive_lsb"
echo "dnl_lsb = $&dnl_worst"
echo "inl_lsb = $&inl_worst"
let vgdac = v(vgdac)[0]
echo "vgdac_v = $&vgdac"

* full scale at the 0.3 V compliance point
set full_scale_tail = $&full_scale
alter vtail dc = 0.3
alter vcode dc = 31
op
let full_scale_compliance = -1e3 * i(vtail)
let compliance_loss = 100 * (1 - full_scale_compliance / $full_scale_tail)
echo "fs_at_0v3_ma = $&full_scale_compliance"
echo "compliance_loss_pct = $&compliance_loss"

* settling of the stepped DAC, and the kick it leaves on the static one
alter vtail dc = 0.45
tran 10p 75n
let step_current = i(vsense)
let static_current = -i(vtail)
meas tran up_final find step_current at=39n
meas tran down_final find step_current at=74n
meas tran static_final find static_current at=39n
let up_error = abs(step_current - up_final) - 0.01 * up_final
let down_error = abs(step_current - down_final) - 0.01 * up_final
meas tran up_done when up_error=0 cross=last from=5n to=39n
meas tran down_done when down_error=0 cross=last from=40n to=74n
let settle_up = (up_done - 5e-9) * 1e9
let settle_down = (down_done - 40e-9) * 1e9
let kick = 100 * vecmax(abs(static_current - static_final)) / static_final
let static_error = abs(static_current - static_final) - 0.01 * static_final
meas tran static_done when static_error=0 cross=last from=5n to=39n
let static_settle = (static_done - 5e-9) * 1e9
let tail_v = v(step_tail)
meas tran tail_fs find tail_v at=39n
meas tran tail_zero find tail_v at=74n
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
echo "static_kick_pct = $&kick"
echo "static_settle_ns = $&static_settle"
echo "tail_v = $&tail_fs"
echo "tail_code0_v = $&tail_zero"
.endc
.end
