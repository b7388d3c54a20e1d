tamebeam channel: decoder in d_cosim through all 32 entries, RF off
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
xnext_p outp vcc 0 next_stage
xnext_n outn vcc 0 next_stage

* decoder; both vectors list the most significant bit first, as the Icarus bridge maps them
astimulus [ din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 ] stimulus
.model stimulus d_source(input_file="$ROOT/build/rtl/cosim_stimulus.txt")
adecoder [ din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 ]
+ [ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ] null decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decoder_cosim.vvp"]
abridge [ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 ]
+ [ drive_range drive_i0 drive_i1 drive_i2 drive_i3 drive_i4 drive_ipol
+ drive_q0 drive_q1 drive_q2 drive_q3 drive_q4 drive_qpol drive_en ] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd_lv} t_rise=100p t_fall=100p)

* standard-cell buffers onto the control pins
xbuffer_range range drive_range vdd 0 sg13g2_buf_1
xbuffer_i0 i0 drive_i0 vdd 0 sg13g2_buf_1
xbuffer_i1 i1 drive_i1 vdd 0 sg13g2_buf_1
xbuffer_i2 i2 drive_i2 vdd 0 sg13g2_buf_1
xbuffer_i3 i3 drive_i3 vdd 0 sg13g2_buf_1
xbuffer_i4 i4 drive_i4 vdd 0 sg13g2_buf_1
xbuffer_ipol ipol drive_ipol vdd 0 sg13g2_buf_1
xbuffer_q0 q0 drive_q0 vdd 0 sg13g2_buf_1
xbuffer_q1 q1 drive_q1 vdd 0 sg13g2_buf_1
xbuffer_q2 q2 drive_q2 vdd 0 sg13g2_buf_1
xbuffer_q3 q3 drive_q3 vdd 0 sg13g2_buf_1
xbuffer_q4 q4 drive_q4 vdd 0 sg13g2_buf_1
xbuffer_qpol qpol drive_qpol vdd 0 sg13g2_buf_1
xbuffer_en en drive_en vdd 0 sg13g2_buf_1

* d_cosim runs the decoder once ngspice has accepted a step, and cuts back a step that passes a
* clock edge by more than its 1 ns output delay. Such a cut after a long step stopped the run with
* "timestep too small", so breakpoints 1 ns and 0.5 ns ahead of each code change keep the step
* across it short.
.include $ROOT/build/rtl/cosim_pacing.spice

* Each tail current is read on its own as the mean drop across its two 10 Ohm emitter resistors,
* so that one tail's settling cannot hide behind the other's. The table steps both codes together
* to make every step a large one.
* Trapezoidal integration rings from point to point by about 8 uV on the 10 Ohm drops, which is
* 2 % of a code-1 tail, so the run uses gear.
.options method=gear
.control
save v(xdut.tail_i) v(xdut.tail_q) v(xdut.xmodulator.degeneration_i1) v(xdut.xmodulator.degeneration_i2)
+ v(xdut.xmodulator.degeneration_q1) v(xdut.xmodulator.degeneration_q2)
* Steps of up to 20 ns cross the reset, the table load and the wake-up wait, and the truncation
* error control refines them at each code change. ngspice lowers trtol to 1 when XSPICE devices are
* present. It stays there, because 3, 5 and 7 stopped runs at ss with "timestep too small" in the
* bias HBTs at a code change.
tran 0.1n 3.7u 0 20n
let drop_i = (v(xdut.xmodulator.degeneration_i1) + v(xdut.xmodulator.degeneration_i2))/2 - v(xdut.tail_i)
let drop_q = (v(xdut.xmodulator.degeneration_q1) + v(xdut.xmodulator.degeneration_q2))/2 - v(xdut.tail_q)
set wr_singlescale
wrdata settle.dat drop_i drop_q
.endc
.end
