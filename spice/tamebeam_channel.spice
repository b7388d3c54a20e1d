* tamebeam receive channel: leaf cells wired, no devices of its own
.subckt tamebeam_channel rfin outp outn range i0 i1 i2 i3 i4 ipol q0 q1 q2 q3 q4 qpol ibias iref vcc vdd gnd

* references
xbias ibias iref vbn vgdac vcc vdd gnd bias

* RF path
xlna rfin rfout range vbn vcc vdd gnd lna
xvecgen rfout vip vin vqp vqn vbn vcc gnd vecgen
xmodulator vip vin vqp vqn tail_i tail_q ipol qpol mod_p mod_n vbn vcc vdd gnd modulator
xoutbuf mod_p mod_n outp outn vbn vcc gnd outbuf

* weights
xdac_i i0 i1 i2 i3 i4 tail_i vgdac vdd gnd dac5
xdac_q q0 q1 q2 q3 q4 tail_q vgdac vdd gnd dac5
.ends tamebeam_channel
