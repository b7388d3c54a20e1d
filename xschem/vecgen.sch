v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VIP}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VIN}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VQP}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VQN}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VBN}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VCC}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=GND}
