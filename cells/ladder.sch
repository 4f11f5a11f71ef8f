v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -300 -360 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=PD}
C {ipin.sym} -300 -440 0 0 {name=p7 lab=P1}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=P2}
C {ipin.sym} -300 -520 0 0 {name=p9 lab=P2E}
C {opin.sym} -300 -560 0 0 {name=p10 lab=TH1}
C {opin.sym} -300 -600 0 0 {name=p11 lab=TH2}
C {opin.sym} -300 -640 0 0 {name=p12 lab=TH3}
C {opin.sym} -300 -680 0 0 {name=p13 lab=TH4}
C {opin.sym} -300 -720 0 0 {name=p14 lab=TH5}
C {opin.sym} -300 -760 0 0 {name=p15 lab=TH6}
C {opin.sym} -300 -800 0 0 {name=p16 lab=TH7}
C {opin.sym} -300 -840 0 0 {name=p17 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {power-down switch: PMOS passes VREFP, a few kOhm beside 0.7 MOhm} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RTOP0 w=0.5e-6 l=49.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=RT1}
T {top end: 42 segments in four pieces, about 0.95 uA from the references at tt} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RTOP1 w=0.5e-6 l=49.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=RT1}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=RT2}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RTOP2 w=0.5e-6 l=49.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=RT2}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=RT3}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RTOP3 w=0.5e-6 l=49.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=RT3}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=TAP7}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RS7 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=TAP7}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=TAP6}
T {segment: VREFP - VREFN over 48, so that the threshold nodes step as the summer node does for the ideal levels} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RS6 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=TAP6}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=TAP5}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RS5 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=TAP5}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=TAP4}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RS4 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=TAP4}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=TAP3}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RS3 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l21 lab=TAP3}
C {lab_pin.sym} 200 230 0 0 {name=l22 lab=TAP2}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RS2 w=0.5e-6 l=4.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=TAP2}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CD2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l25 lab=TAP2}
C {lab_pin.sym} 600 230 0 0 {name=l26 lab=VSS}
T {tap decoupling: holds the tap while a bottom plate switches} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CD3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l27 lab=TAP3}
C {lab_pin.sym} 800 230 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CD4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l29 lab=TAP4}
C {lab_pin.sym} 1000 230 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CD5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l31 lab=TAP5}
C {lab_pin.sym} 1200 230 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CD6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l33 lab=TAP6}
C {lab_pin.sym} 1400 230 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l35 lab=TAP7}
C {lab_pin.sym} 0 430 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CT1 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l37 lab=TH1}
C {lab_pin.sym} 200 430 0 0 {name=l38 lab=B1}
T {threshold capacitor: 2/7 of the summer's node capacitance, so each gate sees the summer's ratio} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=TH1}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=P2E}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=VCMI}
C {lab_pin.sym} 420 400 0 0 {name=l42 lab=VSS}
T {reset to VCMI on P2E, as the summer node} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=P1}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=VREFN}
C {lab_pin.sym} 620 400 0 0 {name=l46 lab=VSS}
T {phase 1: own tap, as the summer's bottom plates} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l47 lab=B1}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=P2}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=TAP7}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=VSS}
T {phase 2: mirror tap, so the node moves by twice its tap offset} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CPB1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=B1}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=VSS}
T {bottom plate and switch wire} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l53 lab=TH1}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=VSS}
T {estimated route to two comparators, 2/7 of the summer's 15 fF} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CT2 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l55 lab=TH2}
C {lab_pin.sym} 1400 430 0 0 {name=l56 lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=TH2}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=P2E}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=VCMI}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l61 lab=B2}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 220 630 0 0 {name=l63 lab=TAP2}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=B2}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=TAP6}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CPB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=B2}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l71 lab=TH2}
C {lab_pin.sym} 800 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CT3 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=TH3}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l75 lab=TH3}
C {lab_pin.sym} 1180 600 0 0 {name=l76 lab=P2E}
C {lab_pin.sym} 1220 630 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 1220 600 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l79 lab=B3}
C {lab_pin.sym} 1380 600 0 0 {name=l80 lab=P1}
C {lab_pin.sym} 1420 630 0 0 {name=l81 lab=TAP3}
C {lab_pin.sym} 1420 600 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MM3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=B3}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=P2}
C {lab_pin.sym} 20 830 0 0 {name=l85 lab=TAP5}
C {lab_pin.sym} 20 800 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CPB3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l87 lab=B3}
C {lab_pin.sym} 200 830 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l89 lab=TH3}
C {lab_pin.sym} 400 830 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CT4 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l91 lab=TH4}
C {lab_pin.sym} 600 830 0 0 {name=l92 lab=TAP4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l93 lab=TH4}
C {lab_pin.sym} 780 800 0 0 {name=l94 lab=P2E}
C {lab_pin.sym} 820 830 0 0 {name=l95 lab=VCMI}
C {lab_pin.sym} 820 800 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l97 lab=TH4}
C {lab_pin.sym} 1000 830 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CT5 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l99 lab=TH5}
C {lab_pin.sym} 1200 830 0 0 {name=l100 lab=B5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l101 lab=TH5}
C {lab_pin.sym} 1380 800 0 0 {name=l102 lab=P2E}
C {lab_pin.sym} 1420 830 0 0 {name=l103 lab=VCMI}
C {lab_pin.sym} 1420 800 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=B5}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=P1}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=TAP5}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MM5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l109 lab=B5}
C {lab_pin.sym} 180 1000 0 0 {name=l110 lab=P2}
C {lab_pin.sym} 220 1030 0 0 {name=l111 lab=TAP3}
C {lab_pin.sym} 220 1000 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CPB5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l113 lab=B5}
C {lab_pin.sym} 400 1030 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l115 lab=TH5}
C {lab_pin.sym} 600 1030 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CT6 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l117 lab=TH6}
C {lab_pin.sym} 800 1030 0 0 {name=l118 lab=B6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l119 lab=TH6}
C {lab_pin.sym} 980 1000 0 0 {name=l120 lab=P2E}
C {lab_pin.sym} 1020 1030 0 0 {name=l121 lab=VCMI}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l123 lab=B6}
C {lab_pin.sym} 1180 1000 0 0 {name=l124 lab=P1}
C {lab_pin.sym} 1220 1030 0 0 {name=l125 lab=TAP6}
C {lab_pin.sym} 1220 1000 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MM6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l127 lab=B6}
C {lab_pin.sym} 1380 1000 0 0 {name=l128 lab=P2}
C {lab_pin.sym} 1420 1030 0 0 {name=l129 lab=TAP2}
C {lab_pin.sym} 1420 1000 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CPB6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l131 lab=B6}
C {lab_pin.sym} 0 1230 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l133 lab=TH6}
C {lab_pin.sym} 200 1230 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CT7 model=cap_cmim w=9.85e-6 l=9.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l135 lab=TH7}
C {lab_pin.sym} 400 1230 0 0 {name=l136 lab=B7}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MR7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l137 lab=TH7}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=P2E}
C {lab_pin.sym} 620 1230 0 0 {name=l139 lab=VCMI}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l141 lab=B7}
C {lab_pin.sym} 780 1200 0 0 {name=l142 lab=P1}
C {lab_pin.sym} 820 1230 0 0 {name=l143 lab=TAP7}
C {lab_pin.sym} 820 1200 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MM7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l145 lab=B7}
C {lab_pin.sym} 980 1200 0 0 {name=l146 lab=P2}
C {lab_pin.sym} 1020 1230 0 0 {name=l147 lab=VREFN}
C {lab_pin.sym} 1020 1200 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CPB7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l149 lab=B7}
C {lab_pin.sym} 1200 1230 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l151 lab=TH7}
C {lab_pin.sym} 1400 1230 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MBD l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=lMBDd lab=VBP}
C {lab_pin.sym} -20 1400 0 0 {name=lMBDg lab=VBP}
C {lab_pin.sym} 20 1370 0 0 {name=lMBDs lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=lMBDb lab=VDD}
T {bias diode: the same size as the preamplifier tails, which mirror it 1 : 1} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1400 0 0 {name=RB w=0.5e-6 l=210e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=lRBa lab=VBP}
C {lab_pin.sym} 200 1430 0 0 {name=lRBb lab=BLEG}
T {bias resistor: 0.57 MOhm, 0.7 of it is the preamplifier load, so the load common mode follows rhigh} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=lMBNd lab=BLEG}
C {lab_pin.sym} 380 1400 0 0 {name=lMBNg lab=PDB}
C {lab_pin.sym} 420 1430 0 0 {name=lMBNs lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=lMBNb lab=VSS}
T {bias switch: opens the leg in power-down} 340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MBU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=lMBUd lab=VBP}
C {lab_pin.sym} 580 1400 0 0 {name=lMBUg lab=PDB}
C {lab_pin.sym} 620 1370 0 0 {name=lMBUs lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=lMBUb lab=VDD}
T {pull-up: turns every preamplifier tail off in power-down} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=lMIPd lab=PDB}
C {lab_pin.sym} 780 1400 0 0 {name=lMIPg lab=PD}
C {lab_pin.sym} 820 1370 0 0 {name=lMIPs lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=lMIPb lab=VDD}
T {power-down inverter} 740 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=lMINd lab=PDB}
C {lab_pin.sym} 980 1400 0 0 {name=lMINg lab=PD}
C {lab_pin.sym} 1020 1430 0 0 {name=lMINs lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=lMINb lab=VSS}
