v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VBN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VCC}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=GND}
C {coil.sym} -400 0 0 0 {name=LE l=800p q=15}
C {lab_pin.sym} -400 -30 0 0 {name=p10 lab=RFIN}
C {lab_pin.sym} -400 30 0 0 {name=p11 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=p16 lab=q1_base}
C {lab_pin.sym} 160 30 0 0 {name=p17 lab=GND}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=p18 lab=q1_reference}
C {lab_pin.sym} 440 30 0 0 {name=p19 lab=q1_base}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=p20 lab=RFIN}
C {lab_pin.sym} 720 30 0 0 {name=p21 lab=GND}
T {Q1 tank} -400 210 0 0 0.3 0.3 {}
C {coil.sym} -400 300 0 0 {name=L1 l=700p q=15}
C {lab_pin.sym} -400 270 0 0 {name=p22 lab=q1_feed}
C {lab_pin.sym} -400 330 0 0 {name=p23 lab=q1_collector}
C {sg13g2_pr/cap_cmim.sym} -120 300 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 270 0 0 {name=p24 lab=q1_feed}
C {lab_pin.sym} -120 330 0 0 {name=p25 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 160 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=p26 lab=q1_collector}
C {lab_pin.sym} 160 330 0 0 {name=p27 lab=GND}
T {Q1 feed, an hv NMOS so no HBT sees VCC before the bias starts} -400 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 600 0 0 {name=M12 l=0.45u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=p28 lab=VCC}
C {lab_pin.sym} -420 600 0 0 {name=p29 lab=follower_gate}
C {lab_pin.sym} -380 630 0 0 {name=p30 lab=q1_feed}
C {lab_pin.sym} -380 600 0 0 {name=p31 lab=GND}
C {sg13g2_pr/rppd.sym} -120 600 0 0 {name=R3 w=1e-6 l=7.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 570 0 0 {name=p32 lab=stack_top}
C {lab_pin.sym} -120 630 0 0 {name=p33 lab=follower_gate}
C {sg13g2_pr/cap_cmim.sym} 160 600 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=p34 lab=follower_gate}
C {lab_pin.sym} 160 630 0 0 {name=p35 lab=GND}
T {replica stack at half of Q1's current, R12 copies the DC loss of LE} -400 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 900 0 0 {name=M13 l=0.45u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 870 0 0 {name=p36 lab=stack_top}
C {lab_pin.sym} -420 900 0 0 {name=p37 lab=stack_top}
C {lab_pin.sym} -380 930 0 0 {name=p38 lab=stack_middle}
C {lab_pin.sym} -380 900 0 0 {name=p39 lab=GND}
C {sg13g2_pr/rppd.sym} -120 900 0 0 {name=R4 w=5e-6 l=6.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 870 0 0 {name=p40 lab=stack_middle}
C {lab_pin.sym} -120 930 0 0 {name=p41 lab=q1_reference}
C {sg13g2_pr/rppd.sym} 440 900 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 870 0 0 {name=p46 lab=q1_reference}
C {lab_pin.sym} 440 930 0 0 {name=p47 lab=q1_replica_base}
C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=R12 w=10e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 870 0 0 {name=p48 lab=q1_replica_emitter}
C {lab_pin.sym} 720 930 0 0 {name=p49 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=p50 lab=q1_reference}
C {lab_pin.sym} 1000 930 0 0 {name=p51 lab=GND}
T {Q2/Q3 cascode at 3.0 or 0.75 mA, L2 sets the range step, C5 and L4 hold the common-base gain} -400 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 1200 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 1170 0 0 {name=p52 lab=q1_collector}
C {lab_pin.sym} -400 1230 0 0 {name=p53 lab=q2_base}
C {sg13g2_pr/npn13G2.sym} -120 1200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -100 1170 0 0 {name=p54 lab=q2_collector}
C {lab_pin.sym} -140 1200 0 0 {name=p55 lab=q2_base}
C {lab_pin.sym} -100 1230 0 0 {name=p56 lab=q2_emitter}
C {lab_pin.sym} -100 1200 0 0 {name=p57 lab=GND}
C {coil.sym} 160 1200 0 0 {name=L2 l=55p q=15}
C {lab_pin.sym} 160 1170 0 0 {name=p58 lab=q2_emitter}
C {lab_pin.sym} 160 1230 0 0 {name=p59 lab=q2_sink}
C {sg13g2_pr/npn13G2.sym} 440 1200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 460 1170 0 0 {name=p60 lab=RFOUT}
C {lab_pin.sym} 420 1200 0 0 {name=p61 lab=q3_base}
C {lab_pin.sym} 460 1230 0 0 {name=p62 lab=q2_collector}
C {lab_pin.sym} 460 1200 0 0 {name=p63 lab=GND}
C {coil.sym} 720 1200 0 0 {name=L3 l=550p q=15}
C {lab_pin.sym} 720 1170 0 0 {name=p64 lab=VCC}
C {lab_pin.sym} 720 1230 0 0 {name=p65 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R6 w=10e-6 l=1.25e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=p66 lab=VCC}
C {lab_pin.sym} 1000 1230 0 0 {name=p67 lab=RFOUT}
C {sg13g2_pr/cap_cpara.sym} 1280 1200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=p68 lab=q2_base}
C {lab_pin.sym} 1280 1230 0 0 {name=p69 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=p70 lab=q2_emitter}
C {lab_pin.sym} 1560 1230 0 0 {name=p71 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1840 1200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=p72 lab=q2_collector}
C {lab_pin.sym} 1840 1230 0 0 {name=p73 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2120 1200 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=p74 lab=RFOUT}
C {lab_pin.sym} 2120 1230 0 0 {name=p75 lab=GND}
T {Q2 emitter return. R18 holds Q2's average current and C10 bypasses it at RF. Without R18 a -15 dBm tone in the low range pumps Q2 from 0.8 to about 7 mA} -400 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 1500 0 0 {name=R18 w=10e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1470 0 0 {name=p76 lab=q2_sink}
C {lab_pin.sym} -400 1530 0 0 {name=p77 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -120 1500 0 0 {name=C10 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 1470 0 0 {name=p78 lab=q2_sink}
C {lab_pin.sym} -120 1530 0 0 {name=p79 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 160 1500 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 1470 0 0 {name=p80 lab=q2_sink}
C {lab_pin.sym} 160 1530 0 0 {name=p81 lab=GND}
T {R16 bleeds about 0.17 mA through Q3 while Q2 is off, so Q2's collector stays near its operating level} -400 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 1800 0 0 {name=R16 w=1e-6 l=30e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1770 0 0 {name=p82 lab=q2_collector}
C {lab_pin.sym} -400 1830 0 0 {name=p83 lab=GND}
T {Q3 base at about VCC/2 + VBE from a divider with two diodes, so Q2 sits near VCC/2 with or without current. C9 and C6 split the bypass so that Q3's base follows a fast VCC ramp without overshoot} -400 2010 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 2100 0 0 {name=R7 w=1e-6 l=21.3e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 2070 0 0 {name=p84 lab=VCC}
C {lab_pin.sym} -400 2130 0 0 {name=p85 lab=cascode_gate}
C {sg13g2_pr/rppd.sym} -120 2100 0 0 {name=R17 w=1e-6 l=4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 2070 0 0 {name=p86 lab=cascode_gate}
C {lab_pin.sym} -120 2130 0 0 {name=p87 lab=q3_base}
C {sg13g2_pr/npn13G2.sym} 160 2100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 2070 0 0 {name=p88 lab=q3_base}
C {lab_pin.sym} 140 2100 0 0 {name=p89 lab=q3_base}
C {lab_pin.sym} 180 2130 0 0 {name=p90 lab=string_middle}
C {lab_pin.sym} 180 2100 0 0 {name=p91 lab=GND}
C {sg13g2_pr/npn13G2.sym} 440 2100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 2070 0 0 {name=p92 lab=string_middle}
C {lab_pin.sym} 420 2100 0 0 {name=p93 lab=string_middle}
C {lab_pin.sym} 460 2130 0 0 {name=p94 lab=string_bottom}
C {lab_pin.sym} 460 2100 0 0 {name=p95 lab=GND}
C {sg13g2_pr/rppd.sym} 720 2100 0 0 {name=R15 w=1e-6 l=36e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2070 0 0 {name=p96 lab=string_bottom}
C {lab_pin.sym} 720 2130 0 0 {name=p97 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 2100 0 0 {name=C6 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=p98 lab=q3_base}
C {lab_pin.sym} 1000 2130 0 0 {name=p99 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1280 2100 0 0 {name=C9 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=p100 lab=VCC}
C {lab_pin.sym} 1280 2130 0 0 {name=p101 lab=q3_base}
T {Q2 replica, 1/10 of Q2 with R19 at ten times R18} -400 2310 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 2400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 2370 0 0 {name=p102 lab=q2_reference}
C {lab_pin.sym} -420 2400 0 0 {name=p103 lab=q2_reference}
C {lab_pin.sym} -380 2430 0 0 {name=p104 lab=q7_emitter}
C {lab_pin.sym} -380 2400 0 0 {name=p105 lab=GND}
C {sg13g2_pr/rppd.sym} -120 2400 0 0 {name=R19 w=1e-6 l=2.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 2370 0 0 {name=p106 lab=q7_emitter}
C {lab_pin.sym} -120 2430 0 0 {name=p107 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 2400 0 0 {name=C7 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 2370 0 0 {name=p108 lab=q2_reference}
C {lab_pin.sym} 160 2430 0 0 {name=p109 lab=GND}
C {coil.sym} 440 2400 0 0 {name=L4 l=550p q=15}
C {lab_pin.sym} 440 2370 0 0 {name=p110 lab=q2_reference}
C {lab_pin.sym} 440 2430 0 0 {name=p111 lab=q2_base}
T {mirror unit under an hv NMOS cascode, R14 bleeds it so its collector stays defined without VBN. M14 takes its gate from q3_base, one R17 drop under cascode_gate, so that Q8 stays under 1.5 V while the references start} -400 2610 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 2700 0 0 {name=R10 w=1e-6 l=18e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 2670 0 0 {name=p112 lab=VBN}
C {lab_pin.sym} -400 2730 0 0 {name=p113 lab=unit_base}
C {sg13g2_pr/cap_cmim.sym} -120 2700 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 2670 0 0 {name=p114 lab=unit_base}
C {lab_pin.sym} -120 2730 0 0 {name=p115 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 2700 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 2670 0 0 {name=p116 lab=unit_collector}
C {lab_pin.sym} 140 2700 0 0 {name=p117 lab=unit_base}
C {lab_pin.sym} 180 2730 0 0 {name=p118 lab=unit_emitter}
C {lab_pin.sym} 180 2700 0 0 {name=p119 lab=GND}
C {sg13g2_pr/rppd.sym} 440 2700 0 0 {name=R11 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2670 0 0 {name=p120 lab=unit_emitter}
C {lab_pin.sym} 440 2730 0 0 {name=p121 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2700 0 0 {name=M14 l=0.45u w=150u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2670 0 0 {name=p122 lab=mirror_gate}
C {lab_pin.sym} 700 2700 0 0 {name=p123 lab=q3_base}
C {lab_pin.sym} 740 2730 0 0 {name=p124 lab=unit_collector}
C {lab_pin.sym} 740 2700 0 0 {name=p125 lab=GND}
C {sg13g2_pr/rppd.sym} 1000 2700 0 0 {name=R14 w=1e-6 l=400e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=p126 lab=unit_collector}
C {lab_pin.sym} 1000 2730 0 0 {name=p127 lab=GND}
T {PMOS mirror, 25 uA a finger, M4 and M5 add the high range} -400 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 3000 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2970 0 0 {name=p128 lab=VCC}
C {lab_pin.sym} -420 3000 0 0 {name=p129 lab=mirror_gate}
C {lab_pin.sym} -380 3030 0 0 {name=p130 lab=mirror_gate}
C {lab_pin.sym} -380 3000 0 0 {name=p131 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 3000 0 0 {name=M2 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 2970 0 0 {name=p132 lab=VCC}
C {lab_pin.sym} -140 3000 0 0 {name=p133 lab=mirror_gate}
C {lab_pin.sym} -100 3030 0 0 {name=p134 lab=stack_top}
C {lab_pin.sym} -100 3000 0 0 {name=p135 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 3000 0 0 {name=M3 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2970 0 0 {name=p136 lab=VCC}
C {lab_pin.sym} 140 3000 0 0 {name=p137 lab=mirror_gate}
C {lab_pin.sym} 180 3030 0 0 {name=p138 lab=q2_reference}
C {lab_pin.sym} 180 3000 0 0 {name=p139 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 3000 0 0 {name=M4 l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=p140 lab=VCC}
C {lab_pin.sym} 420 3000 0 0 {name=p141 lab=mirror_gate}
C {lab_pin.sym} 460 3030 0 0 {name=p142 lab=range_current}
C {lab_pin.sym} 460 3000 0 0 {name=p143 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3000 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2970 0 0 {name=p144 lab=range_current}
C {lab_pin.sym} 700 3000 0 0 {name=p145 lab=switch_gate}
C {lab_pin.sym} 740 3030 0 0 {name=p146 lab=q2_reference}
C {lab_pin.sym} 740 3000 0 0 {name=p147 lab=VCC}
T {RANGE level shifter} -400 3210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3270 0 0 {name=p148 lab=VDD}
C {lab_pin.sym} -420 3300 0 0 {name=p149 lab=range_in}
C {lab_pin.sym} -380 3330 0 0 {name=p150 lab=range_low}
C {lab_pin.sym} -380 3300 0 0 {name=p151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 3300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 3270 0 0 {name=p152 lab=range_low}
C {lab_pin.sym} -140 3300 0 0 {name=p153 lab=range_in}
C {lab_pin.sym} -100 3330 0 0 {name=p154 lab=GND}
C {lab_pin.sym} -100 3300 0 0 {name=p155 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3300 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3270 0 0 {name=p156 lab=switch_gate}
C {lab_pin.sym} 140 3300 0 0 {name=p157 lab=range_in}
C {lab_pin.sym} 180 3330 0 0 {name=p158 lab=GND}
C {lab_pin.sym} 180 3300 0 0 {name=p159 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3300 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3270 0 0 {name=p160 lab=switch_gate_b}
C {lab_pin.sym} 420 3300 0 0 {name=p161 lab=range_low}
C {lab_pin.sym} 460 3330 0 0 {name=p162 lab=GND}
C {lab_pin.sym} 460 3300 0 0 {name=p163 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3300 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3270 0 0 {name=p164 lab=VCC}
C {lab_pin.sym} 700 3300 0 0 {name=p165 lab=switch_gate_b}
C {lab_pin.sym} 740 3330 0 0 {name=p166 lab=switch_gate}
C {lab_pin.sym} 740 3300 0 0 {name=p167 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3300 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 0 {name=p168 lab=VCC}
C {lab_pin.sym} 980 3300 0 0 {name=p169 lab=switch_gate}
C {lab_pin.sym} 1020 3330 0 0 {name=p170 lab=switch_gate_b}
C {lab_pin.sym} 1020 3300 0 0 {name=p171 lab=VCC}
T {Q1 common base, about 0.8 mA PTAT for the match, as ten unit HBTs. Each HBT instance draws its own area mismatch of about 10 %, so a single Q1 against a single replica moved the common-base current by 13 % (one sigma) and with it the gain and noise figure. Ten units against five replica units average it down} -400 3510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 3600 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 3570 0 0 {name=pq1u0c lab=q1_collector}
C {lab_pin.sym} -420 3600 0 0 {name=pq1u0b lab=q1_base}
C {lab_pin.sym} -380 3630 0 0 {name=pq1u0e lab=RFIN}
C {lab_pin.sym} -380 3600 0 0 {name=pq1u0s lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 3600 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 3570 0 0 {name=pq1u1c lab=q1_collector}
C {lab_pin.sym} -140 3600 0 0 {name=pq1u1b lab=q1_base}
C {lab_pin.sym} -100 3630 0 0 {name=pq1u1e lab=RFIN}
C {lab_pin.sym} -100 3600 0 0 {name=pq1u1s lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 3600 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 3570 0 0 {name=pq1u2c lab=q1_collector}
C {lab_pin.sym} 140 3600 0 0 {name=pq1u2b lab=q1_base}
C {lab_pin.sym} 180 3630 0 0 {name=pq1u2e lab=RFIN}
C {lab_pin.sym} 180 3600 0 0 {name=pq1u2s lab=GND}
C {sg13g2_pr/npn13G2.sym} 440 3600 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 3570 0 0 {name=pq1u3c lab=q1_collector}
C {lab_pin.sym} 420 3600 0 0 {name=pq1u3b lab=q1_base}
C {lab_pin.sym} 460 3630 0 0 {name=pq1u3e lab=RFIN}
C {lab_pin.sym} 460 3600 0 0 {name=pq1u3s lab=GND}
C {sg13g2_pr/npn13G2.sym} 720 3600 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 3570 0 0 {name=pq1u4c lab=q1_collector}
C {lab_pin.sym} 700 3600 0 0 {name=pq1u4b lab=q1_base}
C {lab_pin.sym} 740 3630 0 0 {name=pq1u4e lab=RFIN}
C {lab_pin.sym} 740 3600 0 0 {name=pq1u4s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 3600 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 3570 0 0 {name=pq1u5c lab=q1_collector}
C {lab_pin.sym} 980 3600 0 0 {name=pq1u5b lab=q1_base}
C {lab_pin.sym} 1020 3630 0 0 {name=pq1u5e lab=RFIN}
C {lab_pin.sym} 1020 3600 0 0 {name=pq1u5s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1280 3600 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 3570 0 0 {name=pq1u6c lab=q1_collector}
C {lab_pin.sym} 1260 3600 0 0 {name=pq1u6b lab=q1_base}
C {lab_pin.sym} 1300 3630 0 0 {name=pq1u6e lab=RFIN}
C {lab_pin.sym} 1300 3600 0 0 {name=pq1u6s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1560 3600 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 3570 0 0 {name=pq1u7c lab=q1_collector}
C {lab_pin.sym} 1540 3600 0 0 {name=pq1u7b lab=q1_base}
C {lab_pin.sym} 1580 3630 0 0 {name=pq1u7e lab=RFIN}
C {lab_pin.sym} 1580 3600 0 0 {name=pq1u7s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1840 3600 0 0 {name=Q1I model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1860 3570 0 0 {name=pq1u8c lab=q1_collector}
C {lab_pin.sym} 1820 3600 0 0 {name=pq1u8b lab=q1_base}
C {lab_pin.sym} 1860 3630 0 0 {name=pq1u8e lab=RFIN}
C {lab_pin.sym} 1860 3600 0 0 {name=pq1u8s lab=GND}
C {sg13g2_pr/npn13G2.sym} 2120 3600 0 0 {name=Q1J model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2140 3570 0 0 {name=pq1u9c lab=q1_collector}
C {lab_pin.sym} 2100 3600 0 0 {name=pq1u9b lab=q1_base}
C {lab_pin.sym} 2140 3630 0 0 {name=pq1u9e lab=RFIN}
C {lab_pin.sym} 2140 3600 0 0 {name=pq1u9s lab=GND}
T {Q1 replica, five units at Q1's unit current} -400 3810 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 3900 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 3870 0 0 {name=pq6u0c lab=q1_reference}
C {lab_pin.sym} -420 3900 0 0 {name=pq6u0b lab=q1_replica_base}
C {lab_pin.sym} -380 3930 0 0 {name=pq6u0e lab=q1_replica_emitter}
C {lab_pin.sym} -380 3900 0 0 {name=pq6u0s lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 3900 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 3870 0 0 {name=pq6u1c lab=q1_reference}
C {lab_pin.sym} -140 3900 0 0 {name=pq6u1b lab=q1_replica_base}
C {lab_pin.sym} -100 3930 0 0 {name=pq6u1e lab=q1_replica_emitter}
C {lab_pin.sym} -100 3900 0 0 {name=pq6u1s lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 3900 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 3870 0 0 {name=pq6u2c lab=q1_reference}
C {lab_pin.sym} 140 3900 0 0 {name=pq6u2b lab=q1_replica_base}
C {lab_pin.sym} 180 3930 0 0 {name=pq6u2e lab=q1_replica_emitter}
C {lab_pin.sym} 180 3900 0 0 {name=pq6u2s lab=GND}
C {sg13g2_pr/npn13G2.sym} 440 3900 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 3870 0 0 {name=pq6u3c lab=q1_reference}
C {lab_pin.sym} 420 3900 0 0 {name=pq6u3b lab=q1_replica_base}
C {lab_pin.sym} 460 3930 0 0 {name=pq6u3e lab=q1_replica_emitter}
C {lab_pin.sym} 460 3900 0 0 {name=pq6u3s lab=GND}
C {sg13g2_pr/npn13G2.sym} 720 3900 0 0 {name=Q6E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 3870 0 0 {name=pq6u4c lab=q1_reference}
C {lab_pin.sym} 700 3900 0 0 {name=pq6u4b lab=q1_replica_base}
C {lab_pin.sym} 740 3930 0 0 {name=pq6u4e lab=q1_replica_emitter}
C {lab_pin.sym} 740 3900 0 0 {name=pq6u4s lab=GND}
T {RANGE enters through 20 kOhm, which slows the buffer's edge so the inverter's Miller kick stays inside 1.32 V} -400 4110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 4200 0 0 {name=R21 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 4170 0 0 {name=pr21a lab=RANGE}
C {lab_pin.sym} -400 4230 0 0 {name=pr21b lab=range_in}
