* bench references: PTAT 20 uA into IBIAS and IREF, 1 MOhm and 0.5 pF beside each
.subckt bench_references ibias iref vcc vdd gnd
bbias vcc ibias i=20u*(temper+273.15)/300.15
rbias vcc ibias 1meg
cbias vcc ibias 0.5p
bref vdd iref i=20u*(temper+273.15)/300.15
rref vdd iref 1meg
cref vdd iref 0.5p
.ends bench_references

* the same references, scaled by v(enable) from 0 to 1, for power-up sequences
.subckt bench_references_gated ibias iref vcc vdd gnd enable
bbias vcc ibias i=20u*(temper+273.15)/300.15*v(enable)
rbias vcc ibias 1meg
cbias vcc ibias 0.5p
bref vdd iref i=20u*(temper+273.15)/300.15*v(enable)
rref vdd iref 1meg
cref vdd iref 0.5p
.ends bench_references_gated
