* lumped coil with series loss, Q set at 24.1 GHz
.subckt coil p m l=300p q=15
l1 p mid {l}
r1 mid m {2*3.14159265*24.1e9*l/q}
.ends coil
