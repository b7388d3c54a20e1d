v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1410 0 1 {name=p1 lab=B0}
C {iopin.sym} 0 -1150 0 1 {name=p2 lab=B1}
C {iopin.sym} 0 -890 0 1 {name=p3 lab=B2}
C {iopin.sym} 0 -630 0 1 {name=p4 lab=B3}
C {iopin.sym} 0 -370 0 1 {name=p5 lab=B4}
C {iopin.sym} 3150 -720 0 0 {name=p6 lab=IOUT}
C {iopin.sym} 0 -60 0 1 {name=p7 lab=VGDAC}
C {iopin.sym} 250 -1460 0 1 {name=p8 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p9 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1400 0 0 {name=MPA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1300 0 0 {name=MNA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1400 0 0 {name=MPB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1300 0 0 {name=MNB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1140 0 0 {name=MPA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1040 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1140 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1040 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -880 0 0 {name=MPA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -780 0 0 {name=MNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -880 0 0 {name=MPB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -780 0 0 {name=MNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -620 0 0 {name=MPA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -520 0 0 {name=MNA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -620 0 0 {name=MPB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -520 0 0 {name=MNB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MPA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=MNA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MPB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=MNB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MO1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MO2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=MD2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=MO3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MD3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=MO4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -600 0 0 {name=MD4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=MOK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -380 0 0 {name=MK l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -380 0 0 {name=MU0_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 -380 0 0 {name=MU1_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 -380 0 0 {name=MU1_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -380 0 0 {name=MU2_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -380 0 0 {name=MU2_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -380 0 0 {name=MU2_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 -380 0 0 {name=MU2_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 -380 0 0 {name=MU3_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -380 0 0 {name=MU3_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 -380 0 0 {name=MU3_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -380 0 0 {name=MU3_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 -380 0 0 {name=MU3_4 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 -380 0 0 {name=MU3_5 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 -380 0 0 {name=MU3_6 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -380 0 0 {name=MU3_7 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -120 0 0 {name=MU4_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 -120 0 0 {name=MU4_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 -120 0 0 {name=MU4_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -120 0 0 {name=MU4_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -120 0 0 {name=MU4_4 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -120 0 0 {name=MU4_5 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 -120 0 0 {name=MU4_6 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 -120 0 0 {name=MU4_7 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -120 0 0 {name=MU4_8 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 -120 0 0 {name=MU4_9 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -120 0 0 {name=MU4_10 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 -120 0 0 {name=MU4_11 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 -120 0 0 {name=MU4_12 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 -120 0 0 {name=MU4_13 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -120 0 0 {name=MU4_14 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -120 0 0 {name=MU4_15 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -1380 0 0 {name=RIN0 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -1120 0 0 {name=RIN1 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -860 0 0 {name=RIN2 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=RIN3 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -340 0 0 {name=RIN4 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {bit drivers on VDD} 0 -1600 0 0 0.4 0.4 {}
T {20 kOhm into each bit input slows the buffer's edge, so the} 0 -1560 0 0 0.3 0.3 {}
T {inverters' Miller kicks stay inside the 1.32 V of the lv} 0 -1542 0 0 0.3 0.3 {}
T {devices at 1.26 V} 0 -1524 0 0 0.3 0.3 {}
T {steering pairs, 2 um per unit} 900 -800 0 0 0.4 0.4 {}
T {only MO and MOK touch IOUT, under 0.9 V} 2500 -750 0 0 0.3 0.3 {}
T {keep-alive, 6 of the} 3060 -520 0 0 0.3 0.3 {}
T {25 unit fingers} 3060 -502 0 0 0.3 0.3 {}
T {LSB units, one instance each so every unit draws its own mismatch} 950 30 0 0 0.3 0.3 {}
N 0 -1410 100 -1410 {}
N 320 -1400 320 -1430 {}
N 320 -1300 320 -1270 {}
N 520 -1400 520 -1430 {}
N 520 -1300 520 -1270 {}
N 100 -1350 160 -1350 {}
N 160 -1350 280 -1350 {}
N 280 -1400 280 -1350 {}
N 280 -1350 280 -1300 {}
N 320 -1370 320 -1350 {}
N 320 -1350 320 -1330 {}
N 320 -1350 340 -1350 {}
N 340 -1350 480 -1350 {}
N 480 -1400 480 -1350 {}
N 480 -1350 480 -1300 {}
N 520 -1370 520 -1350 {}
N 520 -1350 520 -1330 {}
N 520 -1350 580 -1350 {}
N 320 -1430 320 -1460 {}
N 520 -1430 520 -1460 {}
N 250 -1460 320 -1460 {}
N 320 -1460 520 -1460 {}
N 320 -1270 320 -1240 {}
N 520 -1270 520 -1240 {}
N 250 -1240 320 -1240 {}
N 320 -1240 520 -1240 {}
N 0 -1150 100 -1150 {}
N 320 -1140 320 -1170 {}
N 320 -1040 320 -1010 {}
N 520 -1140 520 -1170 {}
N 520 -1040 520 -1010 {}
N 100 -1090 160 -1090 {}
N 160 -1090 280 -1090 {}
N 280 -1140 280 -1090 {}
N 280 -1090 280 -1040 {}
N 320 -1110 320 -1090 {}
N 320 -1090 320 -1070 {}
N 320 -1090 340 -1090 {}
N 340 -1090 480 -1090 {}
N 480 -1140 480 -1090 {}
N 480 -1090 480 -1040 {}
N 520 -1110 520 -1090 {}
N 520 -1090 520 -1070 {}
N 520 -1090 580 -1090 {}
N 320 -1170 320 -1200 {}
N 520 -1170 520 -1200 {}
N 250 -1200 320 -1200 {}
N 320 -1200 520 -1200 {}
N 320 -1010 320 -980 {}
N 520 -1010 520 -980 {}
N 250 -980 320 -980 {}
N 320 -980 520 -980 {}
N 0 -890 100 -890 {}
N 320 -880 320 -910 {}
N 320 -780 320 -750 {}
N 520 -880 520 -910 {}
N 520 -780 520 -750 {}
N 100 -830 160 -830 {}
N 160 -830 280 -830 {}
N 280 -880 280 -830 {}
N 280 -830 280 -780 {}
N 320 -850 320 -830 {}
N 320 -830 320 -810 {}
N 320 -830 340 -830 {}
N 340 -830 480 -830 {}
N 480 -880 480 -830 {}
N 480 -830 480 -780 {}
N 520 -850 520 -830 {}
N 520 -830 520 -810 {}
N 520 -830 580 -830 {}
N 320 -910 320 -940 {}
N 520 -910 520 -940 {}
N 250 -940 320 -940 {}
N 320 -940 520 -940 {}
N 320 -750 320 -720 {}
N 520 -750 520 -720 {}
N 250 -720 320 -720 {}
N 320 -720 520 -720 {}
N 0 -630 100 -630 {}
N 320 -620 320 -650 {}
N 320 -520 320 -490 {}
N 520 -620 520 -650 {}
N 520 -520 520 -490 {}
N 100 -570 160 -570 {}
N 160 -570 280 -570 {}
N 280 -620 280 -570 {}
N 280 -570 280 -520 {}
N 320 -590 320 -570 {}
N 320 -570 320 -550 {}
N 320 -570 340 -570 {}
N 340 -570 480 -570 {}
N 480 -620 480 -570 {}
N 480 -570 480 -520 {}
N 520 -590 520 -570 {}
N 520 -570 520 -550 {}
N 520 -570 580 -570 {}
N 320 -650 320 -680 {}
N 520 -650 520 -680 {}
N 250 -680 320 -680 {}
N 320 -680 520 -680 {}
N 320 -490 320 -460 {}
N 520 -490 520 -460 {}
N 250 -460 320 -460 {}
N 320 -460 520 -460 {}
N 0 -370 100 -370 {}
N 320 -360 320 -390 {}
N 320 -260 320 -230 {}
N 520 -360 520 -390 {}
N 520 -260 520 -230 {}
N 100 -310 160 -310 {}
N 160 -310 280 -310 {}
N 280 -360 280 -310 {}
N 280 -310 280 -260 {}
N 320 -330 320 -310 {}
N 320 -310 320 -290 {}
N 320 -310 340 -310 {}
N 340 -310 480 -310 {}
N 480 -360 480 -310 {}
N 480 -310 480 -260 {}
N 520 -330 520 -310 {}
N 520 -310 520 -290 {}
N 520 -310 580 -310 {}
N 320 -390 320 -420 {}
N 520 -390 520 -420 {}
N 250 -420 320 -420 {}
N 320 -420 520 -420 {}
N 320 -230 320 -200 {}
N 520 -230 520 -200 {}
N 250 -200 320 -200 {}
N 320 -200 520 -200 {}
N 920 -630 920 -680 {}
N 1120 -630 1120 -720 {}
N 880 -600 880 -560 {}
N 1080 -600 1080 -560 {}
N 920 -570 920 -530 {}
N 1120 -570 1120 -530 {}
N 920 -530 1020 -530 {}
N 1020 -530 1120 -530 {}
N 1020 -530 1020 -500 {}
N 1020 -500 970 -500 {}
N 970 -500 970 -450 {}
N 1320 -630 1320 -680 {}
N 1520 -630 1520 -720 {}
N 1280 -600 1280 -560 {}
N 1480 -600 1480 -560 {}
N 1320 -570 1320 -530 {}
N 1520 -570 1520 -530 {}
N 1320 -530 1420 -530 {}
N 1420 -530 1520 -530 {}
N 1420 -530 1420 -500 {}
N 1420 -500 1210 -500 {}
N 1210 -500 1210 -450 {}
N 1090 -450 1210 -450 {}
N 1720 -630 1720 -680 {}
N 1920 -630 1920 -720 {}
N 1680 -600 1680 -560 {}
N 1880 -600 1880 -560 {}
N 1720 -570 1720 -530 {}
N 1920 -570 1920 -530 {}
N 1720 -530 1820 -530 {}
N 1820 -530 1920 -530 {}
N 1820 -530 1820 -500 {}
N 1820 -500 1690 -500 {}
N 1690 -500 1690 -450 {}
N 1330 -450 1450 -450 {}
N 1450 -450 1570 -450 {}
N 1570 -450 1690 -450 {}
N 2120 -630 2120 -680 {}
N 2320 -630 2320 -720 {}
N 2080 -600 2080 -560 {}
N 2280 -600 2280 -560 {}
N 2120 -570 2120 -530 {}
N 2320 -570 2320 -530 {}
N 2120 -530 2220 -530 {}
N 2220 -530 2320 -530 {}
N 2220 -530 2220 -500 {}
N 2220 -500 2220 -450 {}
N 1810 -450 1930 -450 {}
N 1930 -450 2050 -450 {}
N 2050 -450 2170 -450 {}
N 2170 -450 2220 -450 {}
N 2220 -450 2290 -450 {}
N 2290 -450 2410 -450 {}
N 2410 -450 2530 -450 {}
N 2530 -450 2650 -450 {}
N 2520 -630 2520 -680 {}
N 2720 -630 2720 -720 {}
N 2480 -600 2480 -560 {}
N 2680 -600 2680 -560 {}
N 2520 -570 2520 -530 {}
N 2720 -570 2720 -530 {}
N 2520 -530 2620 -530 {}
N 2620 -530 2720 -530 {}
N 920 -600 926 -600 {}
N 926 -600 926 -555 {}
N 1120 -600 1126 -600 {}
N 1126 -600 1126 -555 {}
N 1320 -600 1326 -600 {}
N 1326 -600 1326 -555 {}
N 1520 -600 1526 -600 {}
N 1526 -600 1526 -555 {}
N 1720 -600 1726 -600 {}
N 1726 -600 1726 -555 {}
N 1920 -600 1926 -600 {}
N 1926 -600 1926 -555 {}
N 2120 -600 2126 -600 {}
N 2126 -600 2126 -555 {}
N 2320 -600 2326 -600 {}
N 2326 -600 2326 -555 {}
N 2520 -600 2526 -600 {}
N 2526 -600 2526 -555 {}
N 2720 -600 2726 -600 {}
N 2726 -600 2726 -555 {}
N 3020 -630 3020 -720 {}
N 2980 -600 2980 -560 {}
N 3020 -570 3020 -500 {}
N 3020 -500 2770 -500 {}
N 2770 -500 2770 -450 {}
N 3020 -600 3026 -600 {}
N 3026 -600 3026 -555 {}
N 1120 -720 1520 -720 {}
N 1520 -720 1920 -720 {}
N 1920 -720 2320 -720 {}
N 2320 -720 2720 -720 {}
N 2720 -720 3020 -720 {}
N 3020 -720 3150 -720 {}
N 970 -380 970 -350 {}
N 970 -410 970 -450 {}
N 930 -380 930 -320 {}
N 970 -350 970 -280 {}
N 1090 -380 1090 -350 {}
N 1090 -410 1090 -450 {}
N 1050 -380 1050 -320 {}
N 1090 -350 1090 -280 {}
N 1210 -380 1210 -350 {}
N 1210 -410 1210 -450 {}
N 1170 -380 1170 -320 {}
N 1210 -350 1210 -280 {}
N 1330 -380 1330 -350 {}
N 1330 -410 1330 -450 {}
N 1290 -380 1290 -320 {}
N 1330 -350 1330 -280 {}
N 1450 -380 1450 -350 {}
N 1450 -410 1450 -450 {}
N 1410 -380 1410 -320 {}
N 1450 -350 1450 -280 {}
N 1570 -380 1570 -350 {}
N 1570 -410 1570 -450 {}
N 1530 -380 1530 -320 {}
N 1570 -350 1570 -280 {}
N 1690 -380 1690 -350 {}
N 1690 -410 1690 -450 {}
N 1650 -380 1650 -320 {}
N 1690 -350 1690 -280 {}
N 1810 -380 1810 -350 {}
N 1810 -410 1810 -450 {}
N 1770 -380 1770 -320 {}
N 1810 -350 1810 -280 {}
N 1930 -380 1930 -350 {}
N 1930 -410 1930 -450 {}
N 1890 -380 1890 -320 {}
N 1930 -350 1930 -280 {}
N 2050 -380 2050 -350 {}
N 2050 -410 2050 -450 {}
N 2010 -380 2010 -320 {}
N 2050 -350 2050 -280 {}
N 2170 -380 2170 -350 {}
N 2170 -410 2170 -450 {}
N 2130 -380 2130 -320 {}
N 2170 -350 2170 -280 {}
N 2290 -380 2290 -350 {}
N 2290 -410 2290 -450 {}
N 2250 -380 2250 -320 {}
N 2290 -350 2290 -280 {}
N 2410 -380 2410 -350 {}
N 2410 -410 2410 -450 {}
N 2370 -380 2370 -320 {}
N 2410 -350 2410 -280 {}
N 2530 -380 2530 -350 {}
N 2530 -410 2530 -450 {}
N 2490 -380 2490 -320 {}
N 2530 -350 2530 -280 {}
N 2650 -380 2650 -350 {}
N 2650 -410 2650 -450 {}
N 2610 -380 2610 -320 {}
N 2650 -350 2650 -280 {}
N 2770 -380 2770 -350 {}
N 2770 -410 2770 -450 {}
N 2730 -380 2730 -320 {}
N 2770 -350 2770 -280 {}
N 970 -120 970 -90 {}
N 970 -150 970 -190 {}
N 930 -120 930 -60 {}
N 970 -90 970 0 {}
N 1090 -120 1090 -90 {}
N 1090 -150 1090 -190 {}
N 1050 -120 1050 -60 {}
N 1090 -90 1090 0 {}
N 1210 -120 1210 -90 {}
N 1210 -150 1210 -190 {}
N 1170 -120 1170 -60 {}
N 1210 -90 1210 0 {}
N 1330 -120 1330 -90 {}
N 1330 -150 1330 -190 {}
N 1290 -120 1290 -60 {}
N 1330 -90 1330 0 {}
N 1450 -120 1450 -90 {}
N 1450 -150 1450 -190 {}
N 1410 -120 1410 -60 {}
N 1450 -90 1450 0 {}
N 1570 -120 1570 -90 {}
N 1570 -150 1570 -190 {}
N 1530 -120 1530 -60 {}
N 1570 -90 1570 0 {}
N 1690 -120 1690 -90 {}
N 1690 -150 1690 -190 {}
N 1650 -120 1650 -60 {}
N 1690 -90 1690 0 {}
N 1810 -120 1810 -90 {}
N 1810 -150 1810 -190 {}
N 1770 -120 1770 -60 {}
N 1810 -90 1810 0 {}
N 1930 -120 1930 -90 {}
N 1930 -150 1930 -190 {}
N 1890 -120 1890 -60 {}
N 1930 -90 1930 0 {}
N 2050 -120 2050 -90 {}
N 2050 -150 2050 -190 {}
N 2010 -120 2010 -60 {}
N 2050 -90 2050 0 {}
N 2170 -120 2170 -90 {}
N 2170 -150 2170 -190 {}
N 2130 -120 2130 -60 {}
N 2170 -90 2170 0 {}
N 2290 -120 2290 -90 {}
N 2290 -150 2290 -190 {}
N 2250 -120 2250 -60 {}
N 2290 -90 2290 0 {}
N 2410 -120 2410 -90 {}
N 2410 -150 2410 -190 {}
N 2370 -120 2370 -60 {}
N 2410 -90 2410 0 {}
N 2530 -120 2530 -90 {}
N 2530 -150 2530 -190 {}
N 2490 -120 2490 -60 {}
N 2530 -90 2530 0 {}
N 2650 -120 2650 -90 {}
N 2650 -150 2650 -190 {}
N 2610 -120 2610 -60 {}
N 2650 -90 2650 0 {}
N 2770 -120 2770 -90 {}
N 2770 -150 2770 -190 {}
N 2730 -120 2730 -60 {}
N 2770 -90 2770 0 {}
N 890 -320 930 -320 {}
N 930 -320 1050 -320 {}
N 1050 -320 1170 -320 {}
N 1170 -320 1290 -320 {}
N 1290 -320 1410 -320 {}
N 1410 -320 1530 -320 {}
N 1530 -320 1650 -320 {}
N 1650 -320 1770 -320 {}
N 1770 -320 1890 -320 {}
N 1890 -320 2010 -320 {}
N 2010 -320 2130 -320 {}
N 2130 -320 2250 -320 {}
N 2250 -320 2370 -320 {}
N 2370 -320 2490 -320 {}
N 2490 -320 2610 -320 {}
N 2610 -320 2730 -320 {}
N 0 -60 890 -60 {}
N 890 -60 930 -60 {}
N 930 -60 1050 -60 {}
N 1050 -60 1170 -60 {}
N 1170 -60 1290 -60 {}
N 1290 -60 1410 -60 {}
N 1410 -60 1530 -60 {}
N 1530 -60 1650 -60 {}
N 1650 -60 1770 -60 {}
N 1770 -60 1890 -60 {}
N 1890 -60 2010 -60 {}
N 2010 -60 2130 -60 {}
N 2130 -60 2250 -60 {}
N 2250 -60 2370 -60 {}
N 2370 -60 2490 -60 {}
N 2490 -60 2610 -60 {}
N 2610 -60 2730 -60 {}
N 890 -320 890 -60 {}
N 970 -280 1090 -280 {}
N 1090 -280 1210 -280 {}
N 1210 -280 1330 -280 {}
N 1330 -280 1450 -280 {}
N 1450 -280 1570 -280 {}
N 1570 -280 1690 -280 {}
N 1690 -280 1810 -280 {}
N 1810 -280 1930 -280 {}
N 1930 -280 2050 -280 {}
N 2050 -280 2170 -280 {}
N 2170 -280 2290 -280 {}
N 2290 -280 2410 -280 {}
N 2410 -280 2530 -280 {}
N 2530 -280 2650 -280 {}
N 2650 -280 2770 -280 {}
N 2770 -280 2850 -280 {}
N 2850 -280 2850 0 {}
N 970 -190 1090 -190 {}
N 1090 -190 1210 -190 {}
N 1210 -190 1330 -190 {}
N 1330 -190 1450 -190 {}
N 1450 -190 1570 -190 {}
N 1570 -190 1690 -190 {}
N 1690 -190 1810 -190 {}
N 1810 -190 1930 -190 {}
N 1930 -190 2050 -190 {}
N 2050 -190 2170 -190 {}
N 2170 -190 2290 -190 {}
N 2290 -190 2410 -190 {}
N 2410 -190 2530 -190 {}
N 2530 -190 2650 -190 {}
N 2650 -190 2770 -190 {}
N 0 0 970 0 {}
N 970 0 1090 0 {}
N 1090 0 1210 0 {}
N 1210 0 1330 0 {}
N 1330 0 1450 0 {}
N 1450 0 1570 0 {}
N 1570 0 1690 0 {}
N 1690 0 1810 0 {}
N 1810 0 1930 0 {}
N 1930 0 2050 0 {}
N 2050 0 2170 0 {}
N 2170 0 2290 0 {}
N 2290 0 2410 0 {}
N 2410 0 2530 0 {}
N 2530 0 2650 0 {}
N 2650 0 2770 0 {}
N 2770 0 2850 0 {}
C {lab_wire.sym} 160 -1350 0 1 {name=l1 lab=bit_in0}
C {lab_wire.sym} 340 -1350 0 1 {name=l2 lab=bit_bar0}
C {lab_pin.sym} 580 -1350 0 1 {name=l3 lab=bit_true0}
C {lab_pin.sym} 250 -1240 0 0 {name=l4 lab=GND}
C {lab_wire.sym} 160 -1090 0 1 {name=l5 lab=bit_in1}
C {lab_wire.sym} 340 -1090 0 1 {name=l6 lab=bit_bar1}
C {lab_pin.sym} 580 -1090 0 1 {name=l7 lab=bit_true1}
C {lab_pin.sym} 250 -1200 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 250 -980 0 0 {name=l9 lab=GND}
C {lab_wire.sym} 160 -830 0 1 {name=l10 lab=bit_in2}
C {lab_wire.sym} 340 -830 0 1 {name=l11 lab=bit_bar2}
C {lab_pin.sym} 580 -830 0 1 {name=l12 lab=bit_true2}
C {lab_pin.sym} 250 -940 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 250 -720 0 0 {name=l14 lab=GND}
C {lab_wire.sym} 160 -570 0 1 {name=l15 lab=bit_in3}
C {lab_wire.sym} 340 -570 0 1 {name=l16 lab=bit_bar3}
C {lab_pin.sym} 580 -570 0 1 {name=l17 lab=bit_true3}
C {lab_pin.sym} 250 -680 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 250 -460 0 0 {name=l19 lab=GND}
C {lab_wire.sym} 160 -310 0 1 {name=l20 lab=bit_in4}
C {lab_wire.sym} 340 -310 0 1 {name=l21 lab=bit_bar4}
C {lab_pin.sym} 580 -310 0 1 {name=l22 lab=bit_true4}
C {lab_pin.sym} 250 -420 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 250 -200 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 920 -680 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -560 0 0 {name=l26 lab=bit_bar0}
C {lab_pin.sym} 1080 -560 0 0 {name=l27 lab=bit_true0}
C {lab_wire.sym} 920 -530 0 1 {name=l28 lab=steer0}
C {lab_pin.sym} 1320 -680 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1280 -560 0 0 {name=l30 lab=bit_bar1}
C {lab_pin.sym} 1480 -560 0 0 {name=l31 lab=bit_true1}
C {lab_wire.sym} 1320 -530 0 1 {name=l32 lab=steer1}
C {lab_pin.sym} 1720 -680 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1680 -560 0 0 {name=l34 lab=bit_bar2}
C {lab_pin.sym} 1880 -560 0 0 {name=l35 lab=bit_true2}
C {lab_wire.sym} 1720 -530 0 1 {name=l36 lab=steer2}
C {lab_pin.sym} 2120 -680 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2080 -560 0 0 {name=l38 lab=bit_bar3}
C {lab_pin.sym} 2280 -560 0 0 {name=l39 lab=bit_true3}
C {lab_wire.sym} 2120 -530 0 1 {name=l40 lab=steer3}
C {lab_pin.sym} 2520 -680 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2480 -560 0 0 {name=l42 lab=bit_bar4}
C {lab_pin.sym} 2680 -560 0 0 {name=l43 lab=bit_true4}
C {lab_wire.sym} 2520 -530 0 1 {name=l44 lab=steer4}
C {lab_pin.sym} 926 -555 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 1126 -555 0 1 {name=l46 lab=GND}
C {lab_pin.sym} 1326 -555 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1526 -555 0 1 {name=l48 lab=GND}
C {lab_pin.sym} 1726 -555 0 1 {name=l49 lab=GND}
C {lab_pin.sym} 1926 -555 0 1 {name=l50 lab=GND}
C {lab_pin.sym} 2126 -555 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 2326 -555 0 1 {name=l52 lab=GND}
C {lab_pin.sym} 2526 -555 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 2726 -555 0 1 {name=l54 lab=GND}
C {lab_pin.sym} 2980 -560 0 0 {name=l55 lab=VDD}
C {lab_wire.sym} 2790 -500 0 1 {name=l56 lab=steer_keep}
C {lab_pin.sym} 3026 -555 0 1 {name=l57 lab=GND}
C {lab_wire.sym} 890 -320 0 1 {name=l58 lab=VGDAC}
C {lab_wire.sym} 970 -190 0 1 {name=l59 lab=steer4}
