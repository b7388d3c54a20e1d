v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=IBIAS}
C {iopin.sym} 1060 -400 0 1 {name=p2 lab=IREF}
C {iopin.sym} 0 200 0 1 {name=p8 lab=EN}
C {iopin.sym} 860 -300 0 0 {name=p3 lab=VBN}
C {iopin.sym} 1820 -250 0 0 {name=p4 lab=VGDAC}
C {iopin.sym} 3700 120 0 0 {name=p10 lab=ENABLE}
C {iopin.sym} 3700 200 0 0 {name=p11 lab=ENABLE_BAR}
C {iopin.sym} 0 -480 0 1 {name=p5 lab=VCC}
C {iopin.sym} 0 120 0 1 {name=p9 lab=VDD}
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
C {sg13g2_pr/rppd.sym} 1850 250 0 0 {name=RIN w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 1850 220 1850 200 {}
N 1850 200 1890 200 {}
C {lab_pin.sym} 1890 200 0 1 {name=l101 lab=EN}
N 1850 280 1850 300 {}
N 1850 300 1890 300 {}
C {lab_pin.sym} 1890 300 0 1 {name=l102 lab=enable_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 120 2220 100 {}
N 2220 100 2260 100 {}
C {lab_pin.sym} 2260 100 0 1 {name=l103 lab=VDD}
N 2180 150 2160 150 {}
C {lab_pin.sym} 2160 150 0 0 {name=l104 lab=enable_in}
N 2220 180 2220 200 {}
N 2220 200 2260 200 {}
C {lab_pin.sym} 2260 200 0 1 {name=l105 lab=core_off}
N 2220 150 2260 150 {}
C {lab_pin.sym} 2260 150 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 290 2220 270 {}
N 2220 270 2260 270 {}
C {lab_pin.sym} 2260 270 0 1 {name=l107 lab=core_off}
N 2180 320 2160 320 {}
C {lab_pin.sym} 2160 320 0 0 {name=l108 lab=enable_in}
N 2220 350 2220 370 {}
N 2220 370 2260 370 {}
C {lab_pin.sym} 2260 370 0 1 {name=l109 lab=GND}
N 2220 320 2260 320 {}
C {lab_pin.sym} 2260 320 0 1 {name=l110 lab=GND}
C {sg13g2_pr/rppd.sym} 2750 100 0 0 {name=RLS w=0.5e-6 l=195e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 2750 70 2750 50 {}
N 2750 50 2790 50 {}
C {lab_pin.sym} 2790 50 0 1 {name=l111 lab=VCC}
N 2750 130 2750 150 {}
N 2750 150 2790 150 {}
C {lab_pin.sym} 2790 150 0 1 {name=l112 lab=level_bar}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 320 0 0 {name=MLN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2770 290 2770 270 {}
N 2770 270 2810 270 {}
C {lab_pin.sym} 2810 270 0 1 {name=l113 lab=level_bar}
N 2730 320 2710 320 {}
C {lab_pin.sym} 2710 320 0 0 {name=l114 lab=enable_in}
N 2770 350 2770 370 {}
N 2770 370 2810 370 {}
C {lab_pin.sym} 2810 370 0 1 {name=l115 lab=GND}
N 2770 320 2810 320 {}
C {lab_pin.sym} 2810 320 0 1 {name=l116 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 150 0 0 {name=MBP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3270 120 3270 100 {}
N 3270 100 3310 100 {}
C {lab_pin.sym} 3310 100 0 1 {name=l117 lab=VCC}
N 3230 150 3210 150 {}
C {lab_pin.sym} 3210 150 0 0 {name=l118 lab=level_bar}
N 3270 180 3270 200 {}
N 3270 200 3310 200 {}
C {lab_pin.sym} 3310 200 0 1 {name=l119 lab=ENABLE}
N 3270 150 3310 150 {}
C {lab_pin.sym} 3310 150 0 1 {name=l120 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 320 0 0 {name=MBN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3270 290 3270 270 {}
N 3270 270 3310 270 {}
C {lab_pin.sym} 3310 270 0 1 {name=l121 lab=ENABLE}
N 3230 320 3210 320 {}
C {lab_pin.sym} 3210 320 0 0 {name=l122 lab=level_bar}
N 3270 350 3270 370 {}
N 3270 370 3310 370 {}
C {lab_pin.sym} 3310 370 0 1 {name=l123 lab=GND}
N 3270 320 3310 320 {}
C {lab_pin.sym} 3310 320 0 1 {name=l124 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 150 0 0 {name=MBP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3520 120 3520 100 {}
N 3520 100 3560 100 {}
C {lab_pin.sym} 3560 100 0 1 {name=l125 lab=VCC}
N 3480 150 3460 150 {}
C {lab_pin.sym} 3460 150 0 0 {name=l126 lab=ENABLE}
N 3520 180 3520 200 {}
N 3520 200 3560 200 {}
C {lab_pin.sym} 3560 200 0 1 {name=l127 lab=ENABLE_BAR}
N 3520 150 3560 150 {}
C {lab_pin.sym} 3560 150 0 1 {name=l128 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 320 0 0 {name=MBN2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3520 290 3520 270 {}
N 3520 270 3560 270 {}
C {lab_pin.sym} 3560 270 0 1 {name=l129 lab=ENABLE_BAR}
N 3480 320 3460 320 {}
C {lab_pin.sym} 3460 320 0 0 {name=l130 lab=ENABLE}
N 3520 350 3520 370 {}
N 3520 370 3560 370 {}
C {lab_pin.sym} 3560 370 0 1 {name=l131 lab=GND}
N 3520 320 3560 320 {}
C {lab_pin.sym} 3560 320 0 1 {name=l132 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=MSB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 -330 2220 -350 {}
N 2220 -350 2260 -350 {}
C {lab_pin.sym} 2260 -350 0 1 {name=l133 lab=IBIAS}
N 2180 -300 2160 -300 {}
C {lab_pin.sym} 2160 -300 0 0 {name=l134 lab=level_bar}
N 2220 -270 2220 -250 {}
N 2220 -250 2260 -250 {}
C {lab_pin.sym} 2260 -250 0 1 {name=l135 lab=GND}
N 2220 -300 2260 -300 {}
C {lab_pin.sym} 2260 -300 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MSR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 -330 2520 -350 {}
N 2520 -350 2560 -350 {}
C {lab_pin.sym} 2560 -350 0 1 {name=l137 lab=IREF}
N 2480 -300 2460 -300 {}
C {lab_pin.sym} 2460 -300 0 0 {name=l138 lab=core_off}
N 2520 -270 2520 -250 {}
N 2520 -250 2560 -250 {}
C {lab_pin.sym} 2560 -250 0 1 {name=l139 lab=GND}
N 2520 -300 2560 -300 {}
C {lab_pin.sym} 2560 -300 0 1 {name=l140 lab=GND}
T {channel enable} 2000 -580 0 0 0.4 0.4 {}
T {EN input, 20 kOhm like the DAC bits} 1760 330 0 0 0.3 0.3 {}
T {level shift to VCC: 25 uA while enabled,} 2620 -40 0 0 0.3 0.3 {}
T {none while off} 2620 -22 0 0 0.3 0.3 {}
T {ENABLE for the modulator footers,} 3150 -40 0 0 0.3 0.3 {}
T {ENABLE_BAR for the divider headers} 3150 -22 0 0 0.3 0.3 {}
T {MBN2 long and narrow, so ENABLE_BAR} 3150 420 0 0 0.3 0.3 {}
T {falls over about 100 ns and the vecgen} 3150 438 0 0 0.3 0.3 {}
T {and outbuf cascodes come on after VBN} 3150 456 0 0 0.3 0.3 {}
T {reference shunts while off. IBIAS sits near} 2100 -420 0 0 0.3 0.3 {}
T {two VBE while on, so its shunt is hv} 2100 -402 0 0 0.3 0.3 {}
