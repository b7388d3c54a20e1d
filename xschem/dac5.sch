v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=B0}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=B1}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=B2}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=B3}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=B4}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VGDAC}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=GND}
