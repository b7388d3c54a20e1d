* bench references: PTAT 20 uA into IBIAS and IREF, 1 MOhm and 0.5 pF beside each
.subckt bench_references ibias iref vcc vdd gnd
bbias vcc ibias i=20u*(temper+273.15)/300.15
rbias vcc ibias 1meg
cbias vcc ibias 0.5p
bref vdd iref i=20u*(temper+273.15)/300.15
rref vdd iref 1meg
cref vdd iref 0.5p
.ends bench_references
