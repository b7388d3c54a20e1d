v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=IBIAS}
C {iopin.sym} 1060 -400 0 1 {name=p2 lab=IREF}
C {iopin.sym} 860 -300 0 0 {name=p3 lab=VBN}
C {iopin.sym} 1820 -250 0 0 {name=p4 lab=VGDAC}
C {iopin.sym} 0 -480 0 1 {name=p5 lab=VCC}
C {iopin.sym} 0 0 0 1 {name=p7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 460 -330 0 1 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 -210 0 1 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 440 -100 0 0 {name=RR w=1e-6 l=49.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 -180 2 1 {name=RQ w=1e-6 l=19e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -400 0 0 {name=MF l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -80 0 0 {name=RS w=1e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 60 -250 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 -340 0 0 {name=RG w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -250 0 1 {name=MR l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 -200 0 0 {name=CG1 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 -200 0 0 {name=CG2 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {VBN reference leg} 300 -580 0 0 0.4 0.4 {}
T {QD keeps QR at VCE near 0.8 V} 80 -385 0 0 0.3 0.3 {}
T {dominant pole, 0.6 pF} 75 -205 0 0 0.3 0.3 {}
T {RR = 10 units plus VT ln10 / 20 uA} 80 -120 0 0 0.3 0.3 {}
T {so QR at 20 uA sets one unit to 200 uA} 80 -100 0 0 0.3 0.3 {}
T {loop break point} 715 -200 0 0 0.3 0.3 {}
T {for bias_loop} 715 -182 0 0 0.3 0.3 {}
T {beta helper} 560 -580 0 0 0.4 0.4 {}
T {hv NMOS follower, drain on VCC, because an HBT here} 560 -535 0 0 0.3 0.3 {}
T {sees 1.8 V VCE while VBN is still low at power-up} 560 -517 0 0 0.3 0.3 {}
T {standing current 0.1 mA} 715 -40 0 0 0.3 0.3 {}
T {DAC gate reference} 1060 -580 0 0 0.4 0.4 {}
T {8 of the 25 unit fingers,} 1100 -200 0 0 0.3 0.3 {}
T {LSB = 25/8 IREF} 1100 -182 0 0 0.3 0.3 {}
T {VGDAC decoupling, 21 pF} 1540 -290 0 0 0.3 0.3 {}
N 0 -400 60 -400 {}
N 60 -400 60 -280 {}
N 60 -220 60 0 {}
N 60 -400 440 -400 {}
N 440 -400 440 -360 {}
N 440 -400 480 -400 {}
N 480 -400 480 -330 {}
N 440 -300 440 -270 {}
N 440 -270 440 -240 {}
N 440 -180 440 -150 {}
N 440 -150 440 -130 {}
N 440 -70 440 0 {}
N 440 -330 390 -330 {}
N 440 -210 390 -210 {}
N 480 -210 520 -210 {}
N 480 -400 660 -400 {}
N 700 -430 700 -480 {}
N 0 -480 700 -480 {}
N 700 -400 706 -400 {}
N 706 -400 706 -355 {}
N 700 -370 700 -300 {}
N 700 -300 700 -150 {}
N 700 -150 700 -110 {}
N 700 -50 700 0 {}
N 520 -150 700 -150 {}
N 700 -300 860 -300 {}
N 1060 -400 1340 -400 {}
N 1340 -400 1340 -280 {}
N 1340 -400 1460 -400 {}
N 1460 -400 1460 -370 {}
N 1460 -310 1460 -250 {}
N 1460 -250 1380 -250 {}
N 1340 -250 1340 -220 {}
N 1340 -220 1340 0 {}
N 1460 -250 1560 -250 {}
N 1560 -250 1560 -230 {}
N 1560 -250 1760 -250 {}
N 1760 -250 1760 -230 {}
N 1760 -250 1820 -250 {}
N 1560 -170 1560 0 {}
N 1760 -170 1760 0 {}
N 0 0 1760 0 {}
C {lab_pin.sym} 440 -270 0 0 {name=l1 lab=ref_collector}
C {lab_pin.sym} 440 -150 0 0 {name=l2 lab=ref_emitter}
C {lab_pin.sym} 390 -330 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 390 -210 0 0 {name=l4 lab=GND}
C {lab_wire.sym} 480 -210 0 1 {name=l5 lab=ref_base}
C {lab_pin.sym} 706 -355 0 1 {name=l6 lab=GND}
