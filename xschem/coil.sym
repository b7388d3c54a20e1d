v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil l=@l q=@q"
template="name=L1
spiceprefix=X
l=300p
q=15"}
V {}
S {}
E {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l q=@q} 15 -6.25 0 0 0.2 0.2 {}
