v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=IREF}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VBN}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VGDAC}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VCC}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=GND}
