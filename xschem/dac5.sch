v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=B0}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=B1}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=B2}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=B3}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=B4}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VGDAC}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=GND}
T {bit drivers on VDD} -100 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPA0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=bit_bar0}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=bit_in0}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=bit_bar0}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=bit_in0}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPB0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l9 lab=bit_true0}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=bit_bar0}
C {lab_pin.sym} 220 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -600 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MNB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l13 lab=bit_true0}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=bit_bar0}
C {lab_pin.sym} 220 -370 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 220 -400 0 0 {name=l16 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l17 lab=bit_bar1}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=bit_in1}
C {lab_pin.sym} 420 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l21 lab=bit_bar1}
C {lab_pin.sym} 380 -400 0 0 {name=l22 lab=bit_in1}
C {lab_pin.sym} 420 -370 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 420 -400 0 0 {name=l24 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l25 lab=bit_true1}
C {lab_pin.sym} 580 -600 0 0 {name=l26 lab=bit_bar1}
C {lab_pin.sym} 620 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -600 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l29 lab=bit_true1}
C {lab_pin.sym} 580 -400 0 0 {name=l30 lab=bit_bar1}
C {lab_pin.sym} 620 -370 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 620 -400 0 0 {name=l32 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l33 lab=bit_bar2}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=bit_in2}
C {lab_pin.sym} 820 -630 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -600 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l37 lab=bit_bar2}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=bit_in2}
C {lab_pin.sym} 820 -370 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 820 -400 0 0 {name=l40 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 0 {name=l41 lab=bit_true2}
C {lab_pin.sym} 980 -600 0 0 {name=l42 lab=bit_bar2}
C {lab_pin.sym} 1020 -630 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -600 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l45 lab=bit_true2}
C {lab_pin.sym} 980 -400 0 0 {name=l46 lab=bit_bar2}
C {lab_pin.sym} 1020 -370 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 1020 -400 0 0 {name=l48 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 0 {name=l49 lab=bit_bar3}
C {lab_pin.sym} 1180 -600 0 0 {name=l50 lab=bit_in3}
C {lab_pin.sym} 1220 -630 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MNA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l53 lab=bit_bar3}
C {lab_pin.sym} 1180 -400 0 0 {name=l54 lab=bit_in3}
C {lab_pin.sym} 1220 -370 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 1220 -400 0 0 {name=l56 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 0 {name=l57 lab=bit_true3}
C {lab_pin.sym} 1380 -600 0 0 {name=l58 lab=bit_bar3}
C {lab_pin.sym} 1420 -630 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1420 -600 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l61 lab=bit_true3}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 lab=bit_bar3}
C {lab_pin.sym} 1420 -370 0 0 {name=l63 lab=GND}
C {lab_pin.sym} 1420 -400 0 0 {name=l64 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MPA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 0 {name=l65 lab=bit_bar4}
C {lab_pin.sym} 1580 -600 0 0 {name=l66 lab=bit_in4}
C {lab_pin.sym} 1620 -630 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 -600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MNA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l69 lab=bit_bar4}
C {lab_pin.sym} 1580 -400 0 0 {name=l70 lab=bit_in4}
C {lab_pin.sym} 1620 -370 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 1620 -400 0 0 {name=l72 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 0 {name=l73 lab=bit_true4}
C {lab_pin.sym} 1780 -600 0 0 {name=l74 lab=bit_bar4}
C {lab_pin.sym} 1820 -630 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1820 -600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MNB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l77 lab=bit_true4}
C {lab_pin.sym} 1780 -400 0 0 {name=l78 lab=bit_bar4}
C {lab_pin.sym} 1820 -370 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 1820 -400 0 0 {name=l80 lab=GND}
T {steering pairs, 2 um per unit} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l81 lab=IOUT}
C {lab_pin.sym} -20 0 0 0 {name=l82 lab=bit_true0}
C {lab_pin.sym} 20 30 0 0 {name=l83 lab=steer0}
C {lab_pin.sym} 20 0 0 0 {name=l84 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l86 lab=bit_bar0}
C {lab_pin.sym} 220 30 0 0 {name=l87 lab=steer0}
C {lab_pin.sym} 220 0 0 0 {name=l88 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MO1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l89 lab=IOUT}
C {lab_pin.sym} 380 0 0 0 {name=l90 lab=bit_true1}
C {lab_pin.sym} 420 30 0 0 {name=l91 lab=steer1}
C {lab_pin.sym} 420 0 0 0 {name=l92 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l94 lab=bit_bar1}
C {lab_pin.sym} 620 30 0 0 {name=l95 lab=steer1}
C {lab_pin.sym} 620 0 0 0 {name=l96 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MO2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l97 lab=IOUT}
C {lab_pin.sym} 780 0 0 0 {name=l98 lab=bit_true2}
C {lab_pin.sym} 820 30 0 0 {name=l99 lab=steer2}
C {lab_pin.sym} 820 0 0 0 {name=l100 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MD2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l102 lab=bit_bar2}
C {lab_pin.sym} 1020 30 0 0 {name=l103 lab=steer2}
C {lab_pin.sym} 1020 0 0 0 {name=l104 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MO3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l105 lab=IOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l106 lab=bit_true3}
C {lab_pin.sym} 1220 30 0 0 {name=l107 lab=steer3}
C {lab_pin.sym} 1220 0 0 0 {name=l108 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MD3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l110 lab=bit_bar3}
C {lab_pin.sym} 1420 30 0 0 {name=l111 lab=steer3}
C {lab_pin.sym} 1420 0 0 0 {name=l112 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MO4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l113 lab=IOUT}
C {lab_pin.sym} 1580 0 0 0 {name=l114 lab=bit_true4}
C {lab_pin.sym} 1620 30 0 0 {name=l115 lab=steer4}
C {lab_pin.sym} 1620 0 0 0 {name=l116 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MD4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l118 lab=bit_bar4}
C {lab_pin.sym} 1820 30 0 0 {name=l119 lab=steer4}
C {lab_pin.sym} 1820 0 0 0 {name=l120 lab=GND}
T {only MO and MOK touch IOUT, under 0.9 V} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MOK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l121 lab=IOUT}
C {lab_pin.sym} 1980 0 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l123 lab=steer_keep}
C {lab_pin.sym} 2020 0 0 0 {name=l124 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MK l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l125 lab=steer_keep}
C {lab_pin.sym} 1980 400 0 0 {name=l126 lab=VGDAC}
C {lab_pin.sym} 2020 430 0 0 {name=l127 lab=GND}
C {lab_pin.sym} 2020 400 0 0 {name=l128 lab=GND}
T {keep-alive, 6 of the 25 unit fingers} 2040 430 0 0 0.2 0.2 {}
T {LSB units, one instance each so every unit draws its own mismatch} -100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MU0_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=steer0}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=VGDAC}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=GND}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MU1_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l133 lab=steer1}
C {lab_pin.sym} -20 1000 0 0 {name=l134 lab=VGDAC}
C {lab_pin.sym} 20 1030 0 0 {name=l135 lab=GND}
C {lab_pin.sym} 20 1000 0 0 {name=l136 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MU1_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l137 lab=steer1}
C {lab_pin.sym} 180 1000 0 0 {name=l138 lab=VGDAC}
C {lab_pin.sym} 220 1030 0 0 {name=l139 lab=GND}
C {lab_pin.sym} 220 1000 0 0 {name=l140 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MU2_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l141 lab=steer2}
C {lab_pin.sym} -20 1200 0 0 {name=l142 lab=VGDAC}
C {lab_pin.sym} 20 1230 0 0 {name=l143 lab=GND}
C {lab_pin.sym} 20 1200 0 0 {name=l144 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MU2_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=steer2}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=VGDAC}
C {lab_pin.sym} 220 1230 0 0 {name=l147 lab=GND}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MU2_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=steer2}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=VGDAC}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=GND}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MU2_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l153 lab=steer2}
C {lab_pin.sym} 580 1200 0 0 {name=l154 lab=VGDAC}
C {lab_pin.sym} 620 1230 0 0 {name=l155 lab=GND}
C {lab_pin.sym} 620 1200 0 0 {name=l156 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MU3_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l157 lab=steer3}
C {lab_pin.sym} -20 1400 0 0 {name=l158 lab=VGDAC}
C {lab_pin.sym} 20 1430 0 0 {name=l159 lab=GND}
C {lab_pin.sym} 20 1400 0 0 {name=l160 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MU3_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l161 lab=steer3}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=VGDAC}
C {lab_pin.sym} 220 1430 0 0 {name=l163 lab=GND}
C {lab_pin.sym} 220 1400 0 0 {name=l164 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MU3_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l165 lab=steer3}
C {lab_pin.sym} 380 1400 0 0 {name=l166 lab=VGDAC}
C {lab_pin.sym} 420 1430 0 0 {name=l167 lab=GND}
C {lab_pin.sym} 420 1400 0 0 {name=l168 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MU3_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l169 lab=steer3}
C {lab_pin.sym} 580 1400 0 0 {name=l170 lab=VGDAC}
C {lab_pin.sym} 620 1430 0 0 {name=l171 lab=GND}
C {lab_pin.sym} 620 1400 0 0 {name=l172 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MU3_4 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l173 lab=steer3}
C {lab_pin.sym} 780 1400 0 0 {name=l174 lab=VGDAC}
C {lab_pin.sym} 820 1430 0 0 {name=l175 lab=GND}
C {lab_pin.sym} 820 1400 0 0 {name=l176 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MU3_5 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l177 lab=steer3}
C {lab_pin.sym} 980 1400 0 0 {name=l178 lab=VGDAC}
C {lab_pin.sym} 1020 1430 0 0 {name=l179 lab=GND}
C {lab_pin.sym} 1020 1400 0 0 {name=l180 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MU3_6 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 lab=steer3}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=VGDAC}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 lab=GND}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MU3_7 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l185 lab=steer3}
C {lab_pin.sym} 1380 1400 0 0 {name=l186 lab=VGDAC}
C {lab_pin.sym} 1420 1430 0 0 {name=l187 lab=GND}
C {lab_pin.sym} 1420 1400 0 0 {name=l188 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MU4_0 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l189 lab=steer4}
C {lab_pin.sym} -20 1600 0 0 {name=l190 lab=VGDAC}
C {lab_pin.sym} 20 1630 0 0 {name=l191 lab=GND}
C {lab_pin.sym} 20 1600 0 0 {name=l192 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MU4_1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l193 lab=steer4}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=VGDAC}
C {lab_pin.sym} 220 1630 0 0 {name=l195 lab=GND}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MU4_2 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l197 lab=steer4}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=VGDAC}
C {lab_pin.sym} 420 1630 0 0 {name=l199 lab=GND}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MU4_3 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l201 lab=steer4}
C {lab_pin.sym} 580 1600 0 0 {name=l202 lab=VGDAC}
C {lab_pin.sym} 620 1630 0 0 {name=l203 lab=GND}
C {lab_pin.sym} 620 1600 0 0 {name=l204 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MU4_4 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l205 lab=steer4}
C {lab_pin.sym} 780 1600 0 0 {name=l206 lab=VGDAC}
C {lab_pin.sym} 820 1630 0 0 {name=l207 lab=GND}
C {lab_pin.sym} 820 1600 0 0 {name=l208 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MU4_5 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l209 lab=steer4}
C {lab_pin.sym} 980 1600 0 0 {name=l210 lab=VGDAC}
C {lab_pin.sym} 1020 1630 0 0 {name=l211 lab=GND}
C {lab_pin.sym} 1020 1600 0 0 {name=l212 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MU4_6 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l213 lab=steer4}
C {lab_pin.sym} 1180 1600 0 0 {name=l214 lab=VGDAC}
C {lab_pin.sym} 1220 1630 0 0 {name=l215 lab=GND}
C {lab_pin.sym} 1220 1600 0 0 {name=l216 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MU4_7 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l217 lab=steer4}
C {lab_pin.sym} 1380 1600 0 0 {name=l218 lab=VGDAC}
C {lab_pin.sym} 1420 1630 0 0 {name=l219 lab=GND}
C {lab_pin.sym} 1420 1600 0 0 {name=l220 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MU4_8 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l221 lab=steer4}
C {lab_pin.sym} 1580 1600 0 0 {name=l222 lab=VGDAC}
C {lab_pin.sym} 1620 1630 0 0 {name=l223 lab=GND}
C {lab_pin.sym} 1620 1600 0 0 {name=l224 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MU4_9 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l225 lab=steer4}
C {lab_pin.sym} 1780 1600 0 0 {name=l226 lab=VGDAC}
C {lab_pin.sym} 1820 1630 0 0 {name=l227 lab=GND}
C {lab_pin.sym} 1820 1600 0 0 {name=l228 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MU4_10 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l229 lab=steer4}
C {lab_pin.sym} 1980 1600 0 0 {name=l230 lab=VGDAC}
C {lab_pin.sym} 2020 1630 0 0 {name=l231 lab=GND}
C {lab_pin.sym} 2020 1600 0 0 {name=l232 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MU4_11 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l233 lab=steer4}
C {lab_pin.sym} 2180 1600 0 0 {name=l234 lab=VGDAC}
C {lab_pin.sym} 2220 1630 0 0 {name=l235 lab=GND}
C {lab_pin.sym} 2220 1600 0 0 {name=l236 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MU4_12 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l237 lab=steer4}
C {lab_pin.sym} 2380 1600 0 0 {name=l238 lab=VGDAC}
C {lab_pin.sym} 2420 1630 0 0 {name=l239 lab=GND}
C {lab_pin.sym} 2420 1600 0 0 {name=l240 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MU4_13 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l241 lab=steer4}
C {lab_pin.sym} 2580 1600 0 0 {name=l242 lab=VGDAC}
C {lab_pin.sym} 2620 1630 0 0 {name=l243 lab=GND}
C {lab_pin.sym} 2620 1600 0 0 {name=l244 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MU4_14 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l245 lab=steer4}
C {lab_pin.sym} 2780 1600 0 0 {name=l246 lab=VGDAC}
C {lab_pin.sym} 2820 1630 0 0 {name=l247 lab=GND}
C {lab_pin.sym} 2820 1600 0 0 {name=l248 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MU4_15 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l249 lab=steer4}
C {lab_pin.sym} 2980 1600 0 0 {name=l250 lab=VGDAC}
C {lab_pin.sym} 3020 1630 0 0 {name=l251 lab=GND}
C {lab_pin.sym} 3020 1600 0 0 {name=l252 lab=GND}
T {20 kOhm into each bit input slows the buffer's edge, so the inverters' Miller kicks stay inside the 1.32 V of the lv devices at 1.26 V} -400 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -1000 0 0 {name=RIN0 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -1030 0 0 {name=prin0a lab=B0}
C {lab_pin.sym} -400 -970 0 0 {name=prin0b lab=bit_in0}
C {sg13g2_pr/rppd.sym} -120 -1000 0 0 {name=RIN1 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -1030 0 0 {name=prin1a lab=B1}
C {lab_pin.sym} -120 -970 0 0 {name=prin1b lab=bit_in1}
C {sg13g2_pr/rppd.sym} 160 -1000 0 0 {name=RIN2 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -1030 0 0 {name=prin2a lab=B2}
C {lab_pin.sym} 160 -970 0 0 {name=prin2b lab=bit_in2}
C {sg13g2_pr/rppd.sym} 440 -1000 0 0 {name=RIN3 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -1030 0 0 {name=prin3a lab=B3}
C {lab_pin.sym} 440 -970 0 0 {name=prin3b lab=bit_in3}
C {sg13g2_pr/rppd.sym} 720 -1000 0 0 {name=RIN4 w=1e-6 l=77.57e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -1030 0 0 {name=prin4a lab=B4}
C {lab_pin.sym} 720 -970 0 0 {name=prin4b lab=bit_in4}
