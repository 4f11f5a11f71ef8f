v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped switch gate driver} -200 -420 0 0 0.2 0.2 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=IN}
C {ipin.sym} -200 -270 0 0 {name=p4 lab=PHI}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=PHIB}
C {opin.sym} -200 -210 0 0 {name=p6 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {discharge bottom plate, 1u for 1 ns} 40 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -170 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 -200 0 1 {name=l14 sig_type=std_logic lab=T}
T {recharge top plate to VDD, off once GATE is above VDD, well on T} 40 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 3 0 {name=l15 sig_type=std_logic lab=T}
C {lab_pin.sym} 200 30 1 0 {name=l16 sig_type=std_logic lab=B}
T {boost capacitor 290 fF, about 2.5 times the drawn gate net with its switches} 215 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=T}
T {top plate to GATE, 2u charges 40 fF in under 1 ns} 440 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bottom plate follows IN, boosted gate} 440 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l26 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 720 -170 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {holds MTOP off in the off phase} 740 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MXS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 200 0 0 {name=l30 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 720 230 0 1 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 720 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {pulls X to the bottom plate at turn-on} 740 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeps X on the bottom plate at high IN} 940 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1080 -100 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -70 0 1 {name=l39 sig_type=std_logic lab=NOFF}
C {lab_pin.sym} 1120 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {cascode: no device sees VDD plus IN} 1140 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MOFFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l41 sig_type=std_logic lab=NOFF}
C {lab_pin.sym} 1080 100 0 0 {name=l42 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 1120 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {gate discharge in 1 ns} 1140 135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CPB model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 -30 3 0 {name=l45 sig_type=std_logic lab=B}
C {lab_pin.sym} 1300 30 1 0 {name=l46 sig_type=std_logic lab=VSS}
T {bottom plate and wire} 1315 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CPG model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 3 0 {name=l47 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1400 30 1 0 {name=l48 sig_type=std_logic lab=VSS}
T {gate route to the switches} 1415 -10 0 0 0.2 0.2 {}
