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
T {Q1 common base, 0.6 mA PTAT for 50 Ohm, Nx=8 for low base resistance noise} -400 -90 0 0 0.3 0.3 {}
C {coil.sym} -400 0 0 0 {name=LE l=500p q=15}
C {lab_pin.sym} -400 -30 0 0 {name=p10 lab=RFIN}
C {lab_pin.sym} -400 30 0 0 {name=p11 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -100 -30 0 0 {name=p12 lab=q1_collector}
C {lab_pin.sym} -140 0 0 0 {name=p13 lab=q1_base}
C {lab_pin.sym} -100 30 0 0 {name=p14 lab=RFIN}
C {lab_pin.sym} -100 0 0 0 {name=p15 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=p16 lab=q1_base}
C {lab_pin.sym} 160 30 0 0 {name=p17 lab=GND}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=p18 lab=q1_reference}
C {lab_pin.sym} 440 30 0 0 {name=p19 lab=q1_base}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=p20 lab=RFIN}
C {lab_pin.sym} 720 30 0 0 {name=p21 lab=GND}
T {Q1 tank, fed from the follower at about one VBE} -400 210 0 0 0.3 0.3 {}
C {coil.sym} -400 300 0 0 {name=L1 l=700p q=15}
C {lab_pin.sym} -400 270 0 0 {name=p22 lab=q1_feed}
C {lab_pin.sym} -400 330 0 0 {name=p23 lab=q1_collector}
C {sg13g2_pr/cap_cmim.sym} -120 300 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 270 0 0 {name=p24 lab=q1_feed}
C {lab_pin.sym} -120 330 0 0 {name=p25 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 160 300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=p26 lab=q1_collector}
C {lab_pin.sym} 160 330 0 0 {name=p27 lab=GND}
T {feed follower} -400 510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 570 0 0 {name=p28 lab=follower_collector}
C {lab_pin.sym} -420 600 0 0 {name=p29 lab=follower_base}
C {lab_pin.sym} -380 630 0 0 {name=p30 lab=q1_feed}
C {lab_pin.sym} -380 600 0 0 {name=p31 lab=GND}
C {sg13g2_pr/rppd.sym} -120 600 0 0 {name=R13 w=1e-6 l=2.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 570 0 0 {name=p32 lab=VCC}
C {lab_pin.sym} -120 630 0 0 {name=p33 lab=follower_collector}
C {sg13g2_pr/rppd.sym} 160 600 0 0 {name=R3 w=1e-6 l=7.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 570 0 0 {name=p34 lab=stack_top}
C {lab_pin.sym} 160 630 0 0 {name=p35 lab=follower_base}
C {sg13g2_pr/cap_cmim.sym} 440 600 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=p36 lab=follower_base}
C {lab_pin.sym} 440 630 0 0 {name=p37 lab=GND}
T {replica stack at 75 uA, R12 copies the DC loss at the Q1 emitter} -400 810 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 900 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 870 0 0 {name=p38 lab=stack_top}
C {lab_pin.sym} -420 900 0 0 {name=p39 lab=stack_top}
C {lab_pin.sym} -380 930 0 0 {name=p40 lab=stack_middle}
C {lab_pin.sym} -380 900 0 0 {name=p41 lab=GND}
C {sg13g2_pr/rppd.sym} -120 900 0 0 {name=R4 w=1e-6 l=2.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 870 0 0 {name=p42 lab=stack_middle}
C {lab_pin.sym} -120 930 0 0 {name=p43 lab=q1_reference}
C {sg13g2_pr/npn13G2.sym} 160 900 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 870 0 0 {name=p44 lab=q1_reference}
C {lab_pin.sym} 140 900 0 0 {name=p45 lab=q1_replica_base}
C {lab_pin.sym} 180 930 0 0 {name=p46 lab=q1_replica_emitter}
C {lab_pin.sym} 180 900 0 0 {name=p47 lab=GND}
C {sg13g2_pr/rppd.sym} 440 900 0 0 {name=R5 w=1e-6 l=16.3e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 870 0 0 {name=p48 lab=q1_reference}
C {lab_pin.sym} 440 930 0 0 {name=p49 lab=q1_replica_base}
C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=R12 w=5e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 870 0 0 {name=p50 lab=q1_replica_emitter}
C {lab_pin.sym} 720 930 0 0 {name=p51 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=p52 lab=q1_reference}
C {lab_pin.sym} 1000 930 0 0 {name=p53 lab=GND}
T {Q2/Q3 cascode at 3.0 or 0.75 mA, L2 sets the range step, C5 and L4 hold the common-base gain} -400 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 1200 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 1170 0 0 {name=p54 lab=q1_collector}
C {lab_pin.sym} -400 1230 0 0 {name=p55 lab=q2_base}
C {sg13g2_pr/npn13G2.sym} -120 1200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -100 1170 0 0 {name=p56 lab=q2_collector}
C {lab_pin.sym} -140 1200 0 0 {name=p57 lab=q2_base}
C {lab_pin.sym} -100 1230 0 0 {name=p58 lab=q2_emitter}
C {lab_pin.sym} -100 1200 0 0 {name=p59 lab=GND}
C {coil.sym} 160 1200 0 0 {name=L2 l=40p q=15}
C {lab_pin.sym} 160 1170 0 0 {name=p60 lab=q2_emitter}
C {lab_pin.sym} 160 1230 0 0 {name=p61 lab=GND}
C {sg13g2_pr/npn13G2.sym} 440 1200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 460 1170 0 0 {name=p62 lab=RFOUT}
C {lab_pin.sym} 420 1200 0 0 {name=p63 lab=q3_base}
C {lab_pin.sym} 460 1230 0 0 {name=p64 lab=q2_collector}
C {lab_pin.sym} 460 1200 0 0 {name=p65 lab=GND}
C {coil.sym} 720 1200 0 0 {name=L3 l=550p q=15}
C {lab_pin.sym} 720 1170 0 0 {name=p66 lab=VCC}
C {lab_pin.sym} 720 1230 0 0 {name=p67 lab=RFOUT}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R6 w=10e-6 l=1.25e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=p68 lab=VCC}
C {lab_pin.sym} 1000 1230 0 0 {name=p69 lab=RFOUT}
C {sg13g2_pr/cap_cpara.sym} 1280 1200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=p70 lab=q2_base}
C {lab_pin.sym} 1280 1230 0 0 {name=p71 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=p72 lab=q2_emitter}
C {lab_pin.sym} 1560 1230 0 0 {name=p73 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1840 1200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=p74 lab=q2_collector}
C {lab_pin.sym} 1840 1230 0 0 {name=p75 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2120 1200 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=p76 lab=RFOUT}
C {lab_pin.sym} 2120 1230 0 0 {name=p77 lab=GND}
T {Q3 base at 0.86 VCC, so Q2 and Q3 share VCC at every corner} -400 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 1500 0 0 {name=R7 w=1e-6 l=10.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1470 0 0 {name=p78 lab=VCC}
C {lab_pin.sym} -400 1530 0 0 {name=p79 lab=q3_base}
C {sg13g2_pr/rppd.sym} -120 1500 0 0 {name=R15 w=1e-6 l=65.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 1470 0 0 {name=p80 lab=q3_base}
C {lab_pin.sym} -120 1530 0 0 {name=p81 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 1500 0 0 {name=C6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1470 0 0 {name=p82 lab=q3_base}
C {lab_pin.sym} 160 1530 0 0 {name=p83 lab=GND}
T {Q2 replica, 1/10 of Q2} -400 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 1800 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 1770 0 0 {name=p84 lab=q2_reference}
C {lab_pin.sym} -420 1800 0 0 {name=p85 lab=q2_reference}
C {lab_pin.sym} -380 1830 0 0 {name=p86 lab=GND}
C {lab_pin.sym} -380 1800 0 0 {name=p87 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -120 1800 0 0 {name=C7 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 1770 0 0 {name=p88 lab=q2_reference}
C {lab_pin.sym} -120 1830 0 0 {name=p89 lab=GND}
C {coil.sym} 160 1800 0 0 {name=L4 l=550p q=15}
C {lab_pin.sym} 160 1770 0 0 {name=p90 lab=q2_reference}
C {lab_pin.sym} 160 1830 0 0 {name=p91 lab=q2_base}
T {mirror unit, R14 keeps its VCE under 1.5 V at ff} -400 2010 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 2100 0 0 {name=R10 w=1e-6 l=18e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 2070 0 0 {name=p92 lab=VBN}
C {lab_pin.sym} -400 2130 0 0 {name=p93 lab=unit_base}
C {sg13g2_pr/cap_cmim.sym} -120 2100 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 2070 0 0 {name=p94 lab=unit_base}
C {lab_pin.sym} -120 2130 0 0 {name=p95 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 2100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 2070 0 0 {name=p96 lab=unit_collector}
C {lab_pin.sym} 140 2100 0 0 {name=p97 lab=unit_base}
C {lab_pin.sym} 180 2130 0 0 {name=p98 lab=unit_emitter}
C {lab_pin.sym} 180 2100 0 0 {name=p99 lab=GND}
C {sg13g2_pr/rppd.sym} 440 2100 0 0 {name=R11 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2070 0 0 {name=p100 lab=unit_emitter}
C {lab_pin.sym} 440 2130 0 0 {name=p101 lab=GND}
C {sg13g2_pr/rppd.sym} 720 2100 0 0 {name=R14 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2070 0 0 {name=p102 lab=mirror_gate}
C {lab_pin.sym} 720 2130 0 0 {name=p103 lab=unit_collector}
T {PMOS mirror, 25 uA a finger, M4 and M5 add the high range} -400 2310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 2400 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2370 0 0 {name=p104 lab=VCC}
C {lab_pin.sym} -420 2400 0 0 {name=p105 lab=mirror_gate}
C {lab_pin.sym} -380 2430 0 0 {name=p106 lab=mirror_gate}
C {lab_pin.sym} -380 2400 0 0 {name=p107 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 2400 0 0 {name=M2 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 2370 0 0 {name=p108 lab=VCC}
C {lab_pin.sym} -140 2400 0 0 {name=p109 lab=mirror_gate}
C {lab_pin.sym} -100 2430 0 0 {name=p110 lab=stack_top}
C {lab_pin.sym} -100 2400 0 0 {name=p111 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2400 0 0 {name=M3 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2370 0 0 {name=p112 lab=VCC}
C {lab_pin.sym} 140 2400 0 0 {name=p113 lab=mirror_gate}
C {lab_pin.sym} 180 2430 0 0 {name=p114 lab=q2_reference}
C {lab_pin.sym} 180 2400 0 0 {name=p115 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2400 0 0 {name=M4 l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=p116 lab=VCC}
C {lab_pin.sym} 420 2400 0 0 {name=p117 lab=mirror_gate}
C {lab_pin.sym} 460 2430 0 0 {name=p118 lab=range_current}
C {lab_pin.sym} 460 2400 0 0 {name=p119 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2400 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=p120 lab=range_current}
C {lab_pin.sym} 700 2400 0 0 {name=p121 lab=switch_gate}
C {lab_pin.sym} 740 2430 0 0 {name=p122 lab=q2_reference}
C {lab_pin.sym} 740 2400 0 0 {name=p123 lab=VCC}
T {RANGE level shifter} -400 2610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2700 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2670 0 0 {name=p124 lab=VDD}
C {lab_pin.sym} -420 2700 0 0 {name=p125 lab=RANGE}
C {lab_pin.sym} -380 2730 0 0 {name=p126 lab=range_low}
C {lab_pin.sym} -380 2700 0 0 {name=p127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 2700 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 2670 0 0 {name=p128 lab=range_low}
C {lab_pin.sym} -140 2700 0 0 {name=p129 lab=RANGE}
C {lab_pin.sym} -100 2730 0 0 {name=p130 lab=GND}
C {lab_pin.sym} -100 2700 0 0 {name=p131 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2700 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2670 0 0 {name=p132 lab=switch_gate}
C {lab_pin.sym} 140 2700 0 0 {name=p133 lab=RANGE}
C {lab_pin.sym} 180 2730 0 0 {name=p134 lab=GND}
C {lab_pin.sym} 180 2700 0 0 {name=p135 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2700 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=p136 lab=switch_gate_b}
C {lab_pin.sym} 420 2700 0 0 {name=p137 lab=range_low}
C {lab_pin.sym} 460 2730 0 0 {name=p138 lab=GND}
C {lab_pin.sym} 460 2700 0 0 {name=p139 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2700 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2670 0 0 {name=p140 lab=VCC}
C {lab_pin.sym} 700 2700 0 0 {name=p141 lab=switch_gate_b}
C {lab_pin.sym} 740 2730 0 0 {name=p142 lab=switch_gate}
C {lab_pin.sym} 740 2700 0 0 {name=p143 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=p144 lab=VCC}
C {lab_pin.sym} 980 2700 0 0 {name=p145 lab=switch_gate}
C {lab_pin.sym} 1020 2730 0 0 {name=p146 lab=switch_gate_b}
C {lab_pin.sym} 1020 2700 0 0 {name=p147 lab=VCC}
