* tamebeam receive channel: leaf cells wired, with the peaking coils and wire estimates between them
.subckt tamebeam_channel rfin outp outn range en i0 i1 i2 i3 i4 ipol q0 q1 q2 q3 q4 qpol ibias iref vcc vdd gnd

* references, and the enable lines on VCC
xbias ibias iref en vbn vgdac enable enable_bar vcc vdd gnd bias

* RF path
xlna rfin rfout range vbn vcc vdd gnd lna
xvecgen rfout vip vin vqp vqn vbn enable_bar vcc gnd vecgen
xmodulator vip vin vqp vqn tail_i tail_q ipol qpol mod_p mod_n tap_p tap_n vbn enable vcc vdd gnd modulator
xoutbuf mod_p mod_n outp outn vbn enable_bar vcc gnd outbuf

* modulator shunt peaking, outside the drawn core
xpeak_p tap_p mod_p coil l=200p q=15
xpeak_n tap_n mod_n coil l=200p q=15

* weights
xdac_i i0 i1 i2 i3 i4 tail_i vgdac vdd gnd dac5
xdac_q q0 q1 q2 q3 q4 tail_q vgdac vdd gnd dac5

* wires between blocks, estimated
xwire_vip vip gnd cparasitic c=10f
xwire_vin vin gnd cparasitic c=10f
xwire_vqp vqp gnd cparasitic c=10f
xwire_vqn vqn gnd cparasitic c=10f
xwire_tail_i tail_i gnd cparasitic c=10f
xwire_tail_q tail_q gnd cparasitic c=10f
xwire_mod_p mod_p gnd cparasitic c=15f
xwire_mod_n mod_n gnd cparasitic c=15f
.ends tamebeam_channel
