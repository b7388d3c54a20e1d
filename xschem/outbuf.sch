v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VBN}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VCC}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=GND}
T {mirror bases, filtered from VBN} -400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RF1 w=4e-6 l=0.885e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=p17 lab=VBN}
C {lab_pin.sym} -400 30 0 0 {name=p18 lab=mirror_base}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=CF1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -30 0 0 {name=p19 lab=mirror_base}
C {lab_pin.sym} -120 30 0 0 {name=p20 lab=GND}
T {cascode gate at 0.86 VCC. It comes from VCC, not from VBN, so the cascodes hold every mirror under 1.5 V VCE with the references off} -400 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RD1 w=5e-07 l=4.731e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=p21 lab=VCC}
C {lab_pin.sym} -400 330 0 0 {name=p22 lab=cascode_gate}
C {sg13g2_pr/rppd.sym} -120 300 0 0 {name=RD2 w=5e-07 l=29.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 270 0 0 {name=p23 lab=cascode_gate}
C {lab_pin.sym} -120 330 0 0 {name=p24 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=CD1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=p25 lab=cascode_gate}
C {lab_pin.sym} 160 330 0 0 {name=p26 lab=GND}
T {followers, 3 mA each, Nx=4 for fT at 0.75 mA per emitter} -400 510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 600 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -380 570 0 0 {name=p27 lab=VCC}
C {lab_pin.sym} -420 600 0 0 {name=p28 lab=INP}
C {lab_pin.sym} -380 630 0 0 {name=p29 lab=OUTP}
C {lab_pin.sym} -380 600 0 0 {name=p30 lab=GND}
C {sg13g2_pr/npn13G2.sym} -120 600 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -100 570 0 0 {name=p31 lab=VCC}
C {lab_pin.sym} -140 600 0 0 {name=p32 lab=INN}
C {lab_pin.sym} -100 630 0 0 {name=p33 lab=OUTN}
C {lab_pin.sym} -100 600 0 0 {name=p34 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 160 600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=p35 lab=OUTP}
C {lab_pin.sym} 160 630 0 0 {name=p36 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 440 600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=p37 lab=OUTN}
C {lab_pin.sym} 440 630 0 0 {name=p38 lab=GND}
T {OUTP current source, fifteen units with a cascode. The bleed of about 0.3 mA sets the cascode source when VBN is off, low enough for 2.625 V at 105 C} -400 810 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 900 0 0 {name=QS1A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -380 870 0 0 {name=p39 lab=outp_mirror}
C {lab_pin.sym} -420 900 0 0 {name=p40 lab=mirror_base}
C {lab_pin.sym} -380 930 0 0 {name=p41 lab=outp_mirror_emitter_a}
C {lab_pin.sym} -380 900 0 0 {name=p42 lab=GND}
C {sg13g2_pr/rppd.sym} -120 900 0 0 {name=RS1A w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 870 0 0 {name=p43 lab=outp_mirror_emitter_a}
C {lab_pin.sym} -120 930 0 0 {name=p44 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 900 0 0 {name=QS1B model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 180 870 0 0 {name=p45 lab=outp_mirror}
C {lab_pin.sym} 140 900 0 0 {name=p46 lab=mirror_base}
C {lab_pin.sym} 180 930 0 0 {name=p47 lab=outp_mirror_emitter_b}
C {lab_pin.sym} 180 900 0 0 {name=p48 lab=GND}
C {sg13g2_pr/rppd.sym} 440 900 0 0 {name=RS1B w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 870 0 0 {name=p49 lab=outp_mirror_emitter_b}
C {lab_pin.sym} 440 930 0 0 {name=p50 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MS1 l=0.45u w=480u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=p51 lab=OUTP}
C {lab_pin.sym} 700 900 0 0 {name=p52 lab=cascode_gate}
C {lab_pin.sym} 740 930 0 0 {name=p53 lab=outp_mirror}
C {lab_pin.sym} 740 900 0 0 {name=p54 lab=GND}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RS1C w=5e-07 l=9.48e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=p55 lab=outp_mirror}
C {lab_pin.sym} 1000 930 0 0 {name=p56 lab=GND}
T {OUTN current source, fifteen units with a cascode. The bleed of about 0.3 mA sets the cascode source when VBN is off, low enough for 2.625 V at 105 C} -400 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 1200 0 0 {name=QS2A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -380 1170 0 0 {name=p57 lab=outn_mirror}
C {lab_pin.sym} -420 1200 0 0 {name=p58 lab=mirror_base}
C {lab_pin.sym} -380 1230 0 0 {name=p59 lab=outn_mirror_emitter_a}
C {lab_pin.sym} -380 1200 0 0 {name=p60 lab=GND}
C {sg13g2_pr/rppd.sym} -120 1200 0 0 {name=RS2A w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 1170 0 0 {name=p61 lab=outn_mirror_emitter_a}
C {lab_pin.sym} -120 1230 0 0 {name=p62 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 1200 0 0 {name=QS2B model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 180 1170 0 0 {name=p63 lab=outn_mirror}
C {lab_pin.sym} 140 1200 0 0 {name=p64 lab=mirror_base}
C {lab_pin.sym} 180 1230 0 0 {name=p65 lab=outn_mirror_emitter_b}
C {lab_pin.sym} 180 1200 0 0 {name=p66 lab=GND}
C {sg13g2_pr/rppd.sym} 440 1200 0 0 {name=RS2B w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=p67 lab=outn_mirror_emitter_b}
C {lab_pin.sym} 440 1230 0 0 {name=p68 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MS2 l=0.45u w=480u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=p69 lab=OUTN}
C {lab_pin.sym} 700 1200 0 0 {name=p70 lab=cascode_gate}
C {lab_pin.sym} 740 1230 0 0 {name=p71 lab=outn_mirror}
C {lab_pin.sym} 740 1200 0 0 {name=p72 lab=GND}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RS2C w=5e-07 l=9.48e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=p73 lab=outn_mirror}
C {lab_pin.sym} 1000 1230 0 0 {name=p74 lab=GND}
