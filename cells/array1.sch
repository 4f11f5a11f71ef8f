v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator capacitor array} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -575 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -550 0 0 {name=p3 lab=VINP}
C {ipin.sym} -600 -525 0 0 {name=p4 lab=VINN}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -600 -475 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 -450 0 0 {name=p7 lab=VCMI}
C {ipin.sym} -600 -425 0 0 {name=p8 lab=GSP}
C {ipin.sym} -600 -400 0 0 {name=p9 lab=GSN}
C {ipin.sym} -600 -375 0 0 {name=p10 lab=P1}
C {ipin.sym} -600 -350 0 0 {name=p11 lab=P1B}
C {ipin.sym} -600 -325 0 0 {name=p12 lab=P1E}
C {ipin.sym} -600 -300 0 0 {name=p13 lab=P2}
C {ipin.sym} -600 -275 0 0 {name=p14 lab=P2D}
C {ipin.sym} -600 -250 0 0 {name=p15 lab=P2DB}
C {ipin.sym} -600 -225 0 0 {name=p16 lab=RSTI}
C {ipin.sym} -600 -200 0 0 {name=p17 lab=HI0}
C {ipin.sym} -600 -175 0 0 {name=p18 lab=HI1}
C {ipin.sym} -600 -150 0 0 {name=p19 lab=HI2}
C {ipin.sym} -600 -125 0 0 {name=p20 lab=HI3}
C {ipin.sym} -600 -100 0 0 {name=p21 lab=HI4}
C {ipin.sym} -600 -75 0 0 {name=p22 lab=HI5}
C {ipin.sym} -600 -50 0 0 {name=p23 lab=HI6}
C {ipin.sym} -600 -25 0 0 {name=p24 lab=HI7}
C {ipin.sym} -600 0 0 0 {name=p25 lab=HIB0}
C {ipin.sym} -600 25 0 0 {name=p26 lab=HIB1}
C {ipin.sym} -600 50 0 0 {name=p27 lab=HIB2}
C {ipin.sym} -600 75 0 0 {name=p28 lab=HIB3}
C {ipin.sym} -600 100 0 0 {name=p29 lab=HIB4}
C {ipin.sym} -600 125 0 0 {name=p30 lab=HIB5}
C {ipin.sym} -600 150 0 0 {name=p31 lab=HIB6}
C {ipin.sym} -600 175 0 0 {name=p32 lab=HIB7}
C {ipin.sym} -600 200 0 0 {name=p33 lab=LO0}
C {ipin.sym} -600 225 0 0 {name=p34 lab=LO1}
C {ipin.sym} -600 250 0 0 {name=p35 lab=LO2}
C {ipin.sym} -600 275 0 0 {name=p36 lab=LO3}
C {ipin.sym} -600 300 0 0 {name=p37 lab=LO4}
C {ipin.sym} -600 325 0 0 {name=p38 lab=LO5}
C {ipin.sym} -600 350 0 0 {name=p39 lab=LO6}
C {ipin.sym} -600 375 0 0 {name=p40 lab=LO7}
C {ipin.sym} -600 400 0 0 {name=p41 lab=LOB0}
C {ipin.sym} -600 425 0 0 {name=p42 lab=LOB1}
C {ipin.sym} -600 450 0 0 {name=p43 lab=LOB2}
C {ipin.sym} -600 475 0 0 {name=p44 lab=LOB3}
C {ipin.sym} -600 500 0 0 {name=p45 lab=LOB4}
C {ipin.sym} -600 525 0 0 {name=p46 lab=LOB5}
C {ipin.sym} -600 550 0 0 {name=p47 lab=LOB6}
C {ipin.sym} -600 575 0 0 {name=p48 lab=LOB7}
C {iopin.sym} -600 600 0 0 {name=p49 lab=VGP}
C {iopin.sym} -600 625 0 0 {name=p50 lab=VGN}
C {iopin.sym} -600 650 0 0 {name=p51 lab=OUTP}
C {iopin.sym} -600 675 0 0 {name=p52 lab=OUTN}
T {P side: sampling and DAC units, top plate on TPP} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP0 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 3 0 {name=l53 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 0 30 1 0 {name=l54 sig_type=std_logic lab=BP0}
T {unit 85 fF, 8 set c1 = 1 and kT/C} 15 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 1 {name=l55 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 40 150 0 0 {name=l56 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 80 180 0 1 {name=l57 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 80 150 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {bootstrapped input, 1u: 0.2 ns with 85 fF} 100 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 300 0 0 {name=MHP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 270 0 1 {name=l59 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 40 300 0 0 {name=l60 sig_type=std_logic lab=HIB0}
C {lab_pin.sym} 80 330 0 1 {name=l61 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 80 300 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {VREFP by PMOS, 2u for 0.3 ns} 100 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 450 0 0 {name=MLP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 1 {name=l63 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 40 450 0 0 {name=l64 sig_type=std_logic lab=LO0}
C {lab_pin.sym} 80 480 0 1 {name=l65 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 80 450 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {VREFN by NMOS} 100 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSP1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 3 0 {name=l69 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 300 30 1 0 {name=l70 sig_type=std_logic lab=BP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 150 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 1 {name=l71 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 340 150 0 0 {name=l72 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 380 180 0 1 {name=l73 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 380 150 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MHP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l75 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 340 300 0 0 {name=l76 sig_type=std_logic lab=HIB1}
C {lab_pin.sym} 380 330 0 1 {name=l77 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 380 300 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 450 0 0 {name=MLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 1 {name=l79 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 340 450 0 0 {name=l80 sig_type=std_logic lab=LO1}
C {lab_pin.sym} 380 480 0 1 {name=l81 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 380 450 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CSP2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 3 0 {name=l85 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 600 30 1 0 {name=l86 sig_type=std_logic lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 150 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l87 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 640 150 0 0 {name=l88 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 680 180 0 1 {name=l89 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 680 150 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=MHP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 1 {name=l91 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 640 300 0 0 {name=l92 sig_type=std_logic lab=HIB2}
C {lab_pin.sym} 680 330 0 1 {name=l93 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 680 300 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 450 0 0 {name=MLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 420 0 1 {name=l95 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 640 450 0 0 {name=l96 sig_type=std_logic lab=LO2}
C {lab_pin.sym} 680 480 0 1 {name=l97 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 680 450 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CSP3 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 3 0 {name=l101 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 900 30 1 0 {name=l102 sig_type=std_logic lab=BP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 150 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 1 {name=l103 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 940 150 0 0 {name=l104 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 980 180 0 1 {name=l105 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 980 150 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MHP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l107 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 940 300 0 0 {name=l108 sig_type=std_logic lab=HIB3}
C {lab_pin.sym} 980 330 0 1 {name=l109 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 980 300 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 450 0 0 {name=MLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 420 0 1 {name=l111 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 940 450 0 0 {name=l112 sig_type=std_logic lab=LO3}
C {lab_pin.sym} 980 480 0 1 {name=l113 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 980 450 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CSP4 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 3 0 {name=l117 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 1200 30 1 0 {name=l118 sig_type=std_logic lab=BP4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 150 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 120 0 1 {name=l119 sig_type=std_logic lab=BP4}
C {lab_pin.sym} 1240 150 0 0 {name=l120 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 1280 180 0 1 {name=l121 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1280 150 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MHP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l123 sig_type=std_logic lab=BP4}
C {lab_pin.sym} 1240 300 0 0 {name=l124 sig_type=std_logic lab=HIB4}
C {lab_pin.sym} 1280 330 0 1 {name=l125 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1280 300 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MLP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 420 0 1 {name=l127 sig_type=std_logic lab=BP4}
C {lab_pin.sym} 1240 450 0 0 {name=l128 sig_type=std_logic lab=LO4}
C {lab_pin.sym} 1280 480 0 1 {name=l129 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1280 450 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CSP5 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 3 0 {name=l133 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 1500 30 1 0 {name=l134 sig_type=std_logic lab=BP5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 150 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 120 0 1 {name=l135 sig_type=std_logic lab=BP5}
C {lab_pin.sym} 1540 150 0 0 {name=l136 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 1580 180 0 1 {name=l137 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1580 150 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MHP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l139 sig_type=std_logic lab=BP5}
C {lab_pin.sym} 1540 300 0 0 {name=l140 sig_type=std_logic lab=HIB5}
C {lab_pin.sym} 1580 330 0 1 {name=l141 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1580 300 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 450 0 0 {name=MLP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 420 0 1 {name=l143 sig_type=std_logic lab=BP5}
C {lab_pin.sym} 1540 450 0 0 {name=l144 sig_type=std_logic lab=LO5}
C {lab_pin.sym} 1580 480 0 1 {name=l145 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1580 450 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CSP6 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 3 0 {name=l149 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 1800 30 1 0 {name=l150 sig_type=std_logic lab=BP6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 150 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 120 0 1 {name=l151 sig_type=std_logic lab=BP6}
C {lab_pin.sym} 1840 150 0 0 {name=l152 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 1880 180 0 1 {name=l153 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1880 150 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 300 0 0 {name=MHP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 270 0 1 {name=l155 sig_type=std_logic lab=BP6}
C {lab_pin.sym} 1840 300 0 0 {name=l156 sig_type=std_logic lab=HIB6}
C {lab_pin.sym} 1880 330 0 1 {name=l157 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1880 300 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 450 0 0 {name=MLP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 420 0 1 {name=l159 sig_type=std_logic lab=BP6}
C {lab_pin.sym} 1840 450 0 0 {name=l160 sig_type=std_logic lab=LO6}
C {lab_pin.sym} 1880 480 0 1 {name=l161 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1880 450 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CSP7 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 3 0 {name=l165 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 2100 30 1 0 {name=l166 sig_type=std_logic lab=BP7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 150 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 120 0 1 {name=l167 sig_type=std_logic lab=BP7}
C {lab_pin.sym} 2140 150 0 0 {name=l168 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 2180 180 0 1 {name=l169 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 2180 150 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 300 0 0 {name=MHP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 270 0 1 {name=l171 sig_type=std_logic lab=BP7}
C {lab_pin.sym} 2140 300 0 0 {name=l172 sig_type=std_logic lab=HIB7}
C {lab_pin.sym} 2180 330 0 1 {name=l173 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2180 300 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 450 0 0 {name=MLP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 420 0 1 {name=l175 sig_type=std_logic lab=BP7}
C {lab_pin.sym} 2140 450 0 0 {name=l176 sig_type=std_logic lab=LO7}
C {lab_pin.sym} 2180 480 0 1 {name=l177 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2180 450 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CCP model=cap_cmim w=7.5e-6 l=3.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 3 0 {name=l181 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 2500 30 1 0 {name=l182 sig_type=std_logic lab=BCP}
T {half unit: one unit of charge makes the levels symmetric} 2515 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 150 0 0 {name=MCNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 120 0 1 {name=l183 sig_type=std_logic lab=BCP}
C {lab_pin.sym} 2540 150 0 0 {name=l184 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2580 180 0 1 {name=l185 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2580 150 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {VREFN in phase 1} 2600 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 300 0 0 {name=MCPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l187 sig_type=std_logic lab=BCP}
C {lab_pin.sym} 2540 300 0 0 {name=l188 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2580 330 0 1 {name=l189 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2580 300 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {VREFP with the DAC} 2600 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l193 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 2880 0 0 0 {name=l194 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2920 30 0 1 {name=l195 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2920 0 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {top plate to VCMI on the early phase, 4u for 0.2 ns on 0.7 pF} 2940 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=MVP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l197 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 2880 200 0 0 {name=l198 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2920 230 0 1 {name=l199 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2920 200 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {top plate to the virtual ground, 4u well below the loop time constant} 2940 235 0 0 0.2 0.2 {}
T {integrating units VGP to OUTP} 0 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CIP0 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 3 0 {name=l203 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 0 730 1 0 {name=l204 sig_type=std_logic lab=OUTP}
T {8 units: c1 = Cs1 / Ci1 = 1} 15 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CIP1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 3 0 {name=l205 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 300 730 1 0 {name=l206 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CIP2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 3 0 {name=l207 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 600 730 1 0 {name=l208 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CIP3 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 3 0 {name=l209 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 900 730 1 0 {name=l210 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CIP4 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 3 0 {name=l211 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1200 730 1 0 {name=l212 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=CIP5 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 3 0 {name=l213 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1500 730 1 0 {name=l214 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=CIP6 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 3 0 {name=l215 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1800 730 1 0 {name=l216 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=CIP7 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 3 0 {name=l217 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2100 730 1 0 {name=l218 sig_type=std_logic lab=OUTP}
T {N side: sampling and DAC units, top plate on TPN} 0 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CSN0 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 3 0 {name=l223 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 0 1430 1 0 {name=l224 sig_type=std_logic lab=BN0}
T {unit 85 fF, 8 set c1 = 1 and kT/C} 15 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1550 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1520 0 1 {name=l225 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 40 1550 0 0 {name=l226 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 80 1580 0 1 {name=l227 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 80 1550 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {bootstrapped input, 1u: 0.2 ns with 85 fF} 100 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1700 0 0 {name=MHN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1670 0 1 {name=l229 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 40 1700 0 0 {name=l230 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 80 1730 0 1 {name=l231 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 80 1700 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {VREFP by PMOS, 2u for 0.3 ns} 100 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1850 0 0 {name=MLN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1820 0 1 {name=l233 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 40 1850 0 0 {name=l234 sig_type=std_logic lab=HI0}
C {lab_pin.sym} 80 1880 0 1 {name=l235 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 80 1850 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {VREFN by NMOS} 100 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=CSN1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 3 0 {name=l239 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 300 1430 1 0 {name=l240 sig_type=std_logic lab=BN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1550 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1520 0 1 {name=l241 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 340 1550 0 0 {name=l242 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 380 1580 0 1 {name=l243 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 380 1550 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1700 0 0 {name=MHN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1670 0 1 {name=l245 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 340 1700 0 0 {name=l246 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 380 1730 0 1 {name=l247 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 380 1700 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1850 0 0 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1820 0 1 {name=l249 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 340 1850 0 0 {name=l250 sig_type=std_logic lab=HI1}
C {lab_pin.sym} 380 1880 0 1 {name=l251 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 380 1850 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CSN2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 3 0 {name=l255 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 600 1430 1 0 {name=l256 sig_type=std_logic lab=BN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1550 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1520 0 1 {name=l257 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 640 1550 0 0 {name=l258 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 680 1580 0 1 {name=l259 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 680 1550 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1700 0 0 {name=MHN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1670 0 1 {name=l261 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 640 1700 0 0 {name=l262 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 680 1730 0 1 {name=l263 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 680 1700 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1850 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1820 0 1 {name=l265 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 640 1850 0 0 {name=l266 sig_type=std_logic lab=HI2}
C {lab_pin.sym} 680 1880 0 1 {name=l267 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 680 1850 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CSN3 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 3 0 {name=l271 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 900 1430 1 0 {name=l272 sig_type=std_logic lab=BN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1550 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1520 0 1 {name=l273 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 940 1550 0 0 {name=l274 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 980 1580 0 1 {name=l275 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 980 1550 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1700 0 0 {name=MHN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=l277 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 940 1700 0 0 {name=l278 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 980 1730 0 1 {name=l279 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 980 1700 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1850 0 0 {name=MLN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1820 0 1 {name=l281 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 940 1850 0 0 {name=l282 sig_type=std_logic lab=HI3}
C {lab_pin.sym} 980 1880 0 1 {name=l283 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 980 1850 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CSN4 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 3 0 {name=l287 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 1200 1430 1 0 {name=l288 sig_type=std_logic lab=BN4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1550 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1520 0 1 {name=l289 sig_type=std_logic lab=BN4}
C {lab_pin.sym} 1240 1550 0 0 {name=l290 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 1280 1580 0 1 {name=l291 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1280 1550 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1700 0 0 {name=MHN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l293 sig_type=std_logic lab=BN4}
C {lab_pin.sym} 1240 1700 0 0 {name=l294 sig_type=std_logic lab=LOB4}
C {lab_pin.sym} 1280 1730 0 1 {name=l295 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1280 1700 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1850 0 0 {name=MLN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1820 0 1 {name=l297 sig_type=std_logic lab=BN4}
C {lab_pin.sym} 1240 1850 0 0 {name=l298 sig_type=std_logic lab=HI4}
C {lab_pin.sym} 1280 1880 0 1 {name=l299 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1280 1850 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CSN5 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 3 0 {name=l303 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 1500 1430 1 0 {name=l304 sig_type=std_logic lab=BN5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1550 0 0 {name=MIN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1520 0 1 {name=l305 sig_type=std_logic lab=BN5}
C {lab_pin.sym} 1540 1550 0 0 {name=l306 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 1580 1580 0 1 {name=l307 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1580 1550 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1700 0 0 {name=MHN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l309 sig_type=std_logic lab=BN5}
C {lab_pin.sym} 1540 1700 0 0 {name=l310 sig_type=std_logic lab=LOB5}
C {lab_pin.sym} 1580 1730 0 1 {name=l311 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1580 1700 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1850 0 0 {name=MLN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1820 0 1 {name=l313 sig_type=std_logic lab=BN5}
C {lab_pin.sym} 1540 1850 0 0 {name=l314 sig_type=std_logic lab=HI5}
C {lab_pin.sym} 1580 1880 0 1 {name=l315 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1580 1850 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CSN6 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 3 0 {name=l319 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 1800 1430 1 0 {name=l320 sig_type=std_logic lab=BN6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1550 0 0 {name=MIN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1520 0 1 {name=l321 sig_type=std_logic lab=BN6}
C {lab_pin.sym} 1840 1550 0 0 {name=l322 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 1880 1580 0 1 {name=l323 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1880 1550 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1700 0 0 {name=MHN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1670 0 1 {name=l325 sig_type=std_logic lab=BN6}
C {lab_pin.sym} 1840 1700 0 0 {name=l326 sig_type=std_logic lab=LOB6}
C {lab_pin.sym} 1880 1730 0 1 {name=l327 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1880 1700 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1850 0 0 {name=MLN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1820 0 1 {name=l329 sig_type=std_logic lab=BN6}
C {lab_pin.sym} 1840 1850 0 0 {name=l330 sig_type=std_logic lab=HI6}
C {lab_pin.sym} 1880 1880 0 1 {name=l331 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1880 1850 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CSN7 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1370 3 0 {name=l335 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 2100 1430 1 0 {name=l336 sig_type=std_logic lab=BN7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1550 0 0 {name=MIN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1520 0 1 {name=l337 sig_type=std_logic lab=BN7}
C {lab_pin.sym} 2140 1550 0 0 {name=l338 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 2180 1580 0 1 {name=l339 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 2180 1550 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1700 0 0 {name=MHN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1670 0 1 {name=l341 sig_type=std_logic lab=BN7}
C {lab_pin.sym} 2140 1700 0 0 {name=l342 sig_type=std_logic lab=LOB7}
C {lab_pin.sym} 2180 1730 0 1 {name=l343 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2180 1700 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1850 0 0 {name=MLN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1820 0 1 {name=l345 sig_type=std_logic lab=BN7}
C {lab_pin.sym} 2140 1850 0 0 {name=l346 sig_type=std_logic lab=HI7}
C {lab_pin.sym} 2180 1880 0 1 {name=l347 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2180 1850 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 1400 0 0 {name=CCN model=cap_cmim w=7.5e-6 l=3.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1370 3 0 {name=l351 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 2500 1430 1 0 {name=l352 sig_type=std_logic lab=BCN}
T {half unit: one unit of charge makes the levels symmetric} 2515 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1550 0 0 {name=MCPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1520 0 1 {name=l353 sig_type=std_logic lab=BCN}
C {lab_pin.sym} 2540 1550 0 0 {name=l354 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2580 1580 0 1 {name=l355 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2580 1550 0 1 {name=l356 sig_type=std_logic lab=VDD}
T {VREFP in phase 1} 2600 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1700 0 0 {name=MCNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1670 0 1 {name=l357 sig_type=std_logic lab=BCN}
C {lab_pin.sym} 2540 1700 0 0 {name=l358 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2580 1730 0 1 {name=l359 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2580 1700 0 1 {name=l360 sig_type=std_logic lab=VSS}
T {VREFN with the DAC} 2600 1735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1400 0 0 {name=MTN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1370 0 1 {name=l363 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 2880 1400 0 0 {name=l364 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2920 1430 0 1 {name=l365 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2920 1400 0 1 {name=l366 sig_type=std_logic lab=VSS}
T {top plate to VCMI on the early phase, 4u for 0.2 ns on 0.7 pF} 2940 1435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1600 0 0 {name=MVN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1570 0 1 {name=l367 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 2880 1600 0 0 {name=l368 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2920 1630 0 1 {name=l369 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2920 1600 0 1 {name=l370 sig_type=std_logic lab=VSS}
T {top plate to the virtual ground, 4u well below the loop time constant} 2940 1635 0 0 0.2 0.2 {}
T {integrating units VGN to OUTN} 0 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CIN0 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 3 0 {name=l373 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 0 2130 1 0 {name=l374 sig_type=std_logic lab=OUTN}
T {8 units: c1 = Cs1 / Ci1 = 1} 15 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2100 0 0 {name=CIN1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2070 3 0 {name=l375 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 300 2130 1 0 {name=l376 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CIN2 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 3 0 {name=l377 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 600 2130 1 0 {name=l378 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 900 2100 0 0 {name=CIN3 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2070 3 0 {name=l379 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 900 2130 1 0 {name=l380 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CIN4 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 3 0 {name=l381 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1200 2130 1 0 {name=l382 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CIN5 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 3 0 {name=l383 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1500 2130 1 0 {name=l384 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1800 2100 0 0 {name=CIN6 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2070 3 0 {name=l385 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1800 2130 1 0 {name=l386 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2100 2100 0 0 {name=CIN7 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2070 3 0 {name=l387 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2100 2130 1 0 {name=l388 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MRO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=l393 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3380 600 0 0 {name=l394 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 3420 630 0 1 {name=l395 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3420 600 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {reset shorts the outputs together} 3440 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=MRV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 1 {name=l397 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 3380 900 0 0 {name=l398 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 3420 930 0 1 {name=l399 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 3420 900 0 1 {name=l400 sig_type=std_logic lab=VSS}
T {and the virtual grounds together} 3440 935 0 0 0.2 0.2 {}
