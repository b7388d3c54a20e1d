v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -150 0 1 {name=p1 lab=RFIN}
C {iopin.sym} 3800 -560 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 0 -1100 0 1 {name=p3 lab=RANGE}
C {iopin.sym} 1150 -1100 0 1 {name=p4 lab=VBN}
C {iopin.sym} 0 -700 0 1 {name=p5 lab=VCC}
C {iopin.sym} 0 -1160 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p7 lab=GND}
C {coil.sym} 100 -90 0 0 {name=LE l=800p q=15}
C {sg13g2_pr/cap_cmim.sym} 1900 -140 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1900 -260 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 220 -90 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {coil.sym} 620 -470 0 0 {name=L1 l=700p q=15}
C {sg13g2_pr/cap_cmim.sym} 800 -460 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 -420 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=M12 l=0.45u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -540 2 1 {name=R3 w=1e-6 l=7.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 240 -540 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -460 0 0 {name=M13 l=0.45u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2100 -340 0 0 {name=R4 w=5e-6 l=6.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2880 -50 0 0 {name=R12 w=10e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 -570 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3300 -330 0 0 {name=Q2[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {coil.sym} 3320 -220 0 0 {name=L2 l=55p q=15}
C {sg13g2_pr/npn13G2.sym} 3300 -470 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {coil.sym} 3320 -620 0 0 {name=L3 l=550p q=15}
C {sg13g2_pr/rppd.sym} 3440 -620 0 0 {name=R6 w=10e-6 l=1.25e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 3120 -270 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3240 -220 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3440 -340 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3560 -500 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3320 -90 0 0 {name=R18 w=10e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3500 -90 0 0 {name=C10 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3620 -90 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3560 -340 0 0 {name=R16 w=1e-6 l=30e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 -1350 0 0 {name=R7 w=1e-6 l=21.3e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 -1260 0 0 {name=R17 w=1e-6 l=4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2700 -1150 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2700 -1060 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2720 -960 0 0 {name=R15 w=1e-6 l=36e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2940 -1150 0 0 {name=C6 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2940 -1270 0 0 {name=C9 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 -1030 0 0 {name=Q7[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2220 -940 0 0 {name=R19 w=4e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2460 -1040 0 0 {name=C7 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {coil.sym} 3200 -390 0 0 {name=L4 l=550p q=15}
C {sg13g2_pr/rppd.sym} 1300 -1070 0 0 {name=R10 w=1e-6 l=18e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1240 -970 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1400 -1030 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1420 -940 0 0 {name=R11 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1160 0 0 {name=M14 l=0.45u w=150u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -1030 0 0 {name=R14 w=1e-6 l=400e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1300 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1300 0 0 {name=M2 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1300 0 0 {name=M3 l=1u w=108.8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1300 0 0 {name=M4 l=1u w=367.2u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1180 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1050 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -950 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -960 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -960 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -1300 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -1300 0 1 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 420 -270 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 570 -270 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 -270 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 870 -270 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 -270 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1170 -270 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1320 -270 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1470 -270 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1620 -270 0 0 {name=Q1I model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1770 -270 0 0 {name=Q1J model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2180 -220 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2330 -220 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2480 -220 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2630 -220 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2780 -220 0 0 {name=Q6E model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 120 -1040 0 0 {name=R21 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {RANGE level shifter} 20 -1330 0 0 0.4 0.4 {}
T {RANGE enters through 20 kOhm,} -20 -985 0 0 0.3 0.3 {}
T {which slows the buffer's edge} -20 -967 0 0 0.3 0.3 {}
T {so the inverter's Miller kick} -20 -949 0 0 0.3 0.3 {}
T {stays inside 1.32 V} -20 -931 0 0 0.3 0.3 {}
T {mirror unit under an hv NMOS cascode,} 1690 -1140 0 0 0.3 0.3 {}
T {R14 bleeds it so its collector stays} 1690 -1122 0 0 0.3 0.3 {}
T {defined without VBN. M14 takes its} 1690 -1104 0 0 0.3 0.3 {}
T {gate from q3_base, one R17 drop under} 1690 -1086 0 0 0.3 0.3 {}
T {cascode_gate, so that Q8 stays under} 1690 -1068 0 0 0.3 0.3 {}
T {1.5 V while the references start} 1690 -1050 0 0 0.3 0.3 {}
T {PMOS mirror, 34 uA a finger at 27 C,} 2120 -1330 0 0 0.3 0.3 {}
T {M3 alone for the low range} 2120 -1312 0 0 0.3 0.3 {}
T {Q2 replica, four units against Q2's ten, R19 at 2.5 times R18.} 2190 -1280 0 0 0.3 0.3 {}
T {Each unit draws its own area mismatch, and a single Q2 and Q7} 2190 -1262 0 0 0.3 0.3 {}
T {moved the range step by 0.5 dB (one sigma) at ss_hot} 2190 -1244 0 0 0.3 0.3 {}
T {Q3 base at about VCC/2 + VBE from a divider} 3080 -1300 0 0 0.3 0.3 {}
T {with two diodes, so Q2 sits near VCC/2 with or} 3080 -1282 0 0 0.3 0.3 {}
T {without current. C9 and C6 split the bypass so} 3080 -1264 0 0 0.3 0.3 {}
T {that Q3's base follows a fast VCC ramp without} 3080 -1246 0 0 0.3 0.3 {}
T {overshoot} 3080 -1228 0 0 0.3 0.3 {}
T {Q1 tank} 115 -50 0 0 0.3 0.3 {}
T {Q1 feed, an hv NMOS so no HBT sees VCC before the bias starts} 700 -680 0 0 0.3 0.3 {}
T {Q1 common base, about 0.8 mA PTAT for the match, as ten} 960 -620 0 0 0.3 0.3 {}
T {unit HBTs. Each HBT instance draws its own area mismatch of} 960 -602 0 0 0.3 0.3 {}
T {about 10 %, so a single Q1 against a single replica moved the} 960 -584 0 0 0.3 0.3 {}
T {common-base current by 13 % (one sigma) and with it the gain} 960 -566 0 0 0.3 0.3 {}
T {and noise figure. Ten units against five replica units} 960 -548 0 0 0.3 0.3 {}
T {average it down} 960 -530 0 0 0.3 0.3 {}
T {replica stack at half of Q1's current, R12 copies the DC loss of LE} 2200 -580 0 0 0.3 0.3 {}
T {Q1 replica, five units at Q1's unit current} 2200 -80 0 0 0.3 0.3 {}
T {Q2/Q3 cascode at 3.0 or 0.69 mA,} 3700 -520 0 0 0.3 0.3 {}
T {L2 sets the range step, C5 and L4} 3700 -502 0 0 0.3 0.3 {}
T {hold the common-base gain} 3700 -484 0 0 0.3 0.3 {}
T {R16 bleeds about 0.17 mA through} 3700 -400 0 0 0.3 0.3 {}
T {Q3 while Q2 is off, so Q2's collector} 3700 -382 0 0 0.3 0.3 {}
T {stays near its operating level} 3700 -364 0 0 0.3 0.3 {}
T {Q2 emitter return. R18 holds Q2's} 3720 -150 0 0 0.3 0.3 {}
T {average current and C10 bypasses it at} 3720 -132 0 0 0.3 0.3 {}
T {RF. Without R18 a -15 dBm tone in the} 3720 -114 0 0 0.3 0.3 {}
T {low range pumps Q2 from 0.7 to about 7 mA} 3720 -96 0 0 0.3 0.3 {}
N 100 -120 100 -150 {}
N 100 -60 100 0 {}
N 220 -120 220 -150 {}
N 220 -60 220 0 {}
N 440 -240 440 -150 {}
N 400 -270 400 -200 {}
N 440 -300 440 -360 {}
N 440 -270 490 -270 {}
N 590 -240 590 -150 {}
N 550 -270 550 -200 {}
N 590 -300 590 -360 {}
N 590 -270 640 -270 {}
N 740 -240 740 -150 {}
N 700 -270 700 -200 {}
N 740 -300 740 -360 {}
N 740 -270 790 -270 {}
N 890 -240 890 -150 {}
N 850 -270 850 -200 {}
N 890 -300 890 -360 {}
N 890 -270 940 -270 {}
N 1040 -240 1040 -150 {}
N 1000 -270 1000 -200 {}
N 1040 -300 1040 -360 {}
N 1040 -270 1090 -270 {}
N 1190 -240 1190 -150 {}
N 1150 -270 1150 -200 {}
N 1190 -300 1190 -360 {}
N 1190 -270 1240 -270 {}
N 1340 -240 1340 -150 {}
N 1300 -270 1300 -200 {}
N 1340 -300 1340 -360 {}
N 1340 -270 1390 -270 {}
N 1490 -240 1490 -150 {}
N 1450 -270 1450 -200 {}
N 1490 -300 1490 -360 {}
N 1490 -270 1540 -270 {}
N 1640 -240 1640 -150 {}
N 1600 -270 1600 -200 {}
N 1640 -300 1640 -360 {}
N 1640 -270 1690 -270 {}
N 1790 -240 1790 -150 {}
N 1750 -270 1750 -200 {}
N 1790 -300 1790 -360 {}
N 1790 -270 1840 -270 {}
N 0 -150 100 -150 {}
N 100 -150 220 -150 {}
N 220 -150 440 -150 {}
N 440 -150 590 -150 {}
N 590 -150 740 -150 {}
N 740 -150 890 -150 {}
N 890 -150 1040 -150 {}
N 1040 -150 1190 -150 {}
N 1190 -150 1340 -150 {}
N 1340 -150 1490 -150 {}
N 1490 -150 1640 -150 {}
N 1640 -150 1790 -150 {}
N 400 -200 550 -200 {}
N 550 -200 700 -200 {}
N 700 -200 850 -200 {}
N 850 -200 1000 -200 {}
N 1000 -200 1150 -200 {}
N 1150 -200 1300 -200 {}
N 1300 -200 1450 -200 {}
N 1450 -200 1600 -200 {}
N 1600 -200 1750 -200 {}
N 1750 -200 1900 -200 {}
N 1900 -200 1900 -170 {}
N 1900 -110 1900 0 {}
N 1900 -230 1900 -200 {}
N 440 -360 590 -360 {}
N 590 -360 740 -360 {}
N 740 -360 890 -360 {}
N 890 -360 1040 -360 {}
N 1040 -360 1190 -360 {}
N 1190 -360 1340 -360 {}
N 1340 -360 1490 -360 {}
N 1490 -360 1640 -360 {}
N 1640 -360 1790 -360 {}
N 1790 -360 1850 -360 {}
N 620 -630 620 -700 {}
N 620 -570 620 -520 {}
N 620 -520 620 -500 {}
N 620 -440 620 -360 {}
N 620 -520 800 -520 {}
N 800 -520 800 -490 {}
N 800 -430 800 -410 {}
N 620 -600 626 -600 {}
N 626 -600 626 -555 {}
N 440 -570 440 -600 {}
N 440 -600 580 -600 {}
N 440 -510 440 -490 {}
N 440 -600 240 -600 {}
N 240 -600 240 -570 {}
N 240 -510 240 -490 {}
N 1850 -480 1760 -480 {}
N 1760 -480 1760 -450 {}
N 1760 -390 1760 -370 {}
N 2000 -230 2000 -290 {}
N 2000 -170 2000 -150 {}
N 2200 -250 2200 -290 {}
N 2160 -220 2160 -150 {}
N 2200 -190 2200 -110 {}
N 2200 -220 2250 -220 {}
N 2350 -250 2350 -290 {}
N 2310 -220 2310 -150 {}
N 2350 -190 2350 -110 {}
N 2350 -220 2400 -220 {}
N 2500 -250 2500 -290 {}
N 2460 -220 2460 -150 {}
N 2500 -190 2500 -110 {}
N 2500 -220 2550 -220 {}
N 2650 -250 2650 -290 {}
N 2610 -220 2610 -150 {}
N 2650 -190 2650 -110 {}
N 2650 -220 2700 -220 {}
N 2800 -250 2800 -290 {}
N 2760 -220 2760 -150 {}
N 2800 -190 2800 -110 {}
N 2800 -220 2850 -220 {}
N 1900 -290 2000 -290 {}
N 2000 -290 2100 -290 {}
N 2100 -290 2200 -290 {}
N 2200 -290 2350 -290 {}
N 2350 -290 2500 -290 {}
N 2500 -290 2650 -290 {}
N 2650 -290 2800 -290 {}
N 2800 -290 3000 -290 {}
N 2000 -150 2160 -150 {}
N 2160 -150 2310 -150 {}
N 2310 -150 2460 -150 {}
N 2460 -150 2610 -150 {}
N 2610 -150 2760 -150 {}
N 2200 -110 2350 -110 {}
N 2350 -110 2500 -110 {}
N 2500 -110 2650 -110 {}
N 2650 -110 2800 -110 {}
N 2800 -110 2880 -110 {}
N 2880 -80 2880 -110 {}
N 2880 -20 2880 0 {}
N 3000 -290 3000 -230 {}
N 3000 -170 3000 0 {}
N 2100 -310 2100 -290 {}
N 2100 -430 2100 -400 {}
N 2100 -400 2100 -370 {}
N 2100 -490 2100 -530 {}
N 2060 -460 2040 -460 {}
N 2040 -460 2040 -530 {}
N 2040 -530 2100 -530 {}
N 2100 -460 2106 -460 {}
N 2106 -460 2106 -415 {}
N 1850 -360 1850 -600 {}
N 1850 -600 3060 -600 {}
N 3320 -330 3370 -330 {}
N 3320 -470 3370 -470 {}
N 3060 -540 3060 -330 {}
N 3060 -330 3120 -330 {}
N 3120 -330 3200 -330 {}
N 3200 -330 3280 -330 {}
N 3120 -330 3120 -300 {}
N 3120 -240 3120 0 {}
N 3200 -360 3200 -330 {}
N 3280 -470 3200 -470 {}
N 3320 -440 3320 -400 {}
N 3320 -400 3320 -360 {}
N 3320 -300 3320 -280 {}
N 3320 -280 3320 -250 {}
N 3320 -280 3240 -280 {}
N 3240 -280 3240 -250 {}
N 3240 -190 3240 0 {}
N 3320 -190 3320 -150 {}
N 3320 -150 3500 -150 {}
N 3500 -150 3620 -150 {}
N 3320 -150 3320 -120 {}
N 3320 -60 3320 0 {}
N 3500 -150 3500 -120 {}
N 3500 -60 3500 0 {}
N 3620 -150 3620 -120 {}
N 3620 -60 3620 0 {}
N 3320 -400 3440 -400 {}
N 3440 -400 3560 -400 {}
N 3440 -400 3440 -370 {}
N 3440 -310 3440 -290 {}
N 3560 -400 3560 -370 {}
N 3560 -310 3560 -290 {}
N 3320 -500 3320 -560 {}
N 3320 -650 3320 -700 {}
N 3320 -590 3320 -560 {}
N 3440 -650 3440 -700 {}
N 3440 -590 3440 -560 {}
N 3320 -560 3440 -560 {}
N 3440 -560 3560 -560 {}
N 3560 -560 3800 -560 {}
N 3560 -560 3560 -530 {}
N 3560 -470 3560 -450 {}
N 0 -700 620 -700 {}
N 620 -700 3320 -700 {}
N 3320 -700 3440 -700 {}
N 0 0 100 0 {}
N 100 0 220 0 {}
N 220 0 1900 0 {}
N 1900 0 2880 0 {}
N 2880 0 3000 0 {}
N 3000 0 3120 0 {}
N 3120 0 3240 0 {}
N 3240 0 3320 0 {}
N 3320 0 3500 0 {}
N 3500 0 3620 0 {}
N 0 -1100 120 -1100 {}
N 120 -1100 120 -1070 {}
N 120 -1010 120 -1000 {}
N 120 -1000 180 -1000 {}
N 180 -1000 260 -1000 {}
N 260 -1050 260 -1000 {}
N 260 -1000 260 -950 {}
N 300 -1020 300 -1000 {}
N 300 -1000 300 -980 {}
N 300 -1050 300 -1080 {}
N 300 -950 300 -920 {}
N 300 -920 300 -900 {}
N 0 -1160 300 -1160 {}
N 300 -1160 300 -1080 {}
N 700 -960 700 -930 {}
N 500 -960 500 -930 {}
N 700 -1300 700 -1330 {}
N 500 -1300 500 -1330 {}
N 500 -1330 500 -1400 {}
N 700 -1330 700 -1400 {}
N 500 -930 500 -900 {}
N 700 -930 700 -900 {}
N 500 -1270 500 -1200 {}
N 500 -1200 500 -990 {}
N 700 -1270 700 -1230 {}
N 700 -1230 700 -1100 {}
N 700 -1100 700 -990 {}
N 540 -1300 540 -1230 {}
N 540 -1230 700 -1230 {}
N 660 -1300 660 -1200 {}
N 660 -1200 500 -1200 {}
N 300 -1000 320 -1000 {}
N 320 -1000 380 -1000 {}
N 380 -1000 380 -960 {}
N 380 -960 460 -960 {}
N 660 -960 640 -960 {}
N 700 -1100 780 -1100 {}
N 1420 -1300 1420 -1330 {}
N 1420 -1330 1420 -1400 {}
N 1380 -1300 1380 -1230 {}
N 1620 -1300 1620 -1330 {}
N 1620 -1330 1620 -1400 {}
N 1580 -1300 1580 -1230 {}
N 1820 -1300 1820 -1330 {}
N 1820 -1330 1820 -1400 {}
N 1780 -1300 1780 -1230 {}
N 2020 -1300 2020 -1330 {}
N 2020 -1330 2020 -1400 {}
N 1980 -1300 1980 -1230 {}
N 1420 -1270 1420 -1230 {}
N 1380 -1230 1420 -1230 {}
N 1420 -1230 1580 -1230 {}
N 1580 -1230 1780 -1230 {}
N 1780 -1230 1980 -1230 {}
N 1620 -1270 1620 -1250 {}
N 1820 -1270 1820 -1250 {}
N 2020 -1270 2020 -1240 {}
N 2020 -1240 2020 -1210 {}
N 1980 -1180 1960 -1180 {}
N 2020 -1180 2026 -1180 {}
N 2026 -1180 2026 -1135 {}
N 1420 -1230 1420 -1190 {}
N 1380 -1160 1360 -1160 {}
N 1420 -1130 1420 -1070 {}
N 1420 -1070 1420 -1060 {}
N 1420 -1000 1420 -990 {}
N 1420 -990 1420 -970 {}
N 1420 -910 1420 -900 {}
N 1420 -1070 1560 -1070 {}
N 1560 -1070 1560 -1060 {}
N 1560 -1000 1560 -900 {}
N 1420 -1160 1426 -1160 {}
N 1426 -1160 1426 -1115 {}
N 1420 -1030 1470 -1030 {}
N 1300 -1040 1300 -1030 {}
N 1240 -1030 1300 -1030 {}
N 1300 -1030 1380 -1030 {}
N 1240 -1030 1240 -1000 {}
N 1240 -940 1240 -900 {}
N 1150 -1100 1300 -1100 {}
N 2020 -1150 2020 -1100 {}
N 2020 -1100 2160 -1100 {}
N 2160 -1100 2220 -1100 {}
N 2220 -1100 2460 -1100 {}
N 2220 -1060 2220 -1100 {}
N 2180 -1030 2160 -1030 {}
N 2160 -1030 2160 -1100 {}
N 2220 -1000 2220 -980 {}
N 2220 -980 2220 -970 {}
N 2220 -910 2220 -900 {}
N 2460 -1100 2460 -1070 {}
N 2460 -1010 2460 -900 {}
N 2220 -1030 2270 -1030 {}
N 2720 -1380 2720 -1400 {}
N 2720 -1320 2720 -1305 {}
N 2720 -1305 2720 -1290 {}
N 2720 -1230 2720 -1210 {}
N 2720 -1210 2720 -1180 {}
N 2680 -1150 2680 -1210 {}
N 2680 -1210 2720 -1210 {}
N 2720 -1210 2940 -1210 {}
N 2720 -1120 2720 -1105 {}
N 2720 -1105 2720 -1090 {}
N 2680 -1060 2680 -1105 {}
N 2680 -1105 2720 -1105 {}
N 2720 -1030 2720 -1010 {}
N 2720 -1010 2720 -990 {}
N 2720 -930 2720 -900 {}
N 2720 -1150 2770 -1150 {}
N 2720 -1060 2770 -1060 {}
N 2940 -1300 2940 -1400 {}
N 2940 -1240 2940 -1210 {}
N 2940 -1210 2940 -1180 {}
N 2940 -1120 2940 -900 {}
N 0 -1400 500 -1400 {}
N 500 -1400 700 -1400 {}
N 700 -1400 1420 -1400 {}
N 1420 -1400 1620 -1400 {}
N 1620 -1400 1820 -1400 {}
N 1820 -1400 2020 -1400 {}
N 2020 -1400 2720 -1400 {}
N 2720 -1400 2940 -1400 {}
N 0 -900 300 -900 {}
N 300 -900 500 -900 {}
N 500 -900 700 -900 {}
N 700 -900 1240 -900 {}
N 1240 -900 1420 -900 {}
N 1420 -900 1560 -900 {}
N 1560 -900 2220 -900 {}
N 2220 -900 2460 -900 {}
N 2460 -900 2720 -900 {}
N 2720 -900 2940 -900 {}
C {lab_pin.sym} 490 -270 0 1 {name=l1 lab=GND}
C {lab_pin.sym} 640 -270 0 1 {name=l2 lab=GND}
C {lab_pin.sym} 790 -270 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 940 -270 0 1 {name=l4 lab=GND}
C {lab_pin.sym} 1090 -270 0 1 {name=l5 lab=GND}
C {lab_pin.sym} 1240 -270 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 1390 -270 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 1540 -270 0 1 {name=l8 lab=GND}
C {lab_pin.sym} 1690 -270 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 1840 -270 0 1 {name=l10 lab=GND}
C {lab_wire.sym} 400 -200 0 1 {name=l11 lab=q1_base}
C {lab_wire.sym} 440 -360 0 1 {name=l12 lab=q1_collector}
C {lab_pin.sym} 620 -520 0 0 {name=l13 lab=q1_feed}
C {lab_pin.sym} 800 -410 0 1 {name=l14 lab=GND}
C {lab_pin.sym} 626 -555 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 440 -490 0 0 {name=l16 lab=stack_top}
C {lab_pin.sym} 240 -490 0 1 {name=l17 lab=GND}
C {lab_wire.sym} 440 -600 0 1 {name=l18 lab=follower_gate}
C {lab_pin.sym} 1760 -370 0 1 {name=l19 lab=GND}
C {lab_wire.sym} 1900 -290 0 1 {name=l20 lab=q1_reference}
C {lab_pin.sym} 2250 -220 0 1 {name=l21 lab=GND}
C {lab_pin.sym} 2400 -220 0 1 {name=l22 lab=GND}
C {lab_pin.sym} 2550 -220 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 2700 -220 0 1 {name=l24 lab=GND}
C {lab_pin.sym} 2850 -220 0 1 {name=l25 lab=GND}
C {lab_wire.sym} 2000 -150 0 1 {name=l26 lab=q1_replica_base}
C {lab_wire.sym} 2360 -110 0 1 {name=l27 lab=q1_replica_emitter}
C {lab_pin.sym} 2100 -400 0 0 {name=l28 lab=stack_middle}
C {lab_pin.sym} 2100 -530 0 1 {name=l29 lab=stack_top}
C {lab_pin.sym} 2106 -415 0 1 {name=l30 lab=GND}
C {lab_pin.sym} 3370 -330 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 3370 -470 0 1 {name=l32 lab=GND}
C {lab_wire.sym} 3060 -330 0 1 {name=l33 lab=q2_base}
C {lab_pin.sym} 3200 -420 0 0 {name=l34 lab=q2_reference}
C {lab_pin.sym} 3200 -470 0 0 {name=l35 lab=q3_base}
C {lab_wire.sym} 3320 -150 0 1 {name=l36 lab=q2_sink}
C {lab_wire.sym} 3320 -400 0 1 {name=l37 lab=q2_collector}
C {lab_pin.sym} 3440 -290 0 1 {name=l38 lab=GND}
C {lab_pin.sym} 3560 -290 0 1 {name=l39 lab=GND}
C {lab_wire.sym} 3240 -280 0 1 {name=l40 lab=q2_emitter}
C {lab_pin.sym} 3560 -450 0 1 {name=l41 lab=GND}
C {lab_wire.sym} 180 -1000 0 1 {name=l42 lab=range_in}
C {lab_wire.sym} 320 -1000 0 1 {name=l43 lab=range_low}
C {lab_pin.sym} 640 -960 0 0 {name=l44 lab=range_in}
C {lab_pin.sym} 780 -1100 0 1 {name=l45 lab=switch_gate}
C {lab_pin.sym} 500 -1140 0 0 {name=l46 lab=switch_gate_b}
C {lab_wire.sym} 1420 -1230 0 1 {name=l47 lab=mirror_gate}
C {lab_pin.sym} 1620 -1250 0 1 {name=l48 lab=stack_top}
C {lab_pin.sym} 1820 -1250 0 1 {name=l49 lab=q2_reference}
C {lab_pin.sym} 2020 -1240 0 1 {name=l50 lab=range_current}
C {lab_pin.sym} 1960 -1180 0 0 {name=l51 lab=switch_gate}
C {lab_pin.sym} 2026 -1135 0 1 {name=l52 lab=VCC}
C {lab_pin.sym} 1360 -1160 0 0 {name=l53 lab=q3_base}
C {lab_pin.sym} 1420 -990 0 0 {name=l54 lab=unit_emitter}
C {lab_wire.sym} 1560 -1070 0 0 {name=l55 lab=unit_collector}
C {lab_pin.sym} 1426 -1115 0 1 {name=l56 lab=GND}
C {lab_pin.sym} 1470 -1030 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 1240 -1030 0 0 {name=l58 lab=unit_base}
C {lab_pin.sym} 2220 -980 0 0 {name=l59 lab=q7_emitter}
C {lab_wire.sym} 2020 -1100 0 1 {name=l60 lab=q2_reference}
C {lab_pin.sym} 2270 -1030 0 1 {name=l61 lab=GND}
C {lab_wire.sym} 2720 -1305 0 1 {name=l62 lab=cascode_gate}
C {lab_wire.sym} 2740 -1210 0 1 {name=l63 lab=q3_base}
C {lab_pin.sym} 2680 -1105 0 0 {name=l64 lab=string_middle}
C {lab_pin.sym} 2720 -1010 0 0 {name=l65 lab=string_bottom}
C {lab_pin.sym} 2770 -1150 0 1 {name=l66 lab=GND}
C {lab_pin.sym} 2770 -1060 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 0 -1400 0 0 {name=l68 lab=VCC}
C {lab_pin.sym} 0 -900 0 0 {name=l69 lab=GND}
