v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} -600 -700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -615 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -590 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -565 0 0 {name=p4 lab=PD}
C {opin.sym} -600 -540 0 0 {name=p5 lab=CLKG}
C {opin.sym} -600 -515 0 0 {name=p6 lab=P1}
C {opin.sym} -600 -490 0 0 {name=p7 lab=P1B}
C {opin.sym} -600 -465 0 0 {name=p8 lab=P1E}
C {opin.sym} -600 -440 0 0 {name=p9 lab=P2}
C {opin.sym} -600 -415 0 0 {name=p10 lab=P2B}
C {opin.sym} -600 -390 0 0 {name=p11 lab=P2E}
C {opin.sym} -600 -365 0 0 {name=p12 lab=P2D}
C {opin.sym} -600 -340 0 0 {name=p13 lab=P2DB}
C {opin.sym} -600 -315 0 0 {name=p14 lab=LATCH}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -600 0 0 {name=xpdb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 -600 0 1 {name=l2 sig_type=std_logic lab=pd_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -600 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -620 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -580 0 0 {name=l4 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 260 -600 0 1 {name=l5 sig_type=std_logic lab=clock_b}
T {PD gates CLK ahead of every fanout} 160 -555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -600 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -600 0 0 {name=l6 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 440 -600 0 1 {name=l7 sig_type=std_logic lab=clock}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 -600 0 0 {name=xclkg VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -600 0 0 {name=l8 sig_type=std_logic lab=clock}
C {lab_pin.sym} 640 -600 0 1 {name=l9 sig_type=std_logic lab=CLKG}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -300 0 0 {name=xn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -320 0 0 {name=l10 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -60 -280 0 0 {name=l11 sig_type=std_logic lab=back2}
C {lab_pin.sym} 60 -300 0 1 {name=l12 sig_type=std_logic lab=early1}
T {phase 1 waits for phase 2 and the DAC drive} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 -300 0 0 {name=xde1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -300 0 0 {name=l13 sig_type=std_logic lab=early1}
C {lab_pin.sym} 340 -300 0 1 {name=l14 sig_type=std_logic lab=early1_late}
T {P1 falls about 0.5 ns after P1E (tt)} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 -300 0 0 {name=xp1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -320 0 0 {name=l15 sig_type=std_logic lab=early1}
C {lab_pin.sym} 540 -280 0 0 {name=l16 sig_type=std_logic lab=early1_late}
C {lab_pin.sym} 660 -300 0 1 {name=l17 sig_type=std_logic lab=phase1_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 -300 0 0 {name=xdn1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 -300 0 0 {name=l18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 940 -300 0 1 {name=l19 sig_type=std_logic lab=back1_a}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 -300 0 0 {name=xdn1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 -300 0 0 {name=l20 sig_type=std_logic lab=back1_a}
C {lab_pin.sym} 1240 -300 0 1 {name=l21 sig_type=std_logic lab=back1}
T {two cells of non-overlap: GSP and GSN are off before P2 rises} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 0 0 0 {name=xn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -40 0 0 {name=l22 sig_type=std_logic lab=clock}
C {lab_pin.sym} -60 0 0 0 {name=l23 sig_type=std_logic lab=back1}
C {lab_pin.sym} -60 40 0 0 {name=l24 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 0 0 1 {name=l25 sig_type=std_logic lab=early2}
T {phase 2 waits for phase 1; PD holds it low} -40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=xde2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l26 sig_type=std_logic lab=early2}
C {lab_pin.sym} 340 0 0 1 {name=l27 sig_type=std_logic lab=early2_late}
T {P2 falls about 0.5 ns after P2E (tt)} 260 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 0 0 0 {name=xp2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -20 0 0 {name=l28 sig_type=std_logic lab=early2}
C {lab_pin.sym} 540 20 0 0 {name=l29 sig_type=std_logic lab=early2_late}
C {lab_pin.sym} 660 0 0 1 {name=l30 sig_type=std_logic lab=phase2_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 300 0 0 {name=xdd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l31 sig_type=std_logic lab=early2}
C {lab_pin.sym} 40 300 0 1 {name=l32 sig_type=std_logic lab=dac_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 300 0 0 {name=xdd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l33 sig_type=std_logic lab=dac_d1}
C {lab_pin.sym} 340 300 0 1 {name=l34 sig_type=std_logic lab=dac_d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 300 0 0 {name=xdd3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 300 0 0 {name=l35 sig_type=std_logic lab=dac_d2}
C {lab_pin.sym} 640 300 0 1 {name=l36 sig_type=std_logic lab=dac_d3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 200 0 0 {name=xdd4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 200 0 0 {name=l37 sig_type=std_logic lab=dac_d3}
C {lab_pin.sym} 940 200 0 1 {name=l38 sig_type=std_logic lab=early2_slow}
T {four cells: P2D rises about 1 ns after the last DWA bit at ss_cold} 860 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 300 0 0 {name=xdac VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 280 0 0 {name=l39 sig_type=std_logic lab=P2}
C {lab_pin.sym} 840 320 0 0 {name=l40 sig_type=std_logic lab=early2_slow}
C {lab_pin.sym} 960 300 0 1 {name=l41 sig_type=std_logic lab=dac_b}
T {falls after P2, so the top plates open first} 860 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 300 0 0 {name=xdor VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 280 0 0 {name=l42 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1140 320 0 0 {name=l43 sig_type=std_logic lab=dac_b}
C {lab_pin.sym} 1260 300 0 1 {name=l44 sig_type=std_logic lab=drive}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 700 0 0 {name=xdn2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 700 0 0 {name=l45 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1240 700 0 1 {name=l46 sig_type=std_logic lab=back2_a}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1500 700 0 0 {name=xdn2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 700 0 0 {name=l47 sig_type=std_logic lab=back2_a}
C {lab_pin.sym} 1540 700 0 1 {name=l48 sig_type=std_logic lab=back2}
T {two cells of non-overlap: GSV and P2D are off before P1 rises} 1460 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 500 0 0 {name=xlatch VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 480 0 0 {name=l49 sig_type=std_logic lab=early1}
C {lab_pin.sym} 840 520 0 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 500 0 1 {name=l51 sig_type=std_logic lab=latch_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 500 0 0 {name=xlatchi VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 500 0 0 {name=l52 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1140 500 0 1 {name=l53 sig_type=std_logic lab=latch_i}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 500 0 0 {name=xbl VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 500 0 0 {name=l54 sig_type=std_logic lab=latch_i}
C {lab_pin.sym} 1740 500 0 1 {name=l55 sig_type=std_logic lab=LATCH}
T {rises as P1E falls, resets the comparators in phase 1} 1660 545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 -400 0 0 {name=xbp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -400 0 0 {name=l56 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1740 -400 0 1 {name=l57 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -330 0 0 {name=xbp1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -330 0 0 {name=l58 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1740 -330 0 1 {name=l59 sig_type=std_logic lab=P1B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -260 0 0 {name=xbp1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -260 0 0 {name=l60 sig_type=std_logic lab=early1}
C {lab_pin.sym} 1740 -260 0 1 {name=l61 sig_type=std_logic lab=P1E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 0 0 0 {name=xbp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 0 0 0 {name=l62 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1740 0 0 1 {name=l63 sig_type=std_logic lab=P2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 70 0 0 {name=xbp2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 70 0 0 {name=l64 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1740 70 0 1 {name=l65 sig_type=std_logic lab=P2B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 140 0 0 {name=xbp2e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 140 0 0 {name=l66 sig_type=std_logic lab=early2}
C {lab_pin.sym} 1740 140 0 1 {name=l67 sig_type=std_logic lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 300 0 0 {name=xbp2d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 300 0 0 {name=l68 sig_type=std_logic lab=dac_b}
C {lab_pin.sym} 1740 300 0 1 {name=l69 sig_type=std_logic lab=P2D}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 370 0 0 {name=xbp2db VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 370 0 0 {name=l70 sig_type=std_logic lab=dac_b}
C {lab_pin.sym} 1740 370 0 1 {name=l71 sig_type=std_logic lab=P2DB}
T {phase routes across the arrays, about 100 um each} 2000 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -350 0 0 {name=CWP1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 -380 3 0 {name=l72 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2000 -320 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -350 0 0 {name=CWP1B model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2100 -380 3 0 {name=l74 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2100 -320 1 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -350 0 0 {name=CWP1E model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2200 -380 3 0 {name=l76 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2200 -320 1 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -350 0 0 {name=CWP2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2300 -380 3 0 {name=l78 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2300 -320 1 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 -350 0 0 {name=CWP2B model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2400 -380 3 0 {name=l80 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2400 -320 1 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -350 0 0 {name=CWP2E model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2500 -380 3 0 {name=l82 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 2500 -320 1 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -350 0 0 {name=CWP2D model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2600 -380 3 0 {name=l84 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2600 -320 1 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -350 0 0 {name=CWP2DB model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2700 -380 3 0 {name=l86 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2700 -320 1 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -350 0 0 {name=CWLATCH model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2800 -380 3 0 {name=l88 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 2800 -320 1 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 -350 0 0 {name=CWCLKG model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2900 -380 3 0 {name=l90 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 2900 -320 1 0 {name=l91 sig_type=std_logic lab=VSS}
