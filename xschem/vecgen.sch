v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VIP}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VIN}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VQP}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VQN}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VBN}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VCC}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=GND}
T {mirror bases, filtered from VBN} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RF1 w=4e-6 l=0.885e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=p10 lab=VBN}
C {lab_pin.sym} -400 30 0 0 {name=p11 lab=mirror_base}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=CF1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -30 0 0 {name=p12 lab=mirror_base}
C {lab_pin.sym} -120 30 0 0 {name=p13 lab=GND}
T {cascode gate at 0.87 VCC. It comes from VCC rather than VBN, so the cascodes hold every mirror under 1.5 V VCE with the references off} -400 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RD1 w=5e-07 l=4.731e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=p14 lab=VCC}
C {lab_pin.sym} -400 330 0 0 {name=p15 lab=cascode_gate}
C {sg13g2_pr/rppd.sym} -120 300 0 0 {name=RD2 w=5e-07 l=33.192e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 270 0 0 {name=p16 lab=cascode_gate}
C {lab_pin.sym} -120 330 0 0 {name=p17 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=CD1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=p18 lab=cascode_gate}
C {lab_pin.sym} 160 330 0 0 {name=p19 lab=GND}
T {base bias, one mirror unit through 720 Ohm and 600 Ohm below VCC} -400 510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 600 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 570 0 0 {name=p20 lab=bias_mirror}
C {lab_pin.sym} -420 600 0 0 {name=p21 lab=mirror_base}
C {lab_pin.sym} -380 630 0 0 {name=p22 lab=bias_mirror_emitter}
C {lab_pin.sym} -380 600 0 0 {name=p23 lab=GND}
C {sg13g2_pr/rppd.sym} -120 600 0 0 {name=RB1 w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 570 0 0 {name=p24 lab=bias_mirror_emitter}
C {lab_pin.sym} -120 630 0 0 {name=p25 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=MB1 l=0.45u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=p26 lab=a3_bias}
C {lab_pin.sym} 140 600 0 0 {name=p27 lab=cascode_gate}
C {lab_pin.sym} 180 630 0 0 {name=p28 lab=bias_mirror}
C {lab_pin.sym} 180 600 0 0 {name=p29 lab=GND}
C {sg13g2_pr/rppd.sym} 440 600 0 0 {name=RB2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 570 0 0 {name=p30 lab=bias_mirror}
C {lab_pin.sym} 440 630 0 0 {name=p31 lab=GND}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RB3 w=1e-06 l=2.5e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=p32 lab=VCC}
C {lab_pin.sym} 720 630 0 0 {name=p33 lab=base_bias}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CB1 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=p34 lab=base_bias}
C {lab_pin.sym} 1000 630 0 0 {name=p35 lab=GND}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RB4 w=1e-06 l=2.038e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=p36 lab=base_bias}
C {lab_pin.sym} 1280 630 0 0 {name=p37 lab=a3_bias}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CB2 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=p38 lab=a3_bias}
C {lab_pin.sym} 1560 630 0 0 {name=p39 lab=GND}
T {T-junction, 400 fF coupling, 1.7 ns with the 4 kOhm feeds. Bottom plate on IN} -400 810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 900 0 0 {name=CIN model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 870 0 0 {name=p40 lab=split}
C {lab_pin.sym} -400 930 0 0 {name=p41 lab=IN}
C {sg13g2_pr/rppd.sym} -120 900 0 0 {name=RI1 w=5e-07 l=7.423e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 870 0 0 {name=p42 lab=base_bias}
C {lab_pin.sym} -120 930 0 0 {name=p43 lab=split}
C {sg13g2_pr/rppd.sym} 160 900 0 0 {name=RI2 w=5e-07 l=7.423e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 870 0 0 {name=p44 lab=base_bias}
C {lab_pin.sym} 160 930 0 0 {name=p45 lab=reference_base}
C {sg13g2_pr/cap_cmim.sym} 440 900 0 0 {name=CI1 model=cap_cmim w=17.32e-6 l=17.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=p46 lab=reference_base}
C {lab_pin.sym} 440 930 0 0 {name=p47 lab=GND}
T {A1 single-ended to differential, 2 mA. Nx=4 and 25 Ohm degeneration for low noise} -400 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 1200 0 0 {name=QA1A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 1170 0 0 {name=p50 lab=a1_n}
C {lab_pin.sym} -420 1200 0 0 {name=p51 lab=split}
C {lab_pin.sym} -380 1230 0 0 {name=p52 lab=a1_emitter_a}
C {lab_pin.sym} -380 1200 0 0 {name=p53 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 1200 0 0 {name=QA1B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 1170 0 0 {name=p54 lab=a1_p}
C {lab_pin.sym} -140 1200 0 0 {name=p55 lab=reference_base}
C {lab_pin.sym} -100 1230 0 0 {name=p56 lab=a1_emitter_b}
C {lab_pin.sym} -100 1200 0 0 {name=p57 lab=GND}
C {sg13g2_pr/rppd.sym} 160 1200 0 0 {name=RA1E1 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1170 0 0 {name=p58 lab=a1_emitter_a}
C {lab_pin.sym} 160 1230 0 0 {name=p59 lab=a1_tail}
C {sg13g2_pr/rppd.sym} 440 1200 0 0 {name=RA1E2 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=p60 lab=a1_emitter_b}
C {lab_pin.sym} 440 1230 0 0 {name=p61 lab=a1_tail}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RA1L1 w=4e-06 l=8.846e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 0 {name=p62 lab=VCC}
C {lab_pin.sym} 720 1230 0 0 {name=p63 lab=a1_n}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RA1L2 w=4e-06 l=8.846e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=p64 lab=VCC}
C {lab_pin.sym} 1000 1230 0 0 {name=p65 lab=a1_p}
T {A1 tail, ten units with a cascode} -400 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 1500 0 0 {name=QA1T model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -380 1470 0 0 {name=p70 lab=a1_mirror}
C {lab_pin.sym} -420 1500 0 0 {name=p71 lab=mirror_base}
C {lab_pin.sym} -380 1530 0 0 {name=p72 lab=a1_mirror_emitter}
C {lab_pin.sym} -380 1500 0 0 {name=p73 lab=GND}
C {sg13g2_pr/rppd.sym} -120 1500 0 0 {name=RA1T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 1470 0 0 {name=p74 lab=a1_mirror_emitter}
C {lab_pin.sym} -120 1530 0 0 {name=p75 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1500 0 0 {name=MA1T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1470 0 0 {name=p76 lab=a1_tail}
C {lab_pin.sym} 140 1500 0 0 {name=p77 lab=cascode_gate}
C {lab_pin.sym} 180 1530 0 0 {name=p78 lab=a1_mirror}
C {lab_pin.sym} 180 1500 0 0 {name=p79 lab=GND}
C {sg13g2_pr/rppd.sym} 440 1500 0 0 {name=RA1T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1470 0 0 {name=p80 lab=a1_mirror}
C {lab_pin.sym} 440 1530 0 0 {name=p81 lab=GND}
T {A2, same stage. Its 100 Ohm loads with the A3 input add lag to the Q path} -400 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 1800 0 0 {name=QA2A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 1770 0 0 {name=p82 lab=a2_n}
C {lab_pin.sym} -420 1800 0 0 {name=p83 lab=split}
C {lab_pin.sym} -380 1830 0 0 {name=p84 lab=a2_emitter_a}
C {lab_pin.sym} -380 1800 0 0 {name=p85 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 1800 0 0 {name=QA2B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 1770 0 0 {name=p86 lab=a2_p}
C {lab_pin.sym} -140 1800 0 0 {name=p87 lab=reference_base}
C {lab_pin.sym} -100 1830 0 0 {name=p88 lab=a2_emitter_b}
C {lab_pin.sym} -100 1800 0 0 {name=p89 lab=GND}
C {sg13g2_pr/rppd.sym} 160 1800 0 0 {name=RA2E1 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1770 0 0 {name=p90 lab=a2_emitter_a}
C {lab_pin.sym} 160 1830 0 0 {name=p91 lab=a2_tail}
C {sg13g2_pr/rppd.sym} 440 1800 0 0 {name=RA2E2 w=8e-06 l=5e-07 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1770 0 0 {name=p92 lab=a2_emitter_b}
C {lab_pin.sym} 440 1830 0 0 {name=p93 lab=a2_tail}
C {sg13g2_pr/rppd.sym} 720 1800 0 0 {name=RA2L1 w=4e-06 l=1.269e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1770 0 0 {name=p94 lab=VCC}
C {lab_pin.sym} 720 1830 0 0 {name=p95 lab=a2_n}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RA2L2 w=4e-06 l=1.269e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=p96 lab=VCC}
C {lab_pin.sym} 1000 1830 0 0 {name=p97 lab=a2_p}
T {A2 tail, ten units with a cascode} -400 2010 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 2100 0 0 {name=QA2T model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -380 2070 0 0 {name=p102 lab=a2_mirror}
C {lab_pin.sym} -420 2100 0 0 {name=p103 lab=mirror_base}
C {lab_pin.sym} -380 2130 0 0 {name=p104 lab=a2_mirror_emitter}
C {lab_pin.sym} -380 2100 0 0 {name=p105 lab=GND}
C {sg13g2_pr/rppd.sym} -120 2100 0 0 {name=RA2T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 2070 0 0 {name=p106 lab=a2_mirror_emitter}
C {lab_pin.sym} -120 2130 0 0 {name=p107 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2100 0 0 {name=MA2T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2070 0 0 {name=p108 lab=a2_tail}
C {lab_pin.sym} 140 2100 0 0 {name=p109 lab=cascode_gate}
C {lab_pin.sym} 180 2130 0 0 {name=p110 lab=a2_mirror}
C {lab_pin.sym} 180 2100 0 0 {name=p111 lab=GND}
C {sg13g2_pr/rppd.sym} 440 2100 0 0 {name=RA2T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2070 0 0 {name=p112 lab=a2_mirror}
C {lab_pin.sym} 440 2130 0 0 {name=p113 lab=GND}
T {A3 input coupling, bases 0.26 V below VCC for VCE headroom. Bottom plates on the A2 outputs} -400 2310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 2400 0 0 {name=CA3C1 model=cap_cmim w=1.414e-05 l=1.414e-05 m=1 spiceprefix=X}
C {lab_pin.sym} -400 2370 0 0 {name=p114 lab=a3_base_a}
C {lab_pin.sym} -400 2430 0 0 {name=p115 lab=a2_p}
C {sg13g2_pr/cap_cmim.sym} -120 2400 0 0 {name=CA3C2 model=cap_cmim w=1.414e-05 l=1.414e-05 m=1 spiceprefix=X}
C {lab_pin.sym} -120 2370 0 0 {name=p116 lab=a3_base_b}
C {lab_pin.sym} -120 2430 0 0 {name=p117 lab=a2_n}
C {sg13g2_pr/rppd.sym} 160 2400 0 0 {name=RA3B1 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 2370 0 0 {name=p118 lab=a3_bias}
C {lab_pin.sym} 160 2430 0 0 {name=p119 lab=a3_base_a}
C {sg13g2_pr/rppd.sym} 440 2400 0 0 {name=RA3B2 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2370 0 0 {name=p120 lab=a3_bias}
C {lab_pin.sym} 440 2430 0 0 {name=p121 lab=a3_base_b}
T {A3 phase-shift amplifier. The 15 Ohm degeneration keeps its gain tracking A1 over temperature} -400 2610 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 2700 0 0 {name=QA3A model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 2670 0 0 {name=p122 lab=a3_n}
C {lab_pin.sym} -420 2700 0 0 {name=p123 lab=a3_base_a}
C {lab_pin.sym} -380 2730 0 0 {name=p124 lab=a3_emitter_a}
C {lab_pin.sym} -380 2700 0 0 {name=p125 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 2700 0 0 {name=QA3B model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 2670 0 0 {name=p126 lab=a3_p}
C {lab_pin.sym} -140 2700 0 0 {name=p127 lab=a3_base_b}
C {lab_pin.sym} -100 2730 0 0 {name=p128 lab=a3_emitter_b}
C {lab_pin.sym} -100 2700 0 0 {name=p129 lab=GND}
C {sg13g2_pr/rppd.sym} 160 2700 0 0 {name=RA3E1 w=13.33e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 2670 0 0 {name=p130 lab=a3_emitter_a}
C {lab_pin.sym} 160 2730 0 0 {name=p131 lab=a3_tail}
C {sg13g2_pr/rppd.sym} 440 2700 0 0 {name=RA3E2 w=13.33e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2670 0 0 {name=p132 lab=a3_emitter_b}
C {lab_pin.sym} 440 2730 0 0 {name=p133 lab=a3_tail}
C {sg13g2_pr/rppd.sym} 720 2700 0 0 {name=RA3L1 w=4e-06 l=5.885e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2670 0 0 {name=p134 lab=VCC}
C {lab_pin.sym} 720 2730 0 0 {name=p135 lab=a3_n}
C {sg13g2_pr/rppd.sym} 1000 2700 0 0 {name=RA3L2 w=4e-06 l=5.885e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=p136 lab=VCC}
C {lab_pin.sym} 1000 2730 0 0 {name=p137 lab=a3_p}
C {sg13g2_pr/cap_cmim.sym} 1280 2700 0 0 {name=CA31 model=cap_cmim w=7.746e-06 l=7.746e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 0 {name=p138 lab=a3_n}
C {lab_pin.sym} 1280 2730 0 0 {name=p139 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1560 2700 0 0 {name=CA32 model=cap_cmim w=7.746e-06 l=7.746e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2670 0 0 {name=p140 lab=a3_p}
C {lab_pin.sym} 1560 2730 0 0 {name=p141 lab=GND}
T {A3 tail} -400 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 3000 0 0 {name=QA3T model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -380 2970 0 0 {name=p146 lab=a3_mirror}
C {lab_pin.sym} -420 3000 0 0 {name=p147 lab=mirror_base}
C {lab_pin.sym} -380 3030 0 0 {name=p148 lab=a3_mirror_emitter}
C {lab_pin.sym} -380 3000 0 0 {name=p149 lab=GND}
C {sg13g2_pr/rppd.sym} -120 3000 0 0 {name=RA3T1 w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 2970 0 0 {name=p150 lab=a3_mirror_emitter}
C {lab_pin.sym} -120 3030 0 0 {name=p151 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3000 0 0 {name=MA3T l=0.45u w=320u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2970 0 0 {name=p152 lab=a3_tail}
C {lab_pin.sym} 140 3000 0 0 {name=p153 lab=cascode_gate}
C {lab_pin.sym} 180 3030 0 0 {name=p154 lab=a3_mirror}
C {lab_pin.sym} 180 3000 0 0 {name=p155 lab=GND}
C {sg13g2_pr/rppd.sym} 440 3000 0 0 {name=RA3T2 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2970 0 0 {name=p156 lab=a3_mirror}
C {lab_pin.sym} 440 3030 0 0 {name=p157 lab=GND}
T {Q follower coupling. The bases sit near the A1 output level, so all four followers and their cascodes share one operating point. Bottom plates on the A3 outputs} -400 3210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 3300 0 0 {name=CQC1 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} -400 3270 0 0 {name=p158 lab=vqp_base}
C {lab_pin.sym} -400 3330 0 0 {name=p159 lab=a3_p}
C {sg13g2_pr/cap_cmim.sym} -120 3300 0 0 {name=CQC2 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} -120 3270 0 0 {name=p160 lab=vqn_base}
C {lab_pin.sym} -120 3330 0 0 {name=p161 lab=a3_n}
C {sg13g2_pr/rppd.sym} 160 3300 0 0 {name=RQB1 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 3270 0 0 {name=p162 lab=base_bias}
C {lab_pin.sym} 160 3330 0 0 {name=p163 lab=vqp_base}
C {sg13g2_pr/rppd.sym} 440 3300 0 0 {name=RQB2 w=5e-07 l=3.577e-06 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 3270 0 0 {name=p164 lab=base_bias}
C {lab_pin.sym} 440 3330 0 0 {name=p165 lab=vqn_base}
T {output followers, 1 mA each, Nx=4 for lower base resistance} -400 3510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 3600 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 3570 0 0 {name=p166 lab=VCC}
C {lab_pin.sym} -420 3600 0 0 {name=p167 lab=a1_p}
C {lab_pin.sym} -380 3630 0 0 {name=p168 lab=VIP}
C {lab_pin.sym} -380 3600 0 0 {name=p169 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 3600 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 3570 0 0 {name=p170 lab=VCC}
C {lab_pin.sym} -140 3600 0 0 {name=p171 lab=a1_n}
C {lab_pin.sym} -100 3630 0 0 {name=p172 lab=VIN}
C {lab_pin.sym} -100 3600 0 0 {name=p173 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 3600 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 180 3570 0 0 {name=p174 lab=VCC}
C {lab_pin.sym} 140 3600 0 0 {name=p175 lab=vqp_base}
C {lab_pin.sym} 180 3630 0 0 {name=p176 lab=VQP}
C {lab_pin.sym} 180 3600 0 0 {name=p177 lab=GND}
C {sg13g2_pr/npn13G2.sym} 440 3600 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 460 3570 0 0 {name=p178 lab=VCC}
C {lab_pin.sym} 420 3600 0 0 {name=p179 lab=vqn_base}
C {lab_pin.sym} 460 3630 0 0 {name=p180 lab=VQN}
C {lab_pin.sym} 460 3600 0 0 {name=p181 lab=GND}
T {VIP current source, five units with a cascode. 150 Ohm ahead of the cascode hides its drain capacitance from the output} -400 3810 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 3900 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} -380 3870 0 0 {name=p190 lab=vip_mirror}
C {lab_pin.sym} -420 3900 0 0 {name=p191 lab=mirror_base}
C {lab_pin.sym} -380 3930 0 0 {name=p192 lab=vip_mirror_emitter}
C {lab_pin.sym} -380 3900 0 0 {name=p193 lab=GND}
C {sg13g2_pr/rppd.sym} -120 3900 0 0 {name=RS11 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 3870 0 0 {name=p194 lab=vip_mirror_emitter}
C {lab_pin.sym} -120 3930 0 0 {name=p195 lab=GND}
C {sg13g2_pr/rppd.sym} 160 3900 0 0 {name=RS13 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 3870 0 0 {name=p196 lab=VIP}
C {lab_pin.sym} 160 3930 0 0 {name=p197 lab=vip_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3900 0 0 {name=MS1 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3870 0 0 {name=p198 lab=vip_drain}
C {lab_pin.sym} 420 3900 0 0 {name=p199 lab=cascode_gate}
C {lab_pin.sym} 460 3930 0 0 {name=p200 lab=vip_mirror}
C {lab_pin.sym} 460 3900 0 0 {name=p201 lab=GND}
C {sg13g2_pr/rppd.sym} 720 3900 0 0 {name=RS12 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3870 0 0 {name=p202 lab=vip_mirror}
C {lab_pin.sym} 720 3930 0 0 {name=p203 lab=GND}
T {VIN current source, five units with a cascode} -400 4110 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 4200 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} -380 4170 0 0 {name=p204 lab=vin_mirror}
C {lab_pin.sym} -420 4200 0 0 {name=p205 lab=mirror_base}
C {lab_pin.sym} -380 4230 0 0 {name=p206 lab=vin_mirror_emitter}
C {lab_pin.sym} -380 4200 0 0 {name=p207 lab=GND}
C {sg13g2_pr/rppd.sym} -120 4200 0 0 {name=RS21 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 4170 0 0 {name=p208 lab=vin_mirror_emitter}
C {lab_pin.sym} -120 4230 0 0 {name=p209 lab=GND}
C {sg13g2_pr/rppd.sym} 160 4200 0 0 {name=RS23 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 4170 0 0 {name=p210 lab=VIN}
C {lab_pin.sym} 160 4230 0 0 {name=p211 lab=vin_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 4200 0 0 {name=MS2 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4170 0 0 {name=p212 lab=vin_drain}
C {lab_pin.sym} 420 4200 0 0 {name=p213 lab=cascode_gate}
C {lab_pin.sym} 460 4230 0 0 {name=p214 lab=vin_mirror}
C {lab_pin.sym} 460 4200 0 0 {name=p215 lab=GND}
C {sg13g2_pr/rppd.sym} 720 4200 0 0 {name=RS22 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 4170 0 0 {name=p216 lab=vin_mirror}
C {lab_pin.sym} 720 4230 0 0 {name=p217 lab=GND}
T {VQP current source, five units with a cascode} -400 4410 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 4500 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} -380 4470 0 0 {name=p218 lab=vqp_mirror}
C {lab_pin.sym} -420 4500 0 0 {name=p219 lab=mirror_base}
C {lab_pin.sym} -380 4530 0 0 {name=p220 lab=vqp_mirror_emitter}
C {lab_pin.sym} -380 4500 0 0 {name=p221 lab=GND}
C {sg13g2_pr/rppd.sym} -120 4500 0 0 {name=RS31 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 4470 0 0 {name=p222 lab=vqp_mirror_emitter}
C {lab_pin.sym} -120 4530 0 0 {name=p223 lab=GND}
C {sg13g2_pr/rppd.sym} 160 4500 0 0 {name=RS33 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 4470 0 0 {name=p224 lab=VQP}
C {lab_pin.sym} 160 4530 0 0 {name=p225 lab=vqp_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 4500 0 0 {name=MS3 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4470 0 0 {name=p226 lab=vqp_drain}
C {lab_pin.sym} 420 4500 0 0 {name=p227 lab=cascode_gate}
C {lab_pin.sym} 460 4530 0 0 {name=p228 lab=vqp_mirror}
C {lab_pin.sym} 460 4500 0 0 {name=p229 lab=GND}
C {sg13g2_pr/rppd.sym} 720 4500 0 0 {name=RS32 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 4470 0 0 {name=p230 lab=vqp_mirror}
C {lab_pin.sym} 720 4530 0 0 {name=p231 lab=GND}
T {VQN current source, five units with a cascode} -400 4710 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 4800 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} -380 4770 0 0 {name=p232 lab=vqn_mirror}
C {lab_pin.sym} -420 4800 0 0 {name=p233 lab=mirror_base}
C {lab_pin.sym} -380 4830 0 0 {name=p234 lab=vqn_mirror_emitter}
C {lab_pin.sym} -380 4800 0 0 {name=p235 lab=GND}
C {sg13g2_pr/rppd.sym} -120 4800 0 0 {name=RS41 w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 4770 0 0 {name=p236 lab=vqn_mirror_emitter}
C {lab_pin.sym} -120 4830 0 0 {name=p237 lab=GND}
C {sg13g2_pr/rppd.sym} 160 4800 0 0 {name=RS43 w=1.15e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 4770 0 0 {name=p238 lab=VQN}
C {lab_pin.sym} 160 4830 0 0 {name=p239 lab=vqn_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 4800 0 0 {name=MS4 l=0.45u w=160u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4770 0 0 {name=p240 lab=vqn_drain}
C {lab_pin.sym} 420 4800 0 0 {name=p241 lab=cascode_gate}
C {lab_pin.sym} 460 4830 0 0 {name=p242 lab=vqn_mirror}
C {lab_pin.sym} 460 4800 0 0 {name=p243 lab=GND}
C {sg13g2_pr/rppd.sym} 720 4800 0 0 {name=RS42 w=5e-07 l=18.962e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 4770 0 0 {name=p244 lab=vqn_mirror}
C {lab_pin.sym} 720 4830 0 0 {name=p245 lab=GND}
