v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 2630 540 0 1 {name=p1 lab=VIP}
C {iopin.sym} 3770 540 0 0 {name=p2 lab=VIN}
C {iopin.sym} 2630 1690 0 1 {name=p3 lab=VQP}
C {iopin.sym} 3770 1690 0 0 {name=p4 lab=VQN}
C {iopin.sym} 3800 790 0 0 {name=p5 lab=TAILI}
C {iopin.sym} 3800 1940 0 0 {name=p6 lab=TAILQ}
C {iopin.sym} 0 470 0 1 {name=p7 lab=IPOL}
C {iopin.sym} 0 1620 0 1 {name=p8 lab=QPOL}
C {iopin.sym} 3800 300 0 0 {name=p9 lab=OUTP}
C {iopin.sym} 3800 250 0 0 {name=p10 lab=OUTN}
C {iopin.sym} 3180 160 0 0 {name=p15 lab=TAPP}
C {iopin.sym} 3430 160 0 0 {name=p16 lab=TAPN}
C {iopin.sym} 4200 1710 0 1 {name=p11 lab=VBN}
C {iopin.sym} 4200 1760 0 1 {name=p17 lab=ENABLE}
C {iopin.sym} 0 0 0 1 {name=p12 lab=VCC}
C {iopin.sym} 220 460 0 1 {name=p13 lab=VDD}
C {iopin.sym} 0 2050 0 1 {name=p14 lab=GND}
C {sg13g2_pr/rppd.sym} 3100 90 0 0 {name=RLP w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3350 90 0 0 {name=RLN w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4050 330 0 0 {name=RBT w=1e-6 l=22.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 4030 470 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 4050 580 0 0 {name=RBB w=1e-6 l=9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4270 460 0 0 {name=CBL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4300 1740 0 0 {name=RVF w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4420 1860 0 0 {name=CVF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 570 0 0 {name=CCIP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3700 570 0 0 {name=CCIN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 660 2 1 {name=RFIP w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3610 660 2 1 {name=RFIN w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2930 600 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 3470 600 0 1 {name=QI2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2830 420 0 0 {name=QI3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3070 420 0 1 {name=QI4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3330 420 0 0 {name=QI5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3570 420 0 1 {name=QI6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1530 120 0 0 {name=RUIP w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=RDIP w=1e-6 l=25.07e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2010 120 0 0 {name=RUII w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=RDII w=1e-6 l=25.07e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=CLIP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 260 0 0 {name=CLII model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1400 380 0 0 {name=QSIP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2140 380 0 1 {name=QSII model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1750 560 0 0 {name=QTI model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1770 680 0 0 {name=RTI w=1e-6 l=1.165e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2000 560 0 0 {name=RKI w=1e-6 l=24.545e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=RHIP w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} 1100 440 0 0 {name=RLIP w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 650 0 0 {name=MHIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 320 0 0 {name=RHII w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} 800 440 0 0 {name=RLII w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 650 0 0 {name=MHII l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 550 0 0 {name=MPIA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 650 0 0 {name=MNIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 550 0 0 {name=MPIB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 650 0 0 {name=MNIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 1720 0 0 {name=CCQP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3700 1720 0 0 {name=CCQN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 1810 2 1 {name=RFQP w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3610 1810 2 1 {name=RFQN w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2930 1750 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 3470 1750 0 1 {name=QQ2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2830 1570 0 0 {name=QQ3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3070 1570 0 1 {name=QQ4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3330 1570 0 0 {name=QQ5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3570 1570 0 1 {name=QQ6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1530 1270 0 0 {name=RUQP w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 1300 1410 0 0 {name=RDQP w=1e-6 l=25.07e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2010 1270 0 0 {name=RUQI w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2240 1410 0 0 {name=RDQI w=1e-6 l=25.07e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1160 1410 0 0 {name=CLQP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 1410 0 0 {name=CLQI model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1400 1530 0 0 {name=QSQP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2140 1530 0 1 {name=QSQI model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1750 1710 0 0 {name=QTQ model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1770 1830 0 0 {name=RTQ w=1e-6 l=1.165e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 2000 1710 0 0 {name=RKQ w=1e-6 l=24.545e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {sg13g2_pr/rppd.sym} 1000 1470 0 0 {name=RHQP w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} 1100 1590 0 0 {name=RLQP w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1800 0 0 {name=MHQP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 1470 0 0 {name=RHQI w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} 800 1590 0 0 {name=RLQI w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1800 0 0 {name=MHQI l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1700 0 0 {name=MPQA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNQA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1700 0 0 {name=MPQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=MNQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2950 720 0 0 {name=REI1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3450 720 0 0 {name=REI2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2950 1870 0 0 {name=REQ1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3450 1870 0 0 {name=REQ2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1660 380 0 1 {name=QCIP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1880 380 0 0 {name=QCII model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1660 1530 0 1 {name=QCQP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1880 1530 0 0 {name=QCQI model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 4050 1480 0 0 {name=RVH w=1e-6 l=23.28e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {sg13g2_pr/rppd.sym} 4050 1620 0 0 {name=RVL w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {sg13g2_pr/rppd.sym} 100 530 0 0 {name=RPI w=1e-6 l=11.87e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {sg13g2_pr/rppd.sym} 100 1680 0 0 {name=RPQ w=1e-6 l=11.87e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
T {polarity buffers on VDD} 150 390 0 0 0.3 0.3 {}
T {translators,} 810 200 0 0 0.3 0.3 {}
T {high at 0.74 VCC} 810 218 0 0 0.3 0.3 {}
T {quad lines at 0.88 VCC,} 1650 40 0 0 0.3 0.3 {}
T {1.6 kOhm Thevenin} 1650 58 0 0 0.3 0.3 {}
T {one unit plus a 40 kOhm bleed, which holds} 2140 640 0 0 0.3 0.3 {}
T {the switch VCE when VBN is still off} 2140 658 0 0 0.3 0.3 {}
T {I Gilbert cell} 2500 170 0 0 0.4 0.4 {}
T {polarity quad} 3130 326 0 0 0.3 0.3 {}
T {870 fF coupling, 1.6 kOhm} 2450 460 0 0 0.3 0.3 {}
T {feed, 1.4 ns} 2450 478 0 0 0.3 0.3 {}
T {lower pair Nx=4 for low} 3100 550 0 0 0.3 0.3 {}
T {base resistance} 3100 568 0 0 0.3 0.3 {}
T {10 Ohm degeneration} 3120 700 0 0 0.3 0.3 {}
T {for low-range IIP3} 3120 718 0 0 0.3 0.3 {}
T {polarity buffers on VDD} 150 1540 0 0 0.3 0.3 {}
T {translators,} 810 1350 0 0 0.3 0.3 {}
T {high at 0.74 VCC} 810 1368 0 0 0.3 0.3 {}
T {quad lines at 0.88 VCC,} 1650 1190 0 0 0.3 0.3 {}
T {1.6 kOhm Thevenin} 1650 1208 0 0 0.3 0.3 {}
T {one unit plus a 40 kOhm bleed, which holds} 2140 1790 0 0 0.3 0.3 {}
T {the switch VCE when VBN is still off} 2140 1808 0 0 0.3 0.3 {}
T {Q Gilbert cell} 2500 1320 0 0 0.4 0.4 {}
T {polarity quad} 3130 1476 0 0 0.3 0.3 {}
T {870 fF coupling, 1.6 kOhm} 2450 1610 0 0 0.3 0.3 {}
T {feed, 1.4 ns} 2450 1628 0 0 0.3 0.3 {}
T {lower pair Nx=4 for low} 3100 1700 0 0 0.3 0.3 {}
T {base resistance} 3100 1718 0 0 0.3 0.3 {}
T {10 Ohm degeneration} 3120 1850 0 0 0.3 0.3 {}
T {for low-range IIP3} 3120 1868 0 0 0.3 0.3 {}
T {resistors of the level shifters, the clamp divider and the polarity inputs are folded as drawn: l per stripe, b bends, the same model length as straight} 0 -60 0 0 0.3 0.3 {}
T {20 kOhm into each polarity} 0 700 0 0 0.3 0.3 {}
T {input slows the buffer's} 0 718 0 0 0.3 0.3 {}
T {edge, so the inverters'} 0 736 0 0 0.3 0.3 {}
T {Miller kicks stay inside} 0 754 0 0 0.3 0.3 {}
T {1.32 V} 0 772 0 0 0.3 0.3 {}
T {switch clamps: bases 0.05 VCC under the drive} 1170 700 0 0 0.3 0.3 {}
T {lines' high level, so they carry a few percent in} 1170 718 0 0 0.3 0.3 {}
T {operation and hold shift_i while both drive lines} 1170 736 0 0 0.3 0.3 {}
T {are low during a polarity change, which otherwise} 1170 754 0 0 0.3 0.3 {}
T {left the off switch at 2.3 V VCE} 1170 772 0 0 0.3 0.3 {}
T {shared loads, 100 Ohm} 3550 70 0 0 0.3 0.3 {}
T {drop 0.2k V at both codes 31, the outbuf DC level} 3550 88 0 0 0.3 0.3 {}
T {lower-pair base bias,} 4410 400 0 0 0.3 0.3 {}
T {VBE + 0.45 V from VCC} 4410 418 0 0 0.3 0.3 {}
T {divider ratio of VCC - VBE,} 3790 640 0 0 0.3 0.3 {}
T {defined with references off} 3790 658 0 0 0.3 0.3 {}
T {VBN filter} 4200 1650 0 0 0.3 0.3 {}
N 0 470 100 470 {}
N 100 470 100 500 {}
N 100 560 100 600 {}
N 100 600 240 600 {}
N 280 550 280 520 {}
N 280 650 280 680 {}
N 480 550 480 520 {}
N 480 650 480 680 {}
N 240 550 240 600 {}
N 240 600 240 650 {}
N 280 580 280 600 {}
N 280 600 280 620 {}
N 280 600 300 600 {}
N 300 600 440 600 {}
N 440 550 440 600 {}
N 440 600 440 650 {}
N 480 580 480 600 {}
N 480 600 480 620 {}
N 280 520 280 460 {}
N 480 520 480 460 {}
N 220 460 280 460 {}
N 280 460 480 460 {}
N 280 680 280 900 {}
N 480 680 480 900 {}
N 480 600 500 600 {}
N 500 600 600 600 {}
N 600 600 600 650 {}
N 600 650 660 650 {}
N 700 290 700 0 {}
N 700 350 700 380 {}
N 700 620 700 380 {}
N 700 380 800 380 {}
N 800 380 800 410 {}
N 800 470 800 900 {}
N 960 650 940 650 {}
N 1000 290 1000 0 {}
N 1000 350 1000 380 {}
N 1000 620 1000 380 {}
N 1000 380 1100 380 {}
N 1100 380 1380 380 {}
N 1100 380 1100 410 {}
N 1100 470 1100 900 {}
N 1420 380 1490 380 {}
N 1490 380 1640 380 {}
N 1900 380 1970 380 {}
N 1970 380 2120 380 {}
N 1680 380 1700 380 {}
N 1700 380 1860 380 {}
N 2160 380 2180 380 {}
N 1420 410 1420 470 {}
N 1640 410 1640 470 {}
N 1900 410 1900 470 {}
N 2120 410 2120 470 {}
N 1420 470 1640 470 {}
N 1640 470 1770 470 {}
N 1770 470 1900 470 {}
N 1900 470 2000 470 {}
N 2000 470 2120 470 {}
N 1770 530 1770 470 {}
N 1770 560 1820 560 {}
N 1730 560 1710 560 {}
N 1770 590 1770 620 {}
N 1770 620 1770 650 {}
N 1770 710 1770 900 {}
N 2000 470 2000 530 {}
N 2000 590 2000 900 {}
N 1420 350 1420 200 {}
N 1640 350 1640 200 {}
N 1530 90 1530 0 {}
N 1530 150 1530 200 {}
N 1160 200 1300 200 {}
N 1300 200 1420 200 {}
N 1420 200 1530 200 {}
N 1530 200 1640 200 {}
N 1300 200 1300 230 {}
N 1300 290 1300 310 {}
N 1160 200 1160 230 {}
N 1160 290 1160 310 {}
N 1900 350 1900 200 {}
N 2120 350 2120 200 {}
N 2010 90 2010 0 {}
N 2010 150 2010 200 {}
N 1900 200 2010 200 {}
N 2010 200 2120 200 {}
N 2120 200 2240 200 {}
N 2240 200 2380 200 {}
N 2240 200 2240 230 {}
N 2240 290 2240 310 {}
N 2380 200 2380 230 {}
N 2380 290 2380 310 {}
N 2630 540 2700 540 {}
N 2700 600 2800 600 {}
N 2800 600 2910 600 {}
N 2800 630 2800 600 {}
N 2800 690 2800 710 {}
N 2950 600 3000 600 {}
N 3450 600 3400 600 {}
N 2850 420 2920 420 {}
N 2920 420 3050 420 {}
N 3350 420 3420 420 {}
N 3420 420 3550 420 {}
N 2850 450 2850 510 {}
N 3050 450 3050 510 {}
N 2950 570 2950 510 {}
N 2850 510 2950 510 {}
N 2950 510 3050 510 {}
N 3350 450 3350 510 {}
N 3550 450 3550 510 {}
N 3450 570 3450 510 {}
N 3350 510 3450 510 {}
N 3450 510 3550 510 {}
N 2810 420 2790 420 {}
N 3090 420 3110 420 {}
N 3310 420 3290 420 {}
N 3590 420 3610 420 {}
N 2850 390 2850 250 {}
N 3550 390 3550 250 {}
N 3050 390 3050 300 {}
N 3350 390 3350 300 {}
N 2850 250 3550 250 {}
N 3550 250 3800 250 {}
N 3050 300 3350 300 {}
N 3350 300 3800 300 {}
N 3490 600 3530 600 {}
N 3530 600 3610 600 {}
N 3610 600 3700 600 {}
N 3610 630 3610 600 {}
N 3610 690 3610 710 {}
N 3700 540 3770 540 {}
N 2950 630 2950 660 {}
N 2950 660 2950 690 {}
N 2950 750 2950 790 {}
N 3450 630 3450 660 {}
N 3450 660 3450 690 {}
N 3450 750 3450 790 {}
N 2950 790 3450 790 {}
N 3450 790 3800 790 {}
N 3100 60 3100 0 {}
N 3100 120 3100 160 {}
N 3100 160 3180 160 {}
N 3350 60 3350 0 {}
N 3350 120 3350 160 {}
N 3350 160 3430 160 {}
N 4050 300 4050 0 {}
N 4050 470 4100 470 {}
N 4050 360 4050 400 {}
N 4050 400 4050 440 {}
N 4010 470 4010 400 {}
N 4010 400 4050 400 {}
N 4050 400 4270 400 {}
N 4270 400 4270 430 {}
N 4270 490 4270 900 {}
N 4050 500 4050 520 {}
N 4050 520 4050 550 {}
N 4050 610 4050 900 {}
N 0 1620 100 1620 {}
N 100 1620 100 1650 {}
N 100 1710 100 1750 {}
N 100 1750 240 1750 {}
N 280 1700 280 1670 {}
N 280 1800 280 1830 {}
N 480 1700 480 1670 {}
N 480 1800 480 1830 {}
N 240 1700 240 1750 {}
N 240 1750 240 1800 {}
N 280 1730 280 1750 {}
N 280 1750 280 1770 {}
N 280 1750 300 1750 {}
N 300 1750 440 1750 {}
N 440 1700 440 1750 {}
N 440 1750 440 1800 {}
N 480 1730 480 1750 {}
N 480 1750 480 1770 {}
N 280 1670 280 1610 {}
N 480 1670 480 1610 {}
N 220 1610 280 1610 {}
N 280 1610 480 1610 {}
N 280 1830 280 2050 {}
N 480 1830 480 2050 {}
N 480 1750 500 1750 {}
N 500 1750 600 1750 {}
N 600 1750 600 1800 {}
N 600 1800 660 1800 {}
N 700 1440 700 1150 {}
N 700 1500 700 1530 {}
N 700 1770 700 1530 {}
N 700 1530 800 1530 {}
N 800 1530 800 1560 {}
N 800 1620 800 2050 {}
N 960 1800 940 1800 {}
N 1000 1440 1000 1150 {}
N 1000 1500 1000 1530 {}
N 1000 1770 1000 1530 {}
N 1000 1530 1100 1530 {}
N 1100 1530 1380 1530 {}
N 1100 1530 1100 1560 {}
N 1100 1620 1100 2050 {}
N 1420 1530 1490 1530 {}
N 1490 1530 1640 1530 {}
N 1900 1530 1970 1530 {}
N 1970 1530 2120 1530 {}
N 1680 1530 1700 1530 {}
N 1700 1530 1860 1530 {}
N 2160 1530 2180 1530 {}
N 1420 1560 1420 1620 {}
N 1640 1560 1640 1620 {}
N 1900 1560 1900 1620 {}
N 2120 1560 2120 1620 {}
N 1420 1620 1640 1620 {}
N 1640 1620 1770 1620 {}
N 1770 1620 1900 1620 {}
N 1900 1620 2000 1620 {}
N 2000 1620 2120 1620 {}
N 1770 1680 1770 1620 {}
N 1770 1710 1820 1710 {}
N 1730 1710 1710 1710 {}
N 1770 1740 1770 1770 {}
N 1770 1770 1770 1800 {}
N 1770 1860 1770 2050 {}
N 2000 1620 2000 1680 {}
N 2000 1740 2000 2050 {}
N 1420 1500 1420 1350 {}
N 1640 1500 1640 1350 {}
N 1530 1240 1530 1150 {}
N 1530 1300 1530 1350 {}
N 1160 1350 1300 1350 {}
N 1300 1350 1420 1350 {}
N 1420 1350 1530 1350 {}
N 1530 1350 1640 1350 {}
N 1300 1350 1300 1380 {}
N 1300 1440 1300 1460 {}
N 1160 1350 1160 1380 {}
N 1160 1440 1160 1460 {}
N 1900 1500 1900 1350 {}
N 2120 1500 2120 1350 {}
N 2010 1240 2010 1150 {}
N 2010 1300 2010 1350 {}
N 1900 1350 2010 1350 {}
N 2010 1350 2120 1350 {}
N 2120 1350 2240 1350 {}
N 2240 1350 2380 1350 {}
N 2240 1350 2240 1380 {}
N 2240 1440 2240 1460 {}
N 2380 1350 2380 1380 {}
N 2380 1440 2380 1460 {}
N 2630 1690 2700 1690 {}
N 2700 1750 2800 1750 {}
N 2800 1750 2910 1750 {}
N 2800 1780 2800 1750 {}
N 2800 1840 2800 1860 {}
N 2950 1750 3000 1750 {}
N 3450 1750 3400 1750 {}
N 2850 1570 2920 1570 {}
N 2920 1570 3050 1570 {}
N 3350 1570 3420 1570 {}
N 3420 1570 3550 1570 {}
N 2850 1600 2850 1660 {}
N 3050 1600 3050 1660 {}
N 2950 1720 2950 1660 {}
N 2850 1660 2950 1660 {}
N 2950 1660 3050 1660 {}
N 3350 1600 3350 1660 {}
N 3550 1600 3550 1660 {}
N 3450 1720 3450 1660 {}
N 3350 1660 3450 1660 {}
N 3450 1660 3550 1660 {}
N 2810 1570 2790 1570 {}
N 3090 1570 3110 1570 {}
N 3310 1570 3290 1570 {}
N 3590 1570 3610 1570 {}
N 2850 1540 2850 1400 {}
N 3550 1540 3550 1400 {}
N 3050 1540 3050 1450 {}
N 3350 1540 3350 1450 {}
N 2850 1400 3550 1400 {}
N 3550 1400 3800 1400 {}
N 3050 1450 3350 1450 {}
N 3350 1450 3800 1450 {}
N 3490 1750 3530 1750 {}
N 3530 1750 3610 1750 {}
N 3610 1750 3700 1750 {}
N 3610 1780 3610 1750 {}
N 3610 1840 3610 1860 {}
N 3700 1690 3770 1690 {}
N 2950 1780 2950 1810 {}
N 2950 1810 2950 1840 {}
N 2950 1900 2950 1940 {}
N 3450 1780 3450 1810 {}
N 3450 1810 3450 1840 {}
N 3450 1900 3450 1940 {}
N 2950 1940 3450 1940 {}
N 3450 1940 3800 1940 {}
N 4200 1710 4300 1710 {}
N 4300 1770 4300 1800 {}
N 4300 1800 4420 1800 {}
N 4420 1800 4420 1830 {}
N 4420 1890 4420 2050 {}
N 4050 1450 4050 1150 {}
N 4050 1510 4050 1550 {}
N 4050 1550 4050 1590 {}
N 0 0 700 0 {}
N 700 0 1000 0 {}
N 1000 0 1530 0 {}
N 1530 0 2010 0 {}
N 2010 0 3100 0 {}
N 3100 0 3350 0 {}
N 3350 0 4050 0 {}
N 0 1150 700 1150 {}
N 700 1150 1000 1150 {}
N 1000 1150 1530 1150 {}
N 1530 1150 2010 1150 {}
N 2010 1150 4050 1150 {}
N 0 900 280 900 {}
N 280 900 480 900 {}
N 480 900 700 900 {}
N 700 900 800 900 {}
N 800 900 1000 900 {}
N 1000 900 1100 900 {}
N 1100 900 1770 900 {}
N 1770 900 2000 900 {}
N 2000 900 4050 900 {}
N 4050 900 4270 900 {}
N 0 2050 280 2050 {}
N 280 2050 480 2050 {}
N 480 2050 700 2050 {}
N 700 2050 800 2050 {}
N 800 2050 1000 2050 {}
N 1000 2050 1100 2050 {}
N 1100 2050 1770 2050 {}
N 1770 2050 2000 2050 {}
N 2000 2050 4050 2050 {}
N 4050 2050 4420 2050 {}
C {lab_wire.sym} 100 600 0 1 {name=l1 lab=polarity_i_in}
C {lab_wire.sym} 300 600 0 1 {name=l2 lab=polarity_i_bar}
C {lab_wire.sym} 500 600 0 1 {name=l3 lab=polarity_i}
C {lab_wire.sym} 700 380 0 1 {name=l4 lab=drive_i_invert}
C {lab_pin.sym} 940 650 0 0 {name=l5 lab=polarity_i_bar}
C {lab_wire.sym} 1100 380 0 1 {name=l6 lab=drive_i_pass}
C {lab_wire.sym} 1490 380 0 1 {name=l7 lab=GND}
C {lab_wire.sym} 1970 380 0 1 {name=l8 lab=GND}
C {lab_wire.sym} 1700 380 0 1 {name=l9 lab=switch_reference}
C {lab_pin.sym} 2180 380 0 1 {name=l10 lab=drive_i_invert}
C {lab_wire.sym} 1420 470 0 1 {name=l11 lab=shift_i}
C {lab_pin.sym} 1820 560 0 1 {name=l12 lab=GND}
C {lab_pin.sym} 1710 560 0 0 {name=l13 lab=vbn_filtered}
C {lab_pin.sym} 1770 620 0 0 {name=l14 lab=shift_tail_i}
C {lab_pin.sym} 1300 310 0 1 {name=l15 lab=footer_i}
C {lab_pin.sym} 1160 310 0 1 {name=l16 lab=GND}
C {lab_wire.sym} 1530 200 0 1 {name=l17 lab=pass_i}
C {lab_pin.sym} 2240 310 0 1 {name=l18 lab=footer_i}
C {lab_pin.sym} 2380 310 0 1 {name=l19 lab=GND}
C {lab_wire.sym} 1900 200 0 1 {name=l20 lab=invert_i}
C {lab_wire.sym} 2800 600 0 1 {name=l21 lab=base_ip}
C {lab_pin.sym} 2800 710 0 1 {name=l22 lab=lower_bias}
C {lab_pin.sym} 3000 600 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 3400 600 0 0 {name=l24 lab=GND}
C {lab_wire.sym} 2920 420 0 1 {name=l25 lab=GND}
C {lab_wire.sym} 3420 420 0 1 {name=l26 lab=GND}
C {lab_wire.sym} 2850 510 0 1 {name=l27 lab=quad_emitter_ip}
C {lab_wire.sym} 3350 510 0 1 {name=l28 lab=quad_emitter_in}
C {lab_pin.sym} 2790 420 0 0 {name=l29 lab=pass_i}
C {lab_pin.sym} 3110 420 0 1 {name=l30 lab=invert_i}
C {lab_pin.sym} 3290 420 0 0 {name=l31 lab=pass_i}
C {lab_pin.sym} 3610 420 0 1 {name=l32 lab=invert_i}
C {lab_pin.sym} 3610 710 0 1 {name=l33 lab=lower_bias}
C {lab_wire.sym} 3530 600 0 1 {name=l34 lab=base_in}
C {lab_pin.sym} 2950 660 0 1 {name=l35 lab=degeneration_i1}
C {lab_pin.sym} 3450 660 0 0 {name=l36 lab=degeneration_i2}
C {lab_pin.sym} 0 900 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 4100 470 0 1 {name=l38 lab=GND}
C {lab_wire.sym} 4050 400 0 1 {name=l39 lab=lower_bias}
C {lab_pin.sym} 4050 520 0 0 {name=l40 lab=bias_divider}
C {lab_wire.sym} 100 1750 0 1 {name=l41 lab=polarity_q_in}
C {lab_wire.sym} 300 1750 0 1 {name=l42 lab=polarity_q_bar}
C {lab_pin.sym} 220 1610 0 0 {name=l43 lab=VDD}
C {lab_wire.sym} 500 1750 0 1 {name=l44 lab=polarity_q}
C {lab_wire.sym} 700 1530 0 1 {name=l45 lab=drive_q_invert}
C {lab_pin.sym} 940 1800 0 0 {name=l46 lab=polarity_q_bar}
C {lab_wire.sym} 1100 1530 0 1 {name=l47 lab=drive_q_pass}
C {lab_wire.sym} 1490 1530 0 1 {name=l48 lab=GND}
C {lab_wire.sym} 1970 1530 0 1 {name=l49 lab=GND}
C {lab_wire.sym} 1700 1530 0 1 {name=l50 lab=switch_reference}
C {lab_pin.sym} 2180 1530 0 1 {name=l51 lab=drive_q_invert}
C {lab_wire.sym} 1420 1620 0 1 {name=l52 lab=shift_q}
C {lab_pin.sym} 1820 1710 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 1710 1710 0 0 {name=l54 lab=vbn_filtered}
C {lab_pin.sym} 1770 1770 0 0 {name=l55 lab=shift_tail_q}
C {lab_pin.sym} 1300 1460 0 1 {name=l56 lab=footer_q}
C {lab_pin.sym} 1160 1460 0 1 {name=l57 lab=GND}
C {lab_wire.sym} 1530 1350 0 1 {name=l58 lab=pass_q}
C {lab_pin.sym} 2240 1460 0 1 {name=l59 lab=footer_q}
C {lab_pin.sym} 2380 1460 0 1 {name=l60 lab=GND}
C {lab_wire.sym} 1900 1350 0 1 {name=l61 lab=invert_q}
C {lab_wire.sym} 2800 1750 0 1 {name=l62 lab=base_qp}
C {lab_pin.sym} 2800 1860 0 1 {name=l63 lab=lower_bias}
C {lab_pin.sym} 3000 1750 0 1 {name=l64 lab=GND}
C {lab_pin.sym} 3400 1750 0 0 {name=l65 lab=GND}
C {lab_wire.sym} 2920 1570 0 1 {name=l66 lab=GND}
C {lab_wire.sym} 3420 1570 0 1 {name=l67 lab=GND}
C {lab_wire.sym} 2850 1660 0 1 {name=l68 lab=quad_emitter_qp}
C {lab_wire.sym} 3350 1660 0 1 {name=l69 lab=quad_emitter_qn}
C {lab_pin.sym} 2790 1570 0 0 {name=l70 lab=pass_q}
C {lab_pin.sym} 3110 1570 0 1 {name=l71 lab=invert_q}
C {lab_pin.sym} 3290 1570 0 0 {name=l72 lab=pass_q}
C {lab_pin.sym} 3610 1570 0 1 {name=l73 lab=invert_q}
C {lab_pin.sym} 3800 1400 0 1 {name=l74 lab=OUTN}
C {lab_pin.sym} 3800 1450 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 3610 1860 0 1 {name=l76 lab=lower_bias}
C {lab_wire.sym} 3530 1750 0 1 {name=l77 lab=base_qn}
C {lab_pin.sym} 2950 1810 0 1 {name=l78 lab=degeneration_q1}
C {lab_pin.sym} 3450 1810 0 0 {name=l79 lab=degeneration_q2}
C {lab_pin.sym} 0 1150 0 0 {name=l80 lab=VCC}
C {lab_wire.sym} 4300 1800 0 1 {name=l81 lab=vbn_filtered}
C {lab_wire.sym} 4050 1550 0 1 {name=l82 lab=switch_reference}
N 700 650 730 650 {}
C {lab_pin.sym} 730 650 0 1 {name=l901 lab=GND}
N 700 680 700 710 {}
C {lab_pin.sym} 700 710 1 0 {name=l902 lab=footer_i}
N 1000 650 1030 650 {}
C {lab_pin.sym} 1030 650 0 1 {name=l903 lab=GND}
N 1000 680 1000 710 {}
C {lab_pin.sym} 1000 710 1 0 {name=l904 lab=footer_i}
N 700 1800 730 1800 {}
C {lab_pin.sym} 730 1800 0 1 {name=l905 lab=GND}
N 700 1830 700 1860 {}
C {lab_pin.sym} 700 1860 1 0 {name=l906 lab=footer_q}
N 1000 1800 1030 1800 {}
C {lab_pin.sym} 1030 1800 0 1 {name=l907 lab=GND}
N 1000 1830 1000 1860 {}
C {lab_pin.sym} 1000 1860 1 0 {name=l908 lab=footer_q}
N 4050 1650 4050 1680 {}
C {lab_pin.sym} 4050 1680 1 0 {name=l909 lab=reference_footer}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 700 0 0 {name=MFI l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 670 -380 650 {}
N -380 650 -340 650 {}
C {lab_pin.sym} -340 650 0 1 {name=l910 lab=footer_i}
N -420 700 -440 700 {}
C {lab_pin.sym} -440 700 0 0 {name=l911 lab=ENABLE}
N -380 730 -380 750 {}
N -380 750 -340 750 {}
C {lab_pin.sym} -340 750 0 1 {name=l912 lab=GND}
N -380 700 -340 700 {}
C {lab_pin.sym} -340 700 0 1 {name=l913 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -150 700 0 0 {name=CFI model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N -150 670 -150 650 {}
N -150 650 -110 650 {}
C {lab_pin.sym} -110 650 0 1 {name=l914 lab=footer_i}
N -150 730 -150 750 {}
N -150 750 -110 750 {}
C {lab_pin.sym} -110 750 0 1 {name=l915 lab=GND}
T {I footer, off with the channel} -700 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1850 0 0 {name=MFQ l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 1820 -380 1800 {}
N -380 1800 -340 1800 {}
C {lab_pin.sym} -340 1800 0 1 {name=l916 lab=footer_q}
N -420 1850 -440 1850 {}
C {lab_pin.sym} -440 1850 0 0 {name=l917 lab=ENABLE}
N -380 1880 -380 1900 {}
N -380 1900 -340 1900 {}
C {lab_pin.sym} -340 1900 0 1 {name=l918 lab=GND}
N -380 1850 -340 1850 {}
C {lab_pin.sym} -340 1850 0 1 {name=l919 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -150 1850 0 0 {name=CFQ model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N -150 1820 -150 1800 {}
N -150 1800 -110 1800 {}
C {lab_pin.sym} -110 1800 0 1 {name=l920 lab=footer_q}
N -150 1880 -150 1900 {}
N -150 1900 -110 1900 {}
C {lab_pin.sym} -110 1900 0 1 {name=l921 lab=GND}
T {Q footer, off with the channel} -700 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4250 1560 0 0 {name=RVX w=1e-6 l=12.9e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
N 4250 1530 4250 1510 {}
N 4250 1510 4290 1510 {}
C {lab_pin.sym} 4290 1510 0 1 {name=l922 lab=reference_footer}
N 4250 1590 4250 1610 {}
N 4250 1610 4290 1610 {}
C {lab_pin.sym} 4290 1610 0 1 {name=l923 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 4450 1560 0 0 {name=MFR l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4470 1530 4470 1510 {}
N 4470 1510 4510 1510 {}
C {lab_pin.sym} 4510 1510 0 1 {name=l924 lab=reference_footer}
N 4430 1560 4410 1560 {}
C {lab_pin.sym} 4410 1560 0 0 {name=l925 lab=ENABLE}
N 4470 1590 4470 1610 {}
N 4470 1610 4510 1610 {}
C {lab_pin.sym} 4510 1610 0 1 {name=l926 lab=GND}
N 4470 1560 4510 1560 {}
C {lab_pin.sym} 4510 1560 0 1 {name=l927 lab=GND}
T {MH sources and RD on the footer; RD is 0.3 um} -700 558 0 0 0.3 0.3 {}
T {short for the footer's 76 Ohm} -700 576 0 0 0.3 0.3 {}
T {CFI slows the quad lines' rise when the footer} -700 860 0 0 0.3 0.3 {}
T {opens, so switch_reference is up before them} -700 878 0 0 0.3 0.3 {}
T {CFQ as CFI} -700 2010 0 0 0.3 0.3 {}
T {RVX joins RVL while off: switch_reference} 4200 1360 0 0 0.3 0.3 {}
T {rises to 0.77 VCC and the clamps hold shift_i} 4200 1378 0 0 0.3 0.3 {}
T {mid-way, so neither the switches with their} 4200 1396 0 0 0.3 0.3 {}
T {quad lines at VCC nor QTI passes 1.5 V} 4200 1414 0 0 0.3 0.3 {}
