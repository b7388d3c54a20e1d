tamebeam lna: test
.include bench/lib/references.spice
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
xref ibias iref vcc vdd 0 bench_references
xb ibias iref vbn vgdac vcc vdd 0 bias
.control
op
print v(ibias)
echo "x_v = $&v(ibias)"
.endc
.end
