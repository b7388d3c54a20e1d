v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VQP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VQN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=TAILI}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=TAILQ}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=IPOL}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=QPOL}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=OUTN}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VBN}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=VCC}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=GND}
