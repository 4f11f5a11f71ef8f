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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VC}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {core unit: 1 uA, weak inversion, so gm tracks 1/R} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC1 l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VC}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {self-cascode, W/L 8 times MN1, holds MN1 drain near 70 mV} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=N2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {K = 8 for n Ut ln K = 70 mV} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MC2 l=1u w=40u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VC}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {self-cascode as MC1 times 8, MN2 drain no longer follows VDD} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RB w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=NR}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=VSS}
T {70 kOhm sets 1 uA} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP1 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=VC}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=VDD}
T {core mirror, long L against VDD} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=VDD}
T {core mirror, long L against VDD} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MSE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 420 430 0 0 {name=l37 lab=SW}
C {lab_pin.sym} 420 400 0 0 {name=l38 lab=VDD}
T {disables the start-up in power-down} 340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MSW l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l39 lab=SW}
C {lab_pin.sym} 780 400 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 820 430 0 0 {name=l41 lab=ST}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=VDD}
T {weak pull-up, about 0.15 uA} 740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MSD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l43 lab=ST}
C {lab_pin.sym} 1180 400 0 0 {name=l44 lab=VC}
C {lab_pin.sym} 1220 430 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l46 lab=VSS}
T {sinks 1 uA once the core runs} 1140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1580 400 0 0 {name=l48 lab=ST}
C {lab_pin.sym} 1620 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l50 lab=VSS}
T {kicks the PMOS mirror on} 1540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l51 lab=ST}
C {lab_pin.sym} 1980 400 0 0 {name=l52 lab=PD}
C {lab_pin.sym} 2020 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l54 lab=VSS}
T {holds the start-up off} 1940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 2380 400 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 2420 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2420 400 0 0 {name=l58 lab=VSS}
T {parks VC at VSS} 2340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=l60 lab=PDB}
C {lab_pin.sym} 2820 430 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 2820 400 0 0 {name=l62 lab=VDD}
T {parks VBP at VDD} 2740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MO1 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l63 lab=NO1}
C {lab_pin.sym} -20 800 0 0 {name=l64 lab=VC}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l66 lab=VSS}
T {sinks 4 uA from ota1} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MCO1 l=1u w=40u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l67 lab=IBOTA1}
C {lab_pin.sym} 380 800 0 0 {name=l68 lab=VC}
C {lab_pin.sym} 420 830 0 0 {name=l69 lab=NO1}
C {lab_pin.sym} 420 800 0 0 {name=l70 lab=VSS}
T {cascode as MC1} 340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MO2 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l71 lab=NO2}
C {lab_pin.sym} 780 800 0 0 {name=l72 lab=VC}
C {lab_pin.sym} 820 830 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=VSS}
T {sinks 2 uA from ota2} 740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCO2 l=1u w=40u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l75 lab=IBOTA2}
C {lab_pin.sym} 1180 800 0 0 {name=l76 lab=VC}
C {lab_pin.sym} 1220 830 0 0 {name=l77 lab=NO2}
C {lab_pin.sym} 1220 800 0 0 {name=l78 lab=VSS}
T {cascode as MC1} 1140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MV l=6u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 1620 830 0 0 {name=l81 lab=VCMI}
C {lab_pin.sym} 1620 800 0 0 {name=l82 lab=VDD}
T {4 uA into RV} 1540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 800 0 0 {name=RV w=0.5e-6 l=26e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l83 lab=VCMI}
C {lab_pin.sym} 2000 830 0 0 {name=l84 lab=VSS}
T {75 kOhm for 0.3 V, matched to RB} 1940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l85 lab=VCMI}
C {lab_pin.sym} 2400 830 0 0 {name=l86 lab=VSS}
T {2 pF decoupling for the switch charge} 2340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MR l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2780 800 0 0 {name=l88 lab=RH}
C {lab_pin.sym} 2820 830 0 0 {name=l89 lab=RH}
C {lab_pin.sym} 2820 800 0 0 {name=l90 lab=VDD}
T {replica of the OTA bias diode} 2740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RM w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l91 lab=RH}
C {lab_pin.sym} 0 1230 0 0 {name=l92 lab=RL}
T {headroom margin, I R tracks the bias} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MRS l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l93 lab=RL}
C {lab_pin.sym} 380 1200 0 0 {name=l94 lab=VC}
C {lab_pin.sym} 420 1230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l96 lab=VSS}
T {replica sink, one core unit, no cascode} 340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MRC l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=RH}
C {lab_pin.sym} 820 1230 0 0 {name=l99 lab=DET}
C {lab_pin.sym} 820 1200 0 0 {name=l100 lab=VDD}
T {copies the replica current} 740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MCD l=1u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 lab=DET}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 lab=VC}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 lab=NDS}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=VSS}
T {cascode as MC1} 1140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MDS l=2u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l105 lab=NDS}
C {lab_pin.sym} 1580 1200 0 0 {name=l106 lab=VC}
C {lab_pin.sym} 1620 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l108 lab=VSS}
T {trips when the replica carries 80 % of one unit} 1540 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1200 0 0 {name=XI0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1960 1200 0 0 {name=l109 lab=DET}
C {lab_pin.sym} 2040 1200 0 0 {name=l110 lab=DETB}
T {headroom good, low active} 1940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MK l=5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2380 1200 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 2420 1230 0 0 {name=l113 lab=KS}
C {lab_pin.sym} 2420 1200 0 0 {name=l114 lab=VDD}
T {0.14 uA charges CK, about 1 us at ff_hot} 2340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MKS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l115 lab=KS}
C {lab_pin.sym} 2780 1200 0 0 {name=l116 lab=DETB}
C {lab_pin.sym} 2820 1230 0 0 {name=l117 lab=OKC}
C {lab_pin.sym} 2820 1200 0 0 {name=l118 lab=VDD}
T {charges only with headroom} 2740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MKD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l119 lab=OKC}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=DETB}
C {lab_pin.sym} 20 1630 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l122 lab=VSS}
T {restarts the delay on a supply dip} -60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CK model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l123 lab=OKC}
C {lab_pin.sym} 400 1630 0 0 {name=l124 lab=VSS}
T {0.49 pF: BIAS_OK after the core current settles at ff_hot, within 20 clocks of PD at ss_cold} 340 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MKR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l125 lab=OKC}
C {lab_pin.sym} 780 1600 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 820 1630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l128 lab=VSS}
T {clears the delay in power-down} 740 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1600 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 1600 0 0 {name=l129 lab=OKC}
C {lab_pin.sym} 1240 1600 0 0 {name=l130 lab=OKB}
T {buffer} 1140 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1600 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 1600 0 0 {name=l131 lab=OKB}
C {lab_pin.sym} 1640 1600 0 0 {name=l132 lab=BIAS_OK}
T {buffer} 1540 1670 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {opin.sym} -400 120 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IBOTA1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBOTA2}
C {opin.sym} -400 240 0 0 {name=p7 lab=BIAS_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MDC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l133 lab=DET}
C {lab_pin.sym} 1980 1600 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 2020 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1600 0 0 {name=l136 lab=VSS}
T {holds DET low in power-down; leakage alone let it drift into the inverter's conducting band at 85 C} 1940 1670 0 0 0.2 0.2 {}
