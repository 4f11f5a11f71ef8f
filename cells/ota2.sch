v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PDB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {power-down inverter} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNDI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {power-down inverter} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {IB diode, sinks 2 uA into the bias block} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {tail 8 uA, same unit as the IB diode} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M1P l=0.6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=AP}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=TAIL}
T {input pair: gm/Id near 18, large area against flicker noise and offset} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M1N l=0.6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=AN}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=TAIL}
T {input pair: gm/Id near 18, large area against flicker noise and offset} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MDP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=AP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=AP}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
T {diode load, sets the first-stage common mode} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MXP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=AP}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=AN}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
T {cross load equal to the diode: DM load is gds alone, CM load is two diodes} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=AN}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=AN}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {diode load, sets the first-stage common mode} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MXN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=AN}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=AP}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
T {cross load equal to the diode: DM load is gds alone, CM load is two diodes} 340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6P l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=AP}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
T {second stage: mirrors the first-stage load} 740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M7P l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=CMG}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {CMFB-controlled load, same unit as the IB diode} 1140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M6N l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=AN}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=VSS}
T {second stage: mirrors the first-stage load} 1540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M7N l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l54 lab=CMG}
C {lab_pin.sym} 2020 430 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 2020 400 0 0 {name=l56 lab=VDD}
T {CMFB-controlled load, same unit as the IB diode} 1940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 400 0 0 {name=RZP w=1e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l57 lab=AP}
C {lab_pin.sym} 2400 430 0 0 {name=l58 lab=ZP}
T {nulling resistor of rhigh, tracks 1/gm of the second stage} 2340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CCP model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l59 lab=ZP}
C {lab_pin.sym} 2800 430 0 0 {name=l60 lab=OUTP}
T {Miller capacitor sets the GBW} 2740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RZN w=1e-6 l=6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l61 lab=AN}
C {lab_pin.sym} 0 830 0 0 {name=l62 lab=ZN}
T {nulling resistor of rhigh, tracks 1/gm of the second stage} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CCN model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l63 lab=ZN}
C {lab_pin.sym} 400 830 0 0 {name=l64 lab=OUTN}
T {Miller capacitor sets the GBW} 340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CFP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l65 lab=CMS}
C {lab_pin.sym} 800 830 0 0 {name=l66 lab=OUTP}
T {CMFB sense capacitor} 740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CSP model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l67 lab=SBP}
C {lab_pin.sym} 1200 830 0 0 {name=l68 lab=SAP}
T {CMFB refresh capacitor} 1140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MSA1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l69 lab=SAP}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=P1}
C {lab_pin.sym} 1620 830 0 0 {name=l71 lab=VCMI}
C {lab_pin.sym} 1620 800 0 0 {name=l72 lab=VSS}
T {NMOS switch near VCMI} 1540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MSA2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l73 lab=SAP}
C {lab_pin.sym} 1980 800 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 2020 830 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 2020 800 0 0 {name=l76 lab=VSS}
T {NMOS switch near VCMI} 1940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MSB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l77 lab=SBP}
C {lab_pin.sym} 2380 800 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 2420 830 0 0 {name=l79 lab=IB}
C {lab_pin.sym} 2420 800 0 0 {name=l80 lab=VSS}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 2340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MSB1PP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l81 lab=SBP}
C {lab_pin.sym} 2780 800 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 2820 830 0 0 {name=l83 lab=IB}
C {lab_pin.sym} 2820 800 0 0 {name=l84 lab=VDD}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 2740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 lab=SBP}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=CMS}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=VSS}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSB2PP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=SBP}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=P2B}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=CMS}
C {lab_pin.sym} 420 1200 0 0 {name=l92 lab=VDD}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CFN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l93 lab=CMS}
C {lab_pin.sym} 800 1230 0 0 {name=l94 lab=OUTN}
T {CMFB sense capacitor} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CSN model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l95 lab=SBN}
C {lab_pin.sym} 1200 1230 0 0 {name=l96 lab=SAN}
T {CMFB refresh capacitor} 1140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l97 lab=SAN}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 lab=P1}
C {lab_pin.sym} 1620 1230 0 0 {name=l99 lab=VCMI}
C {lab_pin.sym} 1620 1200 0 0 {name=l100 lab=VSS}
T {NMOS switch near VCMI} 1540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MSA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l101 lab=SAN}
C {lab_pin.sym} 1980 1200 0 0 {name=l102 lab=P2}
C {lab_pin.sym} 2020 1230 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 2020 1200 0 0 {name=l104 lab=VSS}
T {NMOS switch near VCMI} 1940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l105 lab=SBN}
C {lab_pin.sym} 2380 1200 0 0 {name=l106 lab=P1}
C {lab_pin.sym} 2420 1230 0 0 {name=l107 lab=IB}
C {lab_pin.sym} 2420 1200 0 0 {name=l108 lab=VSS}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 2340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MSB1PN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l109 lab=SBN}
C {lab_pin.sym} 2780 1200 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 2820 1230 0 0 {name=l111 lab=IB}
C {lab_pin.sym} 2820 1200 0 0 {name=l112 lab=VDD}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 2740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l113 lab=SBN}
C {lab_pin.sym} -20 1600 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 20 1630 0 0 {name=l115 lab=CMS}
C {lab_pin.sym} 20 1600 0 0 {name=l116 lab=VSS}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} -60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MSB2PN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l117 lab=SBN}
C {lab_pin.sym} 380 1600 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 420 1630 0 0 {name=l119 lab=CMS}
C {lab_pin.sym} 420 1600 0 0 {name=l120 lab=VDD}
T {transmission gate near VDD - 0.5 V, 0.6 um wide to pass it at ss_cold} 340 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPIB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l122 lab=PDB}
C {lab_pin.sym} 820 1630 0 0 {name=l123 lab=IB}
C {lab_pin.sym} 820 1600 0 0 {name=l124 lab=VDD}
T {parks IB at VDD} 740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPCM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l126 lab=PDB}
C {lab_pin.sym} 1220 1630 0 0 {name=l127 lab=CMG}
C {lab_pin.sym} 1220 1600 0 0 {name=l128 lab=VDD}
T {parks the CMFB gate at VDD} 1140 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MPAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l129 lab=AP}
C {lab_pin.sym} 1580 1600 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 1620 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l132 lab=VSS}
T {parks the second-stage gate} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MPAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l133 lab=AN}
C {lab_pin.sym} 1980 1600 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 2020 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1600 0 0 {name=l136 lab=VSS}
T {parks the second-stage gate} 1940 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MPOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 2380 1600 0 0 {name=l138 lab=PD}
C {lab_pin.sym} 2420 1630 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2420 1600 0 0 {name=l140 lab=VSS}
T {parks the output at VSS} 2340 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MPON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l141 lab=OUTN}
C {lab_pin.sym} 2780 1600 0 0 {name=l142 lab=PD}
C {lab_pin.sym} 2820 1630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2820 1600 0 0 {name=l144 lab=VSS}
T {parks the output at VSS} 2740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 0 2030 0 0 {name=l146 lab=VSS}
T {estimated output wire} -60 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2000 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=l147 lab=OUTN}
C {lab_pin.sym} 400 2030 0 0 {name=l148 lab=VSS}
T {estimated output wire} 340 2070 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VCMI}
C {ipin.sym} -400 360 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 480 0 0 {name=p13 lab=P2B}
C {opin.sym} -400 520 0 0 {name=p14 lab=CMS}
C {ipin.sym} -400 560 0 0 {name=p15 lab=CMG}
