v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -540 0 1 {name=p1 lab=INP}
C {iopin.sym} 1100 -540 0 0 {name=p2 lab=INN}
C {iopin.sym} -1100 -460 0 1 {name=p3 lab=OUTP}
C {iopin.sym} 1100 -460 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -150 -300 0 1 {name=p5 lab=VBN}
C {iopin.sym} -150 -350 0 1 {name=p8 lab=ENABLE_BAR}
C {iopin.sym} -1100 -640 0 1 {name=p6 lab=VCC}
C {iopin.sym} -1100 0 0 1 {name=p7 lab=GND}
C {sg13g2_pr/rppd.sym} 0 -270 0 0 {name=RF1 w=4e-6 l=0.885e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 60 -150 0 0 {name=CF1 model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=RD1 w=5e-07 l=4.425e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -330 0 0 {name=RD2 w=5e-07 l=29.06e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 -330 0 0 {name=CD1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -500 -540 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 500 -540 0 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/cap_cpara.sym} -1000 -400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -760 -220 0 1 {name=QS1A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} -780 -40 0 0 {name=RS1A w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -460 -220 0 1 {name=QS1B model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} -480 -40 0 0 {name=RS1B w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -400 0 1 {name=MS1 l=0.45u w=480u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -900 -150 0 0 {name=RS1C w=5e-07 l=9.48e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 760 -220 0 0 {name=QS2A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 780 -40 0 0 {name=RS2A w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 460 -220 0 0 {name=QS2B model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 480 -40 0 0 {name=RS2B w=5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -400 0 0 {name=MS2 l=0.45u w=480u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=RS2C w=5e-07 l=9.48e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {cascode gate at 0.86 VCC. It comes} 120 -625 0 0 0.3 0.3 {}
T {from VCC, not from VBN, so the} 120 -607 0 0 0.3 0.3 {}
T {cascodes hold every mirror under} 120 -589 0 0 0.3 0.3 {}
T {1.5 V VCE with the references off} 120 -571 0 0 0.3 0.3 {}
T {mirror bases, filtered from VBN} -400 -270 0 0 0.3 0.3 {}
T {followers, 3 mA each, Nx=4 for fT at 0.75 mA per emitter} -1080 -610 0 0 0.3 0.3 {}
T {OUTP current source, fifteen units with a cascode. The bleed of about 0.3 mA} -1080 20 0 0 0.3 0.3 {}
T {sets the cascode source when VBN is off, low enough for 2.625 V at 105 C} -1080 38 0 0 0.3 0.3 {}
T {OUTN current source, fifteen units with a cascode. The bleed of about 0.3 mA} 460 20 0 0 0.3 0.3 {}
T {sets the cascode source when VBN is off, low enough for 2.625 V at 105 C} 460 38 0 0 0.3 0.3 {}
N -1100 -640 480 -640 {}
N -1100 0 1000 0 {}
N 0 -550 0 -565 {}
N 0 -625 0 -640 {}
N 0 -490 0 -400 {}
N 140 -360 140 -400 {}
N 140 -300 140 -280 {}
N 300 -360 300 -400 {}
N 300 -300 300 -280 {}
N -440 -400 0 -400 {}
N 0 -400 140 -400 {}
N 140 -400 300 -400 {}
N 300 -400 440 -400 {}
N 0 -240 0 -220 {}
N -150 -300 0 -300 {}
N 60 -180 60 -220 {}
N 60 -120 60 0 {}
N -440 -220 -420 -220 {}
N -420 -220 0 -220 {}
N 0 -220 60 -220 {}
N 60 -220 420 -220 {}
N 420 -220 440 -220 {}
N -480 -570 -480 -640 {}
N -520 -540 -1100 -540 {}
N -480 -540 -430 -540 {}
N -480 -510 -480 -460 {}
N -480 -460 -480 -430 {}
N -480 -460 -1000 -460 {}
N -1000 -460 -1100 -460 {}
N -1000 -460 -1000 -430 {}
N -1000 -370 -1000 0 {}
N -480 -400 -486 -400 {}
N -486 -400 -486 -355 {}
N -480 -370 -480 -300 {}
N -480 -300 -480 -250 {}
N -480 -300 -780 -300 {}
N -780 -300 -900 -300 {}
N -780 -300 -780 -250 {}
N -900 -300 -900 -180 {}
N -900 -120 -900 0 {}
N -480 -220 -530 -220 {}
N -780 -220 -830 -220 {}
N -440 -220 -420 -220 {}
N -740 -220 -740 -140 {}
N -740 -140 -420 -140 {}
N -420 -140 -420 -220 {}
N -480 -190 -480 -100 {}
N -480 -100 -480 -70 {}
N -480 -10 -480 0 {}
N -780 -190 -780 -100 {}
N -780 -100 -780 -70 {}
N -780 -10 -780 0 {}
N 480 -570 480 -640 {}
N 520 -540 1100 -540 {}
N 480 -540 430 -540 {}
N 480 -510 480 -460 {}
N 480 -460 480 -430 {}
N 480 -460 1000 -460 {}
N 1000 -460 1100 -460 {}
N 1000 -460 1000 -430 {}
N 1000 -370 1000 0 {}
N 480 -400 486 -400 {}
N 486 -400 486 -355 {}
N 480 -370 480 -300 {}
N 480 -300 480 -250 {}
N 480 -300 780 -300 {}
N 780 -300 900 -300 {}
N 780 -300 780 -250 {}
N 900 -300 900 -180 {}
N 900 -120 900 0 {}
N 480 -220 530 -220 {}
N 780 -220 830 -220 {}
N 440 -220 420 -220 {}
N 740 -220 740 -140 {}
N 740 -140 420 -140 {}
N 420 -140 420 -220 {}
N 480 -190 480 -100 {}
N 480 -100 480 -70 {}
N 480 -10 480 0 {}
N 780 -190 780 -100 {}
N 780 -100 780 -70 {}
N 780 -10 780 0 {}
C {lab_pin.sym} 140 -280 0 1 {name=l1 lab=GND}
C {lab_pin.sym} 300 -280 0 1 {name=l2 lab=GND}
C {lab_wire.sym} -400 -400 0 1 {name=l3 lab=cascode_gate}
C {lab_wire.sym} -400 -220 0 1 {name=l4 lab=mirror_base}
C {lab_pin.sym} -430 -540 0 1 {name=l5 lab=GND}
C {lab_pin.sym} -486 -355 0 0 {name=l6 lab=GND}
C {lab_wire.sym} -560 -300 0 0 {name=l7 lab=outp_mirror}
C {lab_pin.sym} -530 -220 0 0 {name=l8 lab=GND}
C {lab_pin.sym} -830 -220 0 0 {name=l9 lab=GND}
C {lab_pin.sym} -480 -100 0 1 {name=l10 lab=outp_mirror_emitter_b}
C {lab_pin.sym} -780 -100 0 1 {name=l11 lab=outp_mirror_emitter_a}
C {lab_pin.sym} 430 -540 0 0 {name=l12 lab=GND}
C {lab_pin.sym} 486 -355 0 1 {name=l13 lab=GND}
C {lab_wire.sym} 560 -300 0 1 {name=l14 lab=outn_mirror}
C {lab_pin.sym} 530 -220 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 830 -220 0 1 {name=l16 lab=GND}
C {lab_pin.sym} 480 -100 0 0 {name=l17 lab=outn_mirror_emitter_b}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=outn_mirror_emitter_a}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -595 0 0 {name=MDH l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -595 30 -595 {}
C {lab_pin.sym} 30 -595 0 1 {name=l901 lab=VCC}
N -40 -595 -70 -595 {}
C {lab_pin.sym} -70 -595 0 0 {name=l902 lab=ENABLE_BAR}
C {lab_wire.sym} 0 -550 0 1 {name=l903 lab=divider_top}
T {divider header, off with the channel:} -420 -736 0 0 0.3 0.3 {}
T {the cascodes open and the bleeds stop.} -420 -718 0 0 0.3 0.3 {}
T {RD1 is short by its 165 Ohm} -420 -700 0 0 0.3 0.3 {}
