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
C {iopin.sym} -600 -280 0 0 {name=p7 lab=GND}
T {VBN reference leg} -120 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ref_collector}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=ref_collector}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ref_base}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=ref_emitter}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=GND}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR w=1e-6 l=49.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=ref_emitter}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=GND}
T {RR = 10 units plus VT ln10 / 20 uA} -160 60 0 0 0.2 0.2 {}
T {so QR at 20 uA sets one unit to 200 uA} -160 80 0 0 0.2 0.2 {}
T {QD keeps QR at VCE near 0.8 V} -160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RQ w=1e-6 l=19e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=ref_base}
T {loop break point for bias_loop} 240 -240 0 0 0.2 0.2 {}
T {beta helper} 380 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MF l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 420 -370 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=GND}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RS w=1e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=GND}
T {standing current 0.1 mA} 440 -170 0 0 0.2 0.2 {}
T {hv NMOS follower, drain on VCC, because an HBT here} 440 -680 0 0 0.2 0.2 {}
T {sees 1.8 V VCE while VBN is still low at power-up} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 600 -370 0 0 {name=l24 lab=GND}
T {dominant pole, 0.6 pF} 640 -430 0 0 0.2 0.2 {}
T {DAC gate reference} 780 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RG w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} 800 -570 0 0 {name=l26 lab=VGDAC}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MR l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} 780 -400 0 0 {name=l28 lab=VGDAC}
C {lab_pin.sym} 820 -370 0 0 {name=l29 lab=GND}
C {lab_pin.sym} 820 -400 0 0 {name=l30 lab=GND}
T {8 of the 25 unit fingers, LSB = 25/8 IREF} 840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CG1 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l31 lab=VGDAC}
C {lab_pin.sym} 1000 -370 0 0 {name=l32 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CG2 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l33 lab=VGDAC}
C {lab_pin.sym} 1000 -170 0 0 {name=l34 lab=GND}
T {VGDAC decoupling, 21 pF} 1040 -430 0 0 0.2 0.2 {}
