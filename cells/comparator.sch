v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=LATCH}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=SIGP}
C {ipin.sym} -300 -360 0 0 {name=p5 lab=SIGN}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=THP}
C {ipin.sym} -300 -440 0 0 {name=p7 lab=THN}
C {opin.sym} -300 -480 0 0 {name=p8 lab=Q}
C {opin.sym} -300 -520 0 0 {name=p9 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=LATCHB}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=LATCH}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=VDD}
T {clock inverter: drives the tail and four resets} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=LATCHB}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=LATCH}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=LATCHB}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l21 lab=VDD}
T {tail: decision within 2 ns} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSP l=0.6u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=AMPP}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=VDD}
T {latch pair: 2.6 mV pair sigma, divided by the preamplifier gain} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSN l=0.6u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=AMPN}
C {lab_pin.sym} 820 -30 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MLA l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l38 lab=OA}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=OB}
C {lab_pin.sym} 1420 -30 0 0 {name=l40 lab=DA}
C {lab_pin.sym} 1420 0 0 0 {name=l41 lab=VDD}
T {cross PMOS: 0.8 um2 keeps the latch offset small behind the pair gain} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MLB l=0.4u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l42 lab=OB}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=OA}
C {lab_pin.sym} 20 170 0 0 {name=l44 lab=DB}
C {lab_pin.sym} 20 200 0 0 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNA l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l46 lab=OA}
C {lab_pin.sym} 180 200 0 0 {name=l47 lab=OB}
C {lab_pin.sym} 220 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l49 lab=VSS}
T {cross NMOS: 0.75 um2, NMOS mismatch is twice that of PMOS} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNB l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=OB}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=OA}
C {lab_pin.sym} 420 230 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 580 200 0 0 {name=l55 lab=LATCHB}
C {lab_pin.sym} 620 230 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l57 lab=VSS}
T {reset: minimum size, grounds every node within 1 ns} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l58 lab=OB}
C {lab_pin.sym} 780 200 0 0 {name=l59 lab=LATCHB}
C {lab_pin.sym} 820 230 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l62 lab=DA}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=LATCHB}
C {lab_pin.sym} 1020 230 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MRDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l66 lab=DB}
C {lab_pin.sym} 1180 200 0 0 {name=l67 lab=LATCHB}
C {lab_pin.sym} 1220 230 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=NORA}
C {lab_pin.sym} 1380 200 0 0 {name=l71 lab=OA}
C {lab_pin.sym} 1420 170 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l73 lab=VDD}
T {NOR latch: holds the decision while the StrongARM outputs are reset low} 1340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l74 lab=QI}
C {lab_pin.sym} -20 400 0 0 {name=l75 lab=QBI}
C {lab_pin.sym} 20 370 0 0 {name=l76 lab=NORA}
C {lab_pin.sym} 20 400 0 0 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l78 lab=QI}
C {lab_pin.sym} 180 400 0 0 {name=l79 lab=OA}
C {lab_pin.sym} 220 430 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l82 lab=QI}
C {lab_pin.sym} 380 400 0 0 {name=l83 lab=QBI}
C {lab_pin.sym} 420 430 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l86 lab=NORB}
C {lab_pin.sym} 580 400 0 0 {name=l87 lab=OB}
C {lab_pin.sym} 620 370 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l90 lab=QBI}
C {lab_pin.sym} 780 400 0 0 {name=l91 lab=QI}
C {lab_pin.sym} 820 370 0 0 {name=l92 lab=NORB}
C {lab_pin.sym} 820 400 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l94 lab=QBI}
C {lab_pin.sym} 980 400 0 0 {name=l95 lab=OB}
C {lab_pin.sym} 1020 430 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l98 lab=QBI}
C {lab_pin.sym} 1180 400 0 0 {name=l99 lab=QI}
C {lab_pin.sym} 1220 430 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MOPQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 1380 400 0 0 {name=l103 lab=QBI}
C {lab_pin.sym} 1420 370 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l105 lab=VDD}
T {output inverters: keep the latch loads equal and drive the logic} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MONQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l106 lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l107 lab=QBI}
C {lab_pin.sym} 20 630 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MOPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l110 lab=QB}
C {lab_pin.sym} 180 600 0 0 {name=l111 lab=QI}
C {lab_pin.sym} 220 570 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MONB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 380 600 0 0 {name=l115 lab=QI}
C {lab_pin.sym} 420 630 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CWDA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l118 lab=DA}
C {lab_pin.sym} 600 630 0 0 {name=l119 lab=VSS}
T {estimated wire load} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CWDB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l120 lab=DB}
C {lab_pin.sym} 800 630 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CWOA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l122 lab=OA}
C {lab_pin.sym} 1000 630 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWOB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l124 lab=OB}
C {lab_pin.sym} 1200 630 0 0 {name=l125 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CWT model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l126 lab=TAIL}
C {lab_pin.sym} 1400 630 0 0 {name=l127 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p901 lab=PD}
C {ipin.sym} -200 -440 0 0 {name=p902 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l902 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1580 600 0 0 {name=l903 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 630 0 1 {name=l904 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l905 sig_type=std_logic lab=VSS}
T {power-down clears the latch, so its state is never metastable} 1640 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CWQI model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=lwqia lab=QI}
C {lab_pin.sym} 1800 630 0 0 {name=lwqib lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CWQBI model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=lwqbia lab=QBI}
C {lab_pin.sym} 2000 630 0 0 {name=lwqbib lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 600 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=lwqa lab=Q}
C {lab_pin.sym} 2200 630 0 0 {name=lwqb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=CWQB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=lwqba lab=QB}
C {lab_pin.sym} 2400 630 0 0 {name=lwqbb lab=VSS}
T {latch and output stubs, so that no node of the regenerative loop is left at junction capacitance alone} 1800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RLP w=0.5e-6 l=147e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=lRLPa lab=AMPP}
C {lab_pin.sym} 1200 -370 0 0 {name=lRLPb lab=VSS}
T {load: 0.4 MOhm rhigh, gain of a few from the weak-inversion pairs, output common mode below the latch pair} 1140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -400 0 0 {name=RLN w=0.5e-6 l=147e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=lRLNa lab=AMPN}
C {lab_pin.sym} 1400 -370 0 0 {name=lRLNb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=CWAP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=lCWAPa lab=AMPP}
C {lab_pin.sym} 1600 -370 0 0 {name=lCWAPb lab=VSS}
T {estimated wire load} 1540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -400 0 0 {name=CWAN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=lCWANa lab=AMPN}
C {lab_pin.sym} 1800 -370 0 0 {name=lCWANb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MBA l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=lMBSd lab=SRCA}
C {lab_pin.sym} -20 -800 0 0 {name=lMBSg lab=VBP}
C {lab_pin.sym} 20 -830 0 0 {name=lMBSs lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=lMBSb lab=VDD}
T {preamplifier tails: 3 um2 in strong inversion, mirrors of the bias diode} -60 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MBB l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {name=lMBTd lab=SRCB}
C {lab_pin.sym} 180 -800 0 0 {name=lMBTg lab=VBP}
C {lab_pin.sym} 220 -830 0 0 {name=lMBTs lab=VDD}
C {lab_pin.sym} 220 -800 0 0 {name=lMBTb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MASP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {name=lMASPd lab=AMPN}
C {lab_pin.sym} 380 -800 0 0 {name=lMASPg lab=SIGP}
C {lab_pin.sym} 420 -830 0 0 {name=lMASPs lab=SRCA}
C {lab_pin.sym} 420 -800 0 0 {name=lMASPb lab=VDD}
T {input pairs: 4 um2 a device for 1.1 mV Vt sigma, each a summer node against the threshold node of the same side, so a pair is near balance at every threshold} 340 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MASN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=lMASNd lab=AMPP}
C {lab_pin.sym} 580 -800 0 0 {name=lMASNg lab=SIGN}
C {lab_pin.sym} 620 -830 0 0 {name=lMASNs lab=SRCB}
C {lab_pin.sym} 620 -800 0 0 {name=lMASNb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MATP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -770 0 0 {name=lMATPd lab=AMPP}
C {lab_pin.sym} 780 -800 0 0 {name=lMATPg lab=THP}
C {lab_pin.sym} 820 -830 0 0 {name=lMATPs lab=SRCA}
C {lab_pin.sym} 820 -800 0 0 {name=lMATPb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MATN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 0 {name=lMATNd lab=AMPN}
C {lab_pin.sym} 980 -800 0 0 {name=lMATNg lab=THN}
C {lab_pin.sym} 1020 -830 0 0 {name=lMATNs lab=SRCB}
C {lab_pin.sym} 1020 -800 0 0 {name=lMATNb lab=VDD}
