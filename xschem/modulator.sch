v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VQP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VQN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=TAILI}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=TAILQ}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=IPOL}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=QPOL}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=OUTN}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=TAPP}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=TAPN}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VBN}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=VCC}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=GND}
T {resistors of the level shifters, the clamp divider and the polarity inputs are folded as drawn: l per stripe, b bends, the same model length as straight} -120 -1400 0 0 0.2 0.2 {}
T {shared loads, 100 Ohm} -120 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=RLP w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 0 -1170 0 0 {name=l2 lab=TAPP}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=RLN w=10e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -1230 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} 200 -1170 0 0 {name=l4 lab=TAPN}
T {drop 0.2k V at both codes 31, the outbuf DC level} -120 -1140 0 0 0.2 0.2 {}
T {lower-pair base bias, VBE + 0.45 V from VCC} 1000 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -1200 0 0 {name=RBT w=1e-6 l=22.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -1230 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 1000 -1170 0 0 {name=l10 lab=lower_bias}
C {sg13g2_pr/npn13G2.sym} 1200 -1200 0 0 {name=QBD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -1230 0 0 {name=l11 lab=lower_bias}
C {lab_pin.sym} 1180 -1200 0 0 {name=l12 lab=lower_bias}
C {lab_pin.sym} 1220 -1170 0 0 {name=l13 lab=bias_divider}
C {lab_pin.sym} 1220 -1200 0 0 {name=l14 lab=GND}
C {sg13g2_pr/rppd.sym} 1400 -1200 0 0 {name=RBB w=1e-6 l=9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -1230 0 0 {name=l15 lab=bias_divider}
C {lab_pin.sym} 1400 -1170 0 0 {name=l16 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1600 -1200 0 0 {name=CBL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1230 0 0 {name=l17 lab=lower_bias}
C {lab_pin.sym} 1600 -1170 0 0 {name=l18 lab=GND}
T {divider ratio of VCC - VBE, defined with references off} 1000 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -1200 0 0 {name=RVF w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -1230 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 2000 -1170 0 0 {name=l20 lab=vbn_filtered}
C {sg13g2_pr/cap_cmim.sym} 2200 -1200 0 0 {name=CVF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -1230 0 0 {name=l21 lab=vbn_filtered}
C {lab_pin.sym} 2200 -1170 0 0 {name=l22 lab=GND}
T {VBN filter} 2000 -1320 0 0 0.2 0.2 {}
T {I Gilbert cell} -120 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCIP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l23 lab=VIP}
C {lab_pin.sym} 0 30 0 0 {name=l24 lab=base_ip}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCIN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 200 30 0 0 {name=l26 lab=base_in}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RFIP w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l27 lab=lower_bias}
C {lab_pin.sym} 400 30 0 0 {name=l28 lab=base_ip}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RFIN w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=lower_bias}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=base_in}
T {870 fF coupling, 1.6 kOhm feed, 1.4 ns} -120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=quad_emitter_ip}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=base_ip}
C {lab_pin.sym} 20 330 0 0 {name=l37 lab=degeneration_i1}
C {lab_pin.sym} 20 300 0 0 {name=l38 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=quad_emitter_in}
C {lab_pin.sym} 180 300 0 0 {name=l40 lab=base_in}
C {lab_pin.sym} 220 330 0 0 {name=l41 lab=degeneration_i2}
C {lab_pin.sym} 220 300 0 0 {name=l42 lab=GND}
T {lower pair Nx=4 for low base resistance} -120 360 0 0 0.2 0.2 {}
T {10 Ohm degeneration for low-range IIP3} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QI3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=pass_i}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=quad_emitter_ip}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QI4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=invert_i}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=quad_emitter_ip}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QI5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=pass_i}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=quad_emitter_in}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QI6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=invert_i}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=quad_emitter_in}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=GND}
T {polarity quad} -120 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RUIP w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l65 lab=VCC}
C {lab_pin.sym} 1400 30 0 0 {name=l66 lab=pass_i}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RDIP w=1e-6 l=25.365e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l67 lab=pass_i}
C {lab_pin.sym} 1400 230 0 0 {name=l68 lab=GND}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RUII w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l69 lab=VCC}
C {lab_pin.sym} 1600 30 0 0 {name=l70 lab=invert_i}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RDII w=1e-6 l=25.365e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l71 lab=invert_i}
C {lab_pin.sym} 1600 230 0 0 {name=l72 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CLIP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 lab=pass_i}
C {lab_pin.sym} 1800 30 0 0 {name=l74 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CLII model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l75 lab=invert_i}
C {lab_pin.sym} 2000 30 0 0 {name=l76 lab=GND}
T {quad lines at 0.88 VCC, 1.6 kOhm Thevenin} 1360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 500 0 0 {name=QSIP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 470 0 0 {name=l77 lab=pass_i}
C {lab_pin.sym} 1380 500 0 0 {name=l78 lab=drive_i_pass}
C {lab_pin.sym} 1420 530 0 0 {name=l79 lab=shift_i}
C {lab_pin.sym} 1420 500 0 0 {name=l80 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 500 0 0 {name=QSII model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 470 0 0 {name=l81 lab=invert_i}
C {lab_pin.sym} 1580 500 0 0 {name=l82 lab=drive_i_invert}
C {lab_pin.sym} 1620 530 0 0 {name=l83 lab=shift_i}
C {lab_pin.sym} 1620 500 0 0 {name=l84 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=QTI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 770 0 0 {name=l85 lab=shift_i}
C {lab_pin.sym} 1480 800 0 0 {name=l86 lab=vbn_filtered}
C {lab_pin.sym} 1520 830 0 0 {name=l87 lab=shift_tail_i}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=GND}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=RTI w=1e-6 l=1.165e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l89 lab=shift_tail_i}
C {lab_pin.sym} 1700 830 0 0 {name=l90 lab=GND}
C {sg13g2_pr/rppd.sym} 1900 800 0 0 {name=RKI w=1e-6 l=24.545e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {lab_pin.sym} 1900 770 0 0 {name=l91 lab=shift_i}
C {lab_pin.sym} 1900 830 0 0 {name=l92 lab=GND}
T {one unit plus a 40 kOhm bleed, which holds} 1360 880 0 0 0.2 0.2 {}
T {the switch VCE when VBN is still off} 1360 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RHIP w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l93 lab=VCC}
C {lab_pin.sym} 2400 30 0 0 {name=l94 lab=drive_i_pass}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RLIP w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l95 lab=drive_i_pass}
C {lab_pin.sym} 2400 230 0 0 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MHIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l97 lab=drive_i_pass}
C {lab_pin.sym} 2580 200 0 0 {name=l98 lab=polarity_i_bar}
C {lab_pin.sym} 2620 230 0 0 {name=l99 lab=GND}
C {lab_pin.sym} 2620 200 0 0 {name=l100 lab=GND}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RHII w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l101 lab=VCC}
C {lab_pin.sym} 2800 30 0 0 {name=l102 lab=drive_i_invert}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RLII w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l103 lab=drive_i_invert}
C {lab_pin.sym} 2800 230 0 0 {name=l104 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MHII l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l105 lab=drive_i_invert}
C {lab_pin.sym} 2980 200 0 0 {name=l106 lab=polarity_i}
C {lab_pin.sym} 3020 230 0 0 {name=l107 lab=GND}
C {lab_pin.sym} 3020 200 0 0 {name=l108 lab=GND}
T {translators, high at 0.74 VCC} 2360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPIA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l109 lab=polarity_i_bar}
C {lab_pin.sym} 2380 500 0 0 {name=l110 lab=polarity_i_in}
C {lab_pin.sym} 2420 470 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2420 500 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MNIA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l113 lab=polarity_i_bar}
C {lab_pin.sym} 2380 700 0 0 {name=l114 lab=polarity_i_in}
C {lab_pin.sym} 2420 730 0 0 {name=l115 lab=GND}
C {lab_pin.sym} 2420 700 0 0 {name=l116 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MPIB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 0 {name=l117 lab=polarity_i}
C {lab_pin.sym} 2580 500 0 0 {name=l118 lab=polarity_i_bar}
C {lab_pin.sym} 2620 470 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2620 500 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MNIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l121 lab=polarity_i}
C {lab_pin.sym} 2580 700 0 0 {name=l122 lab=polarity_i_bar}
C {lab_pin.sym} 2620 730 0 0 {name=l123 lab=GND}
C {lab_pin.sym} 2620 700 0 0 {name=l124 lab=GND}
T {polarity buffers on VDD} 2360 380 0 0 0.2 0.2 {}
T {Q Gilbert cell} -120 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CCQP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l125 lab=VQP}
C {lab_pin.sym} 0 1430 0 0 {name=l126 lab=base_qp}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CCQN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l127 lab=VQN}
C {lab_pin.sym} 200 1430 0 0 {name=l128 lab=base_qn}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RFQP w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l129 lab=lower_bias}
C {lab_pin.sym} 400 1430 0 0 {name=l130 lab=base_qp}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RFQN w=1e-6 l=6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l131 lab=lower_bias}
C {lab_pin.sym} 600 1430 0 0 {name=l132 lab=base_qn}
T {870 fF coupling, 1.6 kOhm feed, 1.4 ns} -120 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1700 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1670 0 0 {name=l137 lab=quad_emitter_qp}
C {lab_pin.sym} -20 1700 0 0 {name=l138 lab=base_qp}
C {lab_pin.sym} 20 1730 0 0 {name=l139 lab=degeneration_q1}
C {lab_pin.sym} 20 1700 0 0 {name=l140 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 1700 0 0 {name=QQ2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 1670 0 0 {name=l141 lab=quad_emitter_qn}
C {lab_pin.sym} 180 1700 0 0 {name=l142 lab=base_qn}
C {lab_pin.sym} 220 1730 0 0 {name=l143 lab=degeneration_q2}
C {lab_pin.sym} 220 1700 0 0 {name=l144 lab=GND}
T {lower pair Nx=4 for low base resistance} -120 1760 0 0 0.2 0.2 {}
T {10 Ohm degeneration for low-range IIP3} 360 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=QQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 0 {name=l147 lab=OUTN}
C {lab_pin.sym} -20 2000 0 0 {name=l148 lab=pass_q}
C {lab_pin.sym} 20 2030 0 0 {name=l149 lab=quad_emitter_qp}
C {lab_pin.sym} 20 2000 0 0 {name=l150 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 2000 0 0 {name=QQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1970 0 0 {name=l151 lab=OUTP}
C {lab_pin.sym} 180 2000 0 0 {name=l152 lab=invert_q}
C {lab_pin.sym} 220 2030 0 0 {name=l153 lab=quad_emitter_qp}
C {lab_pin.sym} 220 2000 0 0 {name=l154 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 2000 0 0 {name=QQ5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1970 0 0 {name=l155 lab=OUTP}
C {lab_pin.sym} 380 2000 0 0 {name=l156 lab=pass_q}
C {lab_pin.sym} 420 2030 0 0 {name=l157 lab=quad_emitter_qn}
C {lab_pin.sym} 420 2000 0 0 {name=l158 lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 2000 0 0 {name=QQ6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1970 0 0 {name=l159 lab=OUTN}
C {lab_pin.sym} 580 2000 0 0 {name=l160 lab=invert_q}
C {lab_pin.sym} 620 2030 0 0 {name=l161 lab=quad_emitter_qn}
C {lab_pin.sym} 620 2000 0 0 {name=l162 lab=GND}
T {polarity quad} -120 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RUQP w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l167 lab=VCC}
C {lab_pin.sym} 1400 1430 0 0 {name=l168 lab=pass_q}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RDQP w=1e-6 l=25.365e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l169 lab=pass_q}
C {lab_pin.sym} 1400 1630 0 0 {name=l170 lab=GND}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=RUQI w=1e-6 l=2.79e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l171 lab=VCC}
C {lab_pin.sym} 1600 1430 0 0 {name=l172 lab=invert_q}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RDQI w=1e-6 l=25.365e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l173 lab=invert_q}
C {lab_pin.sym} 1600 1630 0 0 {name=l174 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CLQP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l175 lab=pass_q}
C {lab_pin.sym} 1800 1430 0 0 {name=l176 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CLQI model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=l177 lab=invert_q}
C {lab_pin.sym} 2000 1430 0 0 {name=l178 lab=GND}
T {quad lines at 0.88 VCC, 1.6 kOhm Thevenin} 1360 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1900 0 0 {name=QSQP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1870 0 0 {name=l179 lab=pass_q}
C {lab_pin.sym} 1380 1900 0 0 {name=l180 lab=drive_q_pass}
C {lab_pin.sym} 1420 1930 0 0 {name=l181 lab=shift_q}
C {lab_pin.sym} 1420 1900 0 0 {name=l182 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 1900 0 0 {name=QSQI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1870 0 0 {name=l183 lab=invert_q}
C {lab_pin.sym} 1580 1900 0 0 {name=l184 lab=drive_q_invert}
C {lab_pin.sym} 1620 1930 0 0 {name=l185 lab=shift_q}
C {lab_pin.sym} 1620 1900 0 0 {name=l186 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1500 2200 0 0 {name=QTQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 2170 0 0 {name=l187 lab=shift_q}
C {lab_pin.sym} 1480 2200 0 0 {name=l188 lab=vbn_filtered}
C {lab_pin.sym} 1520 2230 0 0 {name=l189 lab=shift_tail_q}
C {lab_pin.sym} 1520 2200 0 0 {name=l190 lab=GND}
C {sg13g2_pr/rppd.sym} 1700 2200 0 0 {name=RTQ w=1e-6 l=1.165e-6 model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1700 2170 0 0 {name=l191 lab=shift_tail_q}
C {lab_pin.sym} 1700 2230 0 0 {name=l192 lab=GND}
C {sg13g2_pr/rppd.sym} 1900 2200 0 0 {name=RKQ w=1e-6 l=24.545e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {lab_pin.sym} 1900 2170 0 0 {name=l193 lab=shift_q}
C {lab_pin.sym} 1900 2230 0 0 {name=l194 lab=GND}
T {one unit plus a 40 kOhm bleed, which holds} 1360 2280 0 0 0.2 0.2 {}
T {the switch VCE when VBN is still off} 1360 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RHQP w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l195 lab=VCC}
C {lab_pin.sym} 2400 1430 0 0 {name=l196 lab=drive_q_pass}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RLQP w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l197 lab=drive_q_pass}
C {lab_pin.sym} 2400 1630 0 0 {name=l198 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1600 0 0 {name=MHQP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l199 lab=drive_q_pass}
C {lab_pin.sym} 2580 1600 0 0 {name=l200 lab=polarity_q_bar}
C {lab_pin.sym} 2620 1630 0 0 {name=l201 lab=GND}
C {lab_pin.sym} 2620 1600 0 0 {name=l202 lab=GND}
C {sg13g2_pr/rppd.sym} 2800 1400 0 0 {name=RHQI w=1e-6 l=27.8e-6 model=rppd body=GND spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=l203 lab=VCC}
C {lab_pin.sym} 2800 1430 0 0 {name=l204 lab=drive_q_invert}
C {sg13g2_pr/rppd.sym} 2800 1600 0 0 {name=RLQI w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2800 1570 0 0 {name=l205 lab=drive_q_invert}
C {lab_pin.sym} 2800 1630 0 0 {name=l206 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1600 0 0 {name=MHQI l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l207 lab=drive_q_invert}
C {lab_pin.sym} 2980 1600 0 0 {name=l208 lab=polarity_q}
C {lab_pin.sym} 3020 1630 0 0 {name=l209 lab=GND}
C {lab_pin.sym} 3020 1600 0 0 {name=l210 lab=GND}
T {translators, high at 0.74 VCC} 2360 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=MPQA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1930 0 0 {name=l211 lab=polarity_q_bar}
C {lab_pin.sym} 2380 1900 0 0 {name=l212 lab=polarity_q_in}
C {lab_pin.sym} 2420 1870 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 2420 1900 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MNQA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l215 lab=polarity_q_bar}
C {lab_pin.sym} 2380 2100 0 0 {name=l216 lab=polarity_q_in}
C {lab_pin.sym} 2420 2130 0 0 {name=l217 lab=GND}
C {lab_pin.sym} 2420 2100 0 0 {name=l218 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1900 0 0 {name=MPQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1930 0 0 {name=l219 lab=polarity_q}
C {lab_pin.sym} 2580 1900 0 0 {name=l220 lab=polarity_q_bar}
C {lab_pin.sym} 2620 1870 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2620 1900 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2100 0 0 {name=MNQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2070 0 0 {name=l223 lab=polarity_q}
C {lab_pin.sym} 2580 2100 0 0 {name=l224 lab=polarity_q_bar}
C {lab_pin.sym} 2620 2130 0 0 {name=l225 lab=GND}
C {lab_pin.sym} 2620 2100 0 0 {name=l226 lab=GND}
T {polarity buffers on VDD} 2360 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=REI1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l311 lab=degeneration_i1}
C {lab_pin.sym} 400 330 0 0 {name=l312 lab=TAILI}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=REI2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l313 lab=degeneration_i2}
C {lab_pin.sym} 600 330 0 0 {name=l314 lab=TAILI}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=REQ1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1670 0 0 {name=l321 lab=degeneration_q1}
C {lab_pin.sym} 400 1730 0 0 {name=l322 lab=TAILQ}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=REQ2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l323 lab=degeneration_q2}
C {lab_pin.sym} 600 1730 0 0 {name=l324 lab=TAILQ}
T {switch clamps: bases 0.05 VCC under the drive lines' high level, so they carry a few percent in operation and hold shift_i while both drive lines are low during a polarity change, which otherwise left the off switch at 2.3 V VCE} 1400 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 2500 0 0 {name=QCIP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2470 0 0 {name=lcipc lab=pass_i}
C {lab_pin.sym} 1380 2500 0 0 {name=lcipb lab=switch_reference}
C {lab_pin.sym} 1420 2530 0 0 {name=lcipe lab=shift_i}
C {lab_pin.sym} 1420 2500 0 0 {name=lcips lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 2500 0 0 {name=QCII model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2470 0 0 {name=lciic lab=invert_i}
C {lab_pin.sym} 1580 2500 0 0 {name=lciib lab=switch_reference}
C {lab_pin.sym} 1620 2530 0 0 {name=lciie lab=shift_i}
C {lab_pin.sym} 1620 2500 0 0 {name=lciis lab=GND}
C {sg13g2_pr/npn13G2.sym} 1800 2500 0 0 {name=QCQP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 2470 0 0 {name=lcqpc lab=pass_q}
C {lab_pin.sym} 1780 2500 0 0 {name=lcqpb lab=switch_reference}
C {lab_pin.sym} 1820 2530 0 0 {name=lcqpe lab=shift_q}
C {lab_pin.sym} 1820 2500 0 0 {name=lcqps lab=GND}
C {sg13g2_pr/npn13G2.sym} 2000 2500 0 0 {name=QCQI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 2470 0 0 {name=lcqic lab=invert_q}
C {lab_pin.sym} 1980 2500 0 0 {name=lcqib lab=switch_reference}
C {lab_pin.sym} 2020 2530 0 0 {name=lcqie lab=shift_q}
C {lab_pin.sym} 2020 2500 0 0 {name=lcqis lab=GND}
C {sg13g2_pr/rppd.sym} 2400 2500 0 0 {name=RVH w=1e-6 l=23.28e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2400 2470 0 0 {name=lrvha lab=VCC}
C {lab_pin.sym} 2400 2530 0 0 {name=lrvhb lab=switch_reference}
C {sg13g2_pr/rppd.sym} 2600 2500 0 0 {name=RVL w=1e-6 l=26.19e-6 model=rppd body=GND spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2600 2470 0 0 {name=lrvla lab=switch_reference}
C {lab_pin.sym} 2600 2530 0 0 {name=lrvlb lab=GND}
T {20 kOhm into each polarity input slows the buffer's edge, so the inverters' Miller kicks stay inside 1.32 V} 2360 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2800 0 0 {name=RPI w=1e-6 l=11.87e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2400 2770 0 0 {name=lrpia lab=IPOL}
C {lab_pin.sym} 2400 2830 0 0 {name=lrpib lab=polarity_i_in}
C {sg13g2_pr/rppd.sym} 2600 2800 0 0 {name=RPQ w=1e-6 l=11.87e-6 model=rppd body=GND spiceprefix=X b=5 m=1}
C {lab_pin.sym} 2600 2770 0 0 {name=lrpqa lab=QPOL}
C {lab_pin.sym} 2600 2830 0 0 {name=lrpqb lab=polarity_q_in}
