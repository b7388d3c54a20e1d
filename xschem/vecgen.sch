v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1720 0 1 {name=p1 lab=IN}
C {iopin.sym} 1260 -1780 0 0 {name=p2 lab=VIP}
C {iopin.sym} 1660 -1780 0 0 {name=p3 lab=VIN}
C {iopin.sym} 2070 -680 0 0 {name=p4 lab=VQP}
C {iopin.sym} 2510 -680 0 0 {name=p5 lab=VQN}
C {iopin.sym} 1950 -1520 0 1 {name=p6 lab=VBN}
C {iopin.sym} 1950 -1470 0 1 {name=p9 lab=ENABLE_BAR}
C {iopin.sym} 0 -2100 0 1 {name=p7 lab=VCC}
C {iopin.sym} 0 -150 0 1 {name=p8 lab=GND}
C {sg13g2_pr/rppd.sym} 2050 -1490 0 0 {name=RF1 w=4e-6 l=0.885e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2050 -1400 0 0 {name=CF1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2150 -1670 0 0 {name=RD1 w=5e-07 l=4.425e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2150 -1550 0 0 {name=RD2 w=5e-07 l=33.192e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 -1550 0 0 {name=CD1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2630 -1460 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2650 -1340 0 0 {name=RB1 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2630 -1610 0 0 {name=MB1 l=0.45u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2770 -1480 0 0 {name=RB2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2650 -2010 0 0 {name=RB3 w=1e-06 l=2.5e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2910 -1880 0 0 {name=CB1 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2650 -1860 0 0 {name=RB4 w=1e-06 l=2.038e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2910 -1710 0 0 {name=CB2 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -1780 0 0 {name=CIN model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -1900 0 0 {name=RI1 w=5e-07 l=7.423e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 -1760 0 0 {name=RI2 w=5e-07 l=7.423e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 -1640 0 0 {name=CI1 model=cap_cmim w=17.32e-6 l=17.32e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 580 -1840 0 0 {name=QA1A model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 860 -1840 0 1 {name=QA1B model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 600 -1740 0 0 {name=RA1E1 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -1740 0 0 {name=RA1E2 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -2010 0 0 {name=RA1L1 w=4e-06 l=8.846e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -2010 0 0 {name=RA1L2 w=4e-06 l=8.846e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 700 -1460 0 0 {name=QA1T model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 720 -1340 0 0 {name=RA1T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -1610 0 0 {name=MA1T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -1480 0 0 {name=RA1T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 280 -740 0 0 {name=QA2A model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 560 -740 0 1 {name=QA2B model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 300 -640 0 0 {name=RA2E1 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -640 0 0 {name=RA2E2 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 -910 0 0 {name=RA2L1 w=4e-06 l=1.269e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -910 0 0 {name=RA2L2 w=4e-06 l=1.269e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 -360 0 0 {name=QA2T model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 420 -240 0 0 {name=RA2T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -510 0 0 {name=MA2T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 -380 0 0 {name=RA2T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 -810 2 1 {name=CA3C1 model=cap_cmim w=1.414e-05 l=1.414e-05 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -500 2 1 {name=CA3C2 model=cap_cmim w=1.414e-05 l=1.414e-05 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 880 -680 2 1 {name=RA3B1 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 -390 2 1 {name=RA3B2 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1230 -740 0 0 {name=QA3A model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1510 -740 0 1 {name=QA3B model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 1250 -640 0 0 {name=RA3E1 w=13.33e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1490 -640 0 0 {name=RA3E2 w=13.33e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1250 -910 0 0 {name=RA3L1 w=4e-06 l=5.885e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1490 -910 0 0 {name=RA3L2 w=4e-06 l=5.885e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1050 -810 0 0 {name=CA31 model=cap_cmim w=7.746e-06 l=7.746e-06 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 -810 0 0 {name=CA32 model=cap_cmim w=7.746e-06 l=7.746e-06 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1350 -360 0 0 {name=QA3T model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1370 -240 0 0 {name=RA3T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -510 0 0 {name=MA3T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1490 -380 0 0 {name=RA3T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1770 -810 2 1 {name=CQC1 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2210 -810 2 1 {name=CQC2 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1830 -680 2 1 {name=RQB1 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2270 -680 2 1 {name=RQB2 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1180 -1840 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1580 -1840 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1990 -740 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2430 -740 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1180 -1460 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 1200 -1340 0 0 {name=RS11 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -1720 0 0 {name=RS13 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -1610 0 0 {name=MS1 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 -1480 0 0 {name=RS12 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1580 -1460 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 1600 -1340 0 0 {name=RS21 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 -1720 0 0 {name=RS23 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -1610 0 0 {name=MS2 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1720 -1480 0 0 {name=RS22 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1990 -360 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 2010 -240 0 0 {name=RS31 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -620 0 0 {name=RS33 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -510 0 0 {name=MS3 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2130 -380 0 0 {name=RS32 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2430 -360 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 2450 -240 0 0 {name=RS41 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2450 -620 0 0 {name=RS43 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2430 -510 0 0 {name=MS4 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2570 -380 0 0 {name=RS42 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {T-junction, 400 fF coupling, 1.7 ns with} 0 -2170 0 0 0.3 0.3 {}
T {the 4 kOhm feeds. Bottom plate on IN} 0 -2152 0 0 0.3 0.3 {}
T {A1 single-ended to differential, 2 mA. Nx=4} 420 -2170 0 0 0.3 0.3 {}
T {and 25 Ohm degeneration for low noise} 420 -2152 0 0 0.3 0.3 {}
T {output followers, 1 mA each, Nx=4 for} 1100 -2170 0 0 0.3 0.3 {}
T {lower base resistance} 1100 -2152 0 0 0.3 0.3 {}
T {mirror bases, filtered from VBN} 1870 -1570 0 0 0.3 0.3 {}
T {cascode gate at 0.87 VCC. It comes} 1840 -1800 0 0 0.3 0.3 {}
T {from VCC rather than VBN, so the} 1840 -1782 0 0 0.3 0.3 {}
T {cascodes hold every mirror under} 1840 -1764 0 0 0.3 0.3 {}
T {1.5 V VCE with the references off} 1840 -1746 0 0 0.3 0.3 {}
T {base bias, one mirror unit through} 2280 -1920 0 0 0.3 0.3 {}
T {720 Ohm and 600 Ohm below VCC} 2280 -1902 0 0 0.3 0.3 {}
T {A1 tail, ten units with a cascode} 560 -1230 0 0 0.3 0.3 {}
T {VIP current source, five units with a cascode.} 1080 -1230 0 0 0.3 0.3 {}
T {150 Ohm ahead of the cascode hides its drain} 1080 -1212 0 0 0.3 0.3 {}
T {capacitance from the output} 1080 -1194 0 0 0.3 0.3 {}
T {VIN current source, five units} 1520 -1230 0 0 0.3 0.3 {}
T {with a cascode} 1520 -1212 0 0 0.3 0.3 {}
T {A2, same stage. Its 100 Ohm loads with} 200 -1070 0 0 0.3 0.3 {}
T {the A3 input add lag to the Q path} 200 -1052 0 0 0.3 0.3 {}
T {A3 input coupling, bases 0.26 V below} 660 -280 0 0 0.3 0.3 {}
T {VCC for VCE headroom. Bottom plates} 660 -262 0 0 0.3 0.3 {}
T {on the A2 outputs} 660 -244 0 0 0.3 0.3 {}
T {A3 phase-shift amplifier. The 15 Ohm degeneration} 1150 -1070 0 0 0.3 0.3 {}
T {keeps its gain tracking A1 over temperature} 1150 -1052 0 0 0.3 0.3 {}
T {Q follower coupling. The bases sit near the A1 output level, so all} 1730 -1088 0 0 0.3 0.3 {}
T {four followers and their cascodes share one operating point.} 1730 -1070 0 0 0.3 0.3 {}
T {Bottom plates on the A3 outputs} 1730 -1052 0 0 0.3 0.3 {}
T {A2 tail, ten units with a cascode} 260 -130 0 0 0.3 0.3 {}
T {A3 tail} 1330 -130 0 0 0.3 0.3 {}
T {VQP current source, five units} 1950 -130 0 0 0.3 0.3 {}
T {with a cascode} 1950 -112 0 0 0.3 0.3 {}
T {VQN current source, five units} 2390 -130 0 0 0.3 0.3 {}
T {with a cascode} 2390 -112 0 0 0.3 0.3 {}
N 0 -1720 200 -1720 {}
N 200 -1720 200 -1750 {}
N 200 -1930 200 -1950 {}
N 200 -1870 200 -1840 {}
N 200 -1810 200 -1840 {}
N 200 -1840 240 -1840 {}
N 240 -1840 560 -1840 {}
N 360 -1790 360 -1810 {}
N 360 -1730 360 -1700 {}
N 360 -1700 360 -1670 {}
N 360 -1610 360 -1250 {}
N 600 -2040 600 -2100 {}
N 600 -1980 600 -1940 {}
N 600 -1940 600 -1870 {}
N 600 -1810 600 -1790 {}
N 600 -1790 600 -1770 {}
N 600 -1710 600 -1680 {}
N 600 -1840 650 -1840 {}
N 840 -2040 840 -2100 {}
N 840 -1980 840 -1940 {}
N 840 -1940 840 -1870 {}
N 840 -1810 840 -1790 {}
N 840 -1790 840 -1770 {}
N 840 -1710 840 -1680 {}
N 840 -1840 790 -1840 {}
N 600 -1680 720 -1680 {}
N 720 -1680 840 -1680 {}
N 720 -1580 720 -1540 {}
N 720 -1540 720 -1490 {}
N 720 -1540 840 -1540 {}
N 840 -1540 840 -1510 {}
N 840 -1450 840 -1250 {}
N 720 -1430 720 -1400 {}
N 720 -1400 720 -1370 {}
N 720 -1310 720 -1250 {}
N 680 -1610 660 -1610 {}
N 680 -1460 660 -1460 {}
N 720 -1610 726 -1610 {}
N 726 -1610 726 -1565 {}
N 720 -1460 770 -1460 {}
N 720 -1640 720 -1680 {}
N 880 -1840 900 -1840 {}
N 1200 -1870 1200 -2100 {}
N 1200 -1840 1250 -1840 {}
N 1200 -1810 1200 -1780 {}
N 1200 -1780 1260 -1780 {}
N 1200 -1780 1200 -1750 {}
N 1200 -1690 1200 -1665 {}
N 1200 -1580 1200 -1540 {}
N 1200 -1540 1200 -1490 {}
N 1200 -1540 1320 -1540 {}
N 1320 -1540 1320 -1510 {}
N 1320 -1450 1320 -1250 {}
N 1200 -1430 1200 -1400 {}
N 1200 -1400 1200 -1370 {}
N 1200 -1310 1200 -1250 {}
N 1160 -1610 1140 -1610 {}
N 1160 -1460 1140 -1460 {}
N 1200 -1610 1206 -1610 {}
N 1206 -1610 1206 -1565 {}
N 1200 -1460 1250 -1460 {}
N 1200 -1640 1200 -1665 {}
N 840 -1940 1120 -1940 {}
N 1120 -1940 1120 -1840 {}
N 1120 -1840 1160 -1840 {}
N 1600 -1870 1600 -2100 {}
N 1600 -1840 1650 -1840 {}
N 1600 -1810 1600 -1780 {}
N 1600 -1780 1660 -1780 {}
N 1600 -1780 1600 -1750 {}
N 1600 -1690 1600 -1665 {}
N 1600 -1580 1600 -1540 {}
N 1600 -1540 1600 -1490 {}
N 1600 -1540 1720 -1540 {}
N 1720 -1540 1720 -1510 {}
N 1720 -1450 1720 -1250 {}
N 1600 -1430 1600 -1400 {}
N 1600 -1400 1600 -1370 {}
N 1600 -1310 1600 -1250 {}
N 1560 -1610 1540 -1610 {}
N 1560 -1460 1540 -1460 {}
N 1600 -1610 1606 -1610 {}
N 1606 -1610 1606 -1565 {}
N 1600 -1460 1650 -1460 {}
N 1600 -1640 1600 -1665 {}
N 1560 -1840 1540 -1840 {}
N 1950 -1520 2050 -1520 {}
N 2050 -1460 2050 -1430 {}
N 2050 -1370 2050 -1250 {}
N 2150 -1700 2150 -1870 {}
N 2150 -1930 2150 -2100 {}
N 2150 -1640 2150 -1610 {}
N 2150 -1610 2150 -1580 {}
N 2150 -1520 2150 -1500 {}
N 2300 -1610 2300 -1580 {}
N 2300 -1520 2300 -1500 {}
N 2150 -1610 2300 -1610 {}
N 2300 -1610 2610 -1610 {}
N 2050 -1460 2200 -1460 {}
N 2200 -1460 2610 -1460 {}
N 2650 -1580 2650 -1540 {}
N 2650 -1540 2650 -1490 {}
N 2650 -1540 2770 -1540 {}
N 2770 -1540 2770 -1510 {}
N 2770 -1450 2770 -1250 {}
N 2650 -1430 2650 -1400 {}
N 2650 -1400 2650 -1370 {}
N 2650 -1310 2650 -1250 {}
N 2650 -1610 2656 -1610 {}
N 2656 -1610 2656 -1565 {}
N 2650 -1460 2700 -1460 {}
N 2650 -2040 2650 -2100 {}
N 2650 -1980 2650 -1940 {}
N 2650 -1940 2650 -1890 {}
N 2650 -1830 2650 -1770 {}
N 2650 -1770 2650 -1640 {}
N 2650 -1940 2910 -1940 {}
N 2650 -1770 2910 -1770 {}
N 2910 -1940 2910 -1910 {}
N 2910 -1850 2910 -1830 {}
N 2910 -1770 2910 -1740 {}
N 2910 -1680 2910 -1660 {}
N 300 -940 300 -1000 {}
N 300 -880 300 -840 {}
N 300 -840 300 -770 {}
N 300 -710 300 -690 {}
N 300 -690 300 -670 {}
N 300 -610 300 -580 {}
N 300 -740 350 -740 {}
N 540 -940 540 -1000 {}
N 540 -880 540 -840 {}
N 540 -840 540 -770 {}
N 540 -710 540 -690 {}
N 540 -690 540 -670 {}
N 540 -610 540 -580 {}
N 540 -740 490 -740 {}
N 300 -580 420 -580 {}
N 420 -580 540 -580 {}
N 420 -480 420 -440 {}
N 420 -440 420 -390 {}
N 420 -440 540 -440 {}
N 540 -440 540 -410 {}
N 540 -350 540 -150 {}
N 420 -330 420 -300 {}
N 420 -300 420 -270 {}
N 420 -210 420 -150 {}
N 380 -510 360 -510 {}
N 380 -360 360 -360 {}
N 420 -510 426 -510 {}
N 426 -510 426 -465 {}
N 420 -360 470 -360 {}
N 420 -540 420 -580 {}
N 260 -740 240 -740 {}
N 580 -740 600 -740 {}
N 540 -840 800 -840 {}
N 800 -780 800 -740 {}
N 800 -740 880 -740 {}
N 880 -740 1210 -740 {}
N 880 -710 880 -740 {}
N 880 -650 880 -630 {}
N 760 -530 760 -550 {}
N 760 -470 760 -440 {}
N 760 -440 820 -440 {}
N 820 -440 820 -420 {}
N 820 -360 820 -340 {}
N 1250 -940 1250 -1000 {}
N 1250 -880 1250 -840 {}
N 1250 -840 1250 -770 {}
N 1250 -710 1250 -690 {}
N 1250 -690 1250 -670 {}
N 1250 -610 1250 -580 {}
N 1250 -740 1300 -740 {}
N 1490 -940 1490 -1000 {}
N 1490 -880 1490 -840 {}
N 1490 -840 1490 -770 {}
N 1490 -710 1490 -690 {}
N 1490 -690 1490 -670 {}
N 1490 -610 1490 -580 {}
N 1490 -740 1440 -740 {}
N 1250 -580 1370 -580 {}
N 1370 -580 1490 -580 {}
N 1370 -480 1370 -440 {}
N 1370 -440 1370 -390 {}
N 1370 -440 1490 -440 {}
N 1490 -440 1490 -410 {}
N 1490 -350 1490 -150 {}
N 1370 -330 1370 -300 {}
N 1370 -300 1370 -270 {}
N 1370 -210 1370 -150 {}
N 1330 -510 1310 -510 {}
N 1330 -360 1310 -360 {}
N 1370 -510 1376 -510 {}
N 1376 -510 1376 -465 {}
N 1370 -360 1420 -360 {}
N 1370 -540 1370 -580 {}
N 1530 -740 1550 -740 {}
N 1250 -840 1050 -840 {}
N 1050 -780 1050 -770 {}
N 1490 -840 1590 -840 {}
N 1590 -840 1770 -840 {}
N 1590 -780 1590 -770 {}
N 1770 -780 1770 -740 {}
N 1770 -740 1830 -740 {}
N 1830 -740 1970 -740 {}
N 1830 -710 1830 -740 {}
N 1830 -650 1830 -630 {}
N 2010 -770 2010 -1000 {}
N 2010 -740 2060 -740 {}
N 2010 -710 2010 -680 {}
N 2010 -680 2070 -680 {}
N 2010 -680 2010 -650 {}
N 2010 -590 2010 -565 {}
N 2010 -480 2010 -440 {}
N 2010 -440 2010 -390 {}
N 2010 -440 2130 -440 {}
N 2130 -440 2130 -410 {}
N 2130 -350 2130 -150 {}
N 2010 -330 2010 -300 {}
N 2010 -300 2010 -270 {}
N 2010 -210 2010 -150 {}
N 1970 -510 1950 -510 {}
N 1970 -360 1950 -360 {}
N 2010 -510 2016 -510 {}
N 2016 -510 2016 -465 {}
N 2010 -360 2060 -360 {}
N 2010 -540 2010 -565 {}
N 2210 -840 2210 -860 {}
N 2210 -780 2210 -740 {}
N 2210 -740 2270 -740 {}
N 2270 -740 2410 -740 {}
N 2270 -710 2270 -740 {}
N 2270 -650 2270 -630 {}
N 2450 -770 2450 -1000 {}
N 2450 -740 2500 -740 {}
N 2450 -710 2450 -680 {}
N 2450 -680 2510 -680 {}
N 2450 -680 2450 -650 {}
N 2450 -590 2450 -565 {}
N 2450 -480 2450 -440 {}
N 2450 -440 2450 -390 {}
N 2450 -440 2570 -440 {}
N 2570 -440 2570 -410 {}
N 2570 -350 2570 -150 {}
N 2450 -330 2450 -300 {}
N 2450 -300 2450 -270 {}
N 2450 -210 2450 -150 {}
N 2410 -510 2390 -510 {}
N 2410 -360 2390 -360 {}
N 2450 -510 2456 -510 {}
N 2456 -510 2456 -465 {}
N 2450 -360 2500 -360 {}
N 2450 -540 2450 -565 {}
N 0 -2100 600 -2100 {}
N 600 -2100 840 -2100 {}
N 840 -2100 1200 -2100 {}
N 1200 -2100 1600 -2100 {}
N 1600 -2100 2150 -2100 {}
N 2150 -2100 2650 -2100 {}
N 0 -1250 360 -1250 {}
N 360 -1250 720 -1250 {}
N 720 -1250 840 -1250 {}
N 840 -1250 1200 -1250 {}
N 1200 -1250 1320 -1250 {}
N 1320 -1250 1600 -1250 {}
N 1600 -1250 1720 -1250 {}
N 1720 -1250 2050 -1250 {}
N 2050 -1250 2650 -1250 {}
N 2650 -1250 2770 -1250 {}
N 0 -1000 300 -1000 {}
N 300 -1000 540 -1000 {}
N 540 -1000 1250 -1000 {}
N 1250 -1000 1490 -1000 {}
N 1490 -1000 2010 -1000 {}
N 2010 -1000 2450 -1000 {}
N 0 -150 420 -150 {}
N 420 -150 540 -150 {}
N 540 -150 1370 -150 {}
N 1370 -150 1490 -150 {}
N 1490 -150 2010 -150 {}
N 2010 -150 2130 -150 {}
N 2130 -150 2450 -150 {}
N 2450 -150 2570 -150 {}
C {lab_pin.sym} 200 -1950 0 0 {name=l1 lab=base_bias}
C {lab_wire.sym} 240 -1840 0 1 {name=l2 lab=split}
C {lab_pin.sym} 360 -1810 0 1 {name=l3 lab=base_bias}
C {lab_pin.sym} 360 -1700 0 1 {name=l4 lab=reference_base}
C {lab_pin.sym} 600 -1790 0 0 {name=l5 lab=a1_emitter_a}
C {lab_pin.sym} 650 -1840 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 840 -1790 0 1 {name=l7 lab=a1_emitter_b}
C {lab_pin.sym} 790 -1840 0 0 {name=l8 lab=GND}
C {lab_wire.sym} 740 -1680 0 1 {name=l9 lab=a1_tail}
C {lab_pin.sym} 720 -1400 0 0 {name=l10 lab=a1_mirror_emitter}
C {lab_wire.sym} 760 -1540 0 1 {name=l11 lab=a1_mirror}
C {lab_pin.sym} 660 -1610 0 0 {name=l12 lab=cascode_gate}
C {lab_pin.sym} 660 -1460 0 0 {name=l13 lab=mirror_base}
C {lab_pin.sym} 726 -1565 0 1 {name=l14 lab=GND}
C {lab_pin.sym} 770 -1460 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 600 -1940 0 0 {name=l16 lab=a1_n}
C {lab_wire.sym} 840 -1940 0 1 {name=l17 lab=a1_p}
C {lab_pin.sym} 900 -1840 0 1 {name=l18 lab=reference_base}
C {lab_pin.sym} 1250 -1840 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 1200 -1665 0 0 {name=l20 lab=vip_drain}
C {lab_pin.sym} 1200 -1400 0 0 {name=l21 lab=vip_mirror_emitter}
C {lab_wire.sym} 1240 -1540 0 1 {name=l22 lab=vip_mirror}
C {lab_pin.sym} 1140 -1610 0 0 {name=l23 lab=cascode_gate}
C {lab_pin.sym} 1140 -1460 0 0 {name=l24 lab=mirror_base}
C {lab_pin.sym} 1206 -1565 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 1250 -1460 0 1 {name=l26 lab=GND}
C {lab_pin.sym} 1650 -1840 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 1600 -1665 0 0 {name=l28 lab=vin_drain}
C {lab_pin.sym} 1600 -1400 0 0 {name=l29 lab=vin_mirror_emitter}
C {lab_wire.sym} 1640 -1540 0 1 {name=l30 lab=vin_mirror}
C {lab_pin.sym} 1540 -1610 0 0 {name=l31 lab=cascode_gate}
C {lab_pin.sym} 1540 -1460 0 0 {name=l32 lab=mirror_base}
C {lab_pin.sym} 1606 -1565 0 1 {name=l33 lab=GND}
C {lab_pin.sym} 1650 -1460 0 1 {name=l34 lab=GND}
C {lab_pin.sym} 1540 -1840 0 0 {name=l35 lab=a1_n}
C {lab_pin.sym} 2150 -1500 0 1 {name=l36 lab=GND}
C {lab_pin.sym} 2300 -1500 0 1 {name=l37 lab=GND}
C {lab_wire.sym} 2150 -1610 0 1 {name=l38 lab=cascode_gate}
C {lab_wire.sym} 2200 -1460 0 1 {name=l39 lab=mirror_base}
C {lab_pin.sym} 2650 -1400 0 0 {name=l40 lab=bias_mirror_emitter}
C {lab_wire.sym} 2690 -1540 0 1 {name=l41 lab=bias_mirror}
C {lab_pin.sym} 2656 -1565 0 1 {name=l42 lab=GND}
C {lab_pin.sym} 2700 -1460 0 1 {name=l43 lab=GND}
C {lab_wire.sym} 2650 -1940 0 1 {name=l44 lab=base_bias}
C {lab_wire.sym} 2650 -1770 0 1 {name=l45 lab=a3_bias}
C {lab_pin.sym} 2910 -1830 0 1 {name=l46 lab=GND}
C {lab_pin.sym} 2910 -1660 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 0 -1000 0 0 {name=l48 lab=VCC}
C {lab_pin.sym} 300 -690 0 0 {name=l49 lab=a2_emitter_a}
C {lab_pin.sym} 350 -740 0 1 {name=l50 lab=GND}
C {lab_pin.sym} 540 -690 0 1 {name=l51 lab=a2_emitter_b}
C {lab_pin.sym} 490 -740 0 0 {name=l52 lab=GND}
C {lab_wire.sym} 440 -580 0 1 {name=l53 lab=a2_tail}
C {lab_pin.sym} 420 -300 0 0 {name=l54 lab=a2_mirror_emitter}
C {lab_wire.sym} 460 -440 0 1 {name=l55 lab=a2_mirror}
C {lab_pin.sym} 360 -510 0 0 {name=l56 lab=cascode_gate}
C {lab_pin.sym} 360 -360 0 0 {name=l57 lab=mirror_base}
C {lab_pin.sym} 426 -465 0 1 {name=l58 lab=GND}
C {lab_pin.sym} 470 -360 0 1 {name=l59 lab=GND}
C {lab_pin.sym} 300 -840 0 0 {name=l60 lab=a2_n}
C {lab_wire.sym} 540 -840 0 1 {name=l61 lab=a2_p}
C {lab_pin.sym} 240 -740 0 0 {name=l62 lab=split}
C {lab_pin.sym} 600 -740 0 1 {name=l63 lab=reference_base}
C {lab_pin.sym} 880 -630 0 1 {name=l64 lab=a3_bias}
C {lab_wire.sym} 880 -740 0 1 {name=l65 lab=a3_base_a}
C {lab_pin.sym} 760 -550 0 0 {name=l66 lab=a2_n}
C {lab_pin.sym} 820 -340 0 1 {name=l67 lab=a3_bias}
C {lab_pin.sym} 760 -440 0 0 {name=l68 lab=a3_base_b}
C {lab_pin.sym} 1250 -690 0 0 {name=l69 lab=a3_emitter_a}
C {lab_pin.sym} 1300 -740 0 1 {name=l70 lab=GND}
C {lab_pin.sym} 1490 -690 0 1 {name=l71 lab=a3_emitter_b}
C {lab_pin.sym} 1440 -740 0 0 {name=l72 lab=GND}
C {lab_wire.sym} 1390 -580 0 1 {name=l73 lab=a3_tail}
C {lab_pin.sym} 1370 -300 0 0 {name=l74 lab=a3_mirror_emitter}
C {lab_wire.sym} 1410 -440 0 1 {name=l75 lab=a3_mirror}
C {lab_pin.sym} 1310 -510 0 0 {name=l76 lab=cascode_gate}
C {lab_pin.sym} 1310 -360 0 0 {name=l77 lab=mirror_base}
C {lab_pin.sym} 1376 -465 0 1 {name=l78 lab=GND}
C {lab_pin.sym} 1420 -360 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 1250 -840 0 0 {name=l80 lab=a3_n}
C {lab_wire.sym} 1490 -840 0 1 {name=l81 lab=a3_p}
C {lab_pin.sym} 1550 -740 0 1 {name=l82 lab=a3_base_b}
C {lab_pin.sym} 1050 -770 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 1590 -770 0 1 {name=l84 lab=GND}
C {lab_pin.sym} 1830 -630 0 1 {name=l85 lab=base_bias}
C {lab_wire.sym} 1830 -740 0 1 {name=l86 lab=vqp_base}
C {lab_pin.sym} 2060 -740 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 2010 -565 0 0 {name=l88 lab=vqp_drain}
C {lab_pin.sym} 2010 -300 0 0 {name=l89 lab=vqp_mirror_emitter}
C {lab_wire.sym} 2050 -440 0 1 {name=l90 lab=vqp_mirror}
C {lab_pin.sym} 1950 -510 0 0 {name=l91 lab=cascode_gate}
C {lab_pin.sym} 1950 -360 0 0 {name=l92 lab=mirror_base}
C {lab_pin.sym} 2016 -465 0 1 {name=l93 lab=GND}
C {lab_pin.sym} 2060 -360 0 1 {name=l94 lab=GND}
C {lab_pin.sym} 2210 -860 0 0 {name=l95 lab=a3_n}
C {lab_pin.sym} 2270 -630 0 1 {name=l96 lab=base_bias}
C {lab_wire.sym} 2270 -740 0 1 {name=l97 lab=vqn_base}
C {lab_pin.sym} 2500 -740 0 1 {name=l98 lab=GND}
C {lab_pin.sym} 2450 -565 0 0 {name=l99 lab=vqn_drain}
C {lab_pin.sym} 2450 -300 0 0 {name=l100 lab=vqn_mirror_emitter}
C {lab_wire.sym} 2490 -440 0 1 {name=l101 lab=vqn_mirror}
C {lab_pin.sym} 2390 -510 0 0 {name=l102 lab=cascode_gate}
C {lab_pin.sym} 2390 -360 0 0 {name=l103 lab=mirror_base}
C {lab_pin.sym} 2456 -465 0 1 {name=l104 lab=GND}
C {lab_pin.sym} 2500 -360 0 1 {name=l105 lab=GND}
C {lab_pin.sym} 0 -1250 0 0 {name=l106 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 -1900 0 0 {name=MDH l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2150 -1900 2180 -1900 {}
C {lab_pin.sym} 2180 -1900 0 1 {name=l901 lab=VCC}
N 2110 -1900 2080 -1900 {}
C {lab_pin.sym} 2080 -1900 0 0 {name=l902 lab=ENABLE_BAR}
C {lab_wire.sym} 2150 -1855 0 1 {name=l903 lab=divider_top}
T {divider header, off with the channel:} 2280 -1856 0 0 0.3 0.3 {}
T {the cascodes open and the bleeds stop.} 2280 -1838 0 0 0.3 0.3 {}
T {RD1 is short by its 165 Ohm} 2280 -1820 0 0 0.3 0.3 {}
