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
C {lab_pin.sym} -40 -600 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 -600 0 1 {name=l16 sig_type=std_logic lab=pd_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -600 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -620 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -580 0 0 {name=l18 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 260 -600 0 1 {name=l19 sig_type=std_logic lab=clock_b}
T {PD gates CLK ahead of every fanout} 160 -555 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -600 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -600 0 0 {name=l20 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 440 -600 0 1 {name=l21 sig_type=std_logic lab=clock}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 -600 0 0 {name=xclkg VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -600 0 0 {name=l22 sig_type=std_logic lab=clock}
C {lab_pin.sym} 640 -600 0 1 {name=l23 sig_type=std_logic lab=CLKG}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -300 0 0 {name=xn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -320 0 0 {name=l24 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -60 -280 0 0 {name=l25 sig_type=std_logic lab=back2}
C {lab_pin.sym} 60 -300 0 1 {name=l26 sig_type=std_logic lab=early1}
T {phase 1 waits for phase 2 to end} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 0 0 0 {name=xn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -40 0 0 {name=l27 sig_type=std_logic lab=clock}
C {lab_pin.sym} -60 0 0 0 {name=l28 sig_type=std_logic lab=back1}
C {lab_pin.sym} -60 40 0 0 {name=l29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 0 0 1 {name=l30 sig_type=std_logic lab=early2}
T {phase 2 waits for phase 1; PD holds it low} -40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -300 0 0 {name=xde1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -300 0 0 {name=l31 sig_type=std_logic lab=early1}
C {lab_pin.sym} 340 -300 0 1 {name=l32 sig_type=std_logic lab=e1_a}
C {sg13g2_pr/rhigh.sym} 450 -240 0 0 {name=Re1 model=rhigh w=0.5e-6 l=3.0e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 450 -270 3 0 {name=l33 sig_type=std_logic lab=e1_a}
C {lab_pin.sym} 450 -210 1 0 {name=l34 sig_type=std_logic lab=e1_r}
T {about 2 ns: late phase 1 falls after P1E} 465 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 -160 0 0 {name=Ce1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -190 3 0 {name=l35 sig_type=std_logic lab=e1_r}
C {lab_pin.sym} 550 -130 1 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 -300 0 0 {name=xde1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 -300 0 0 {name=l37 sig_type=std_logic lab=e1_r}
C {lab_pin.sym} 740 -300 0 1 {name=l38 sig_type=std_logic lab=early1_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -300 0 0 {name=xp1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -320 0 0 {name=l39 sig_type=std_logic lab=early1}
C {lab_pin.sym} 840 -280 0 0 {name=l40 sig_type=std_logic lab=early1_late}
C {lab_pin.sym} 960 -300 0 1 {name=l41 sig_type=std_logic lab=phase1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=xde2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l42 sig_type=std_logic lab=early2}
C {lab_pin.sym} 340 0 0 1 {name=l43 sig_type=std_logic lab=e2_a}
C {sg13g2_pr/rhigh.sym} 450 60 0 0 {name=Re2 model=rhigh w=0.5e-6 l=3.0e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 450 30 3 0 {name=l44 sig_type=std_logic lab=e2_a}
C {lab_pin.sym} 450 90 1 0 {name=l45 sig_type=std_logic lab=e2_r}
T {about 2 ns: late phase 2 falls after P2E} 465 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 140 0 0 {name=Ce2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 110 3 0 {name=l46 sig_type=std_logic lab=e2_r}
C {lab_pin.sym} 550 170 1 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=xde2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l48 sig_type=std_logic lab=e2_r}
C {lab_pin.sym} 740 0 0 1 {name=l49 sig_type=std_logic lab=early2_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 0 0 0 {name=xp2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -20 0 0 {name=l50 sig_type=std_logic lab=early2}
C {lab_pin.sym} 840 20 0 0 {name=l51 sig_type=std_logic lab=early2_late}
C {lab_pin.sym} 960 0 0 1 {name=l52 sig_type=std_logic lab=phase2_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -200 0 0 {name=xdn1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 -200 0 0 {name=l53 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1140 -200 0 1 {name=l54 sig_type=std_logic lab=n1_a}
C {sg13g2_pr/rhigh.sym} 1250 -140 0 0 {name=Rn1 model=rhigh w=0.5e-6 l=15.0e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1250 -170 3 0 {name=l55 sig_type=std_logic lab=n1_a}
C {lab_pin.sym} 1250 -110 1 0 {name=l56 sig_type=std_logic lab=n1_r}
T {about 6 ns of non-overlap, tracks the RC at every corner} 1265 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -60 0 0 {name=Cn1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -90 3 0 {name=l57 sig_type=std_logic lab=n1_r}
C {lab_pin.sym} 1350 -30 1 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -200 0 0 {name=xdn1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -200 0 0 {name=l59 sig_type=std_logic lab=n1_r}
C {lab_pin.sym} 1540 -200 0 1 {name=l60 sig_type=std_logic lab=back1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=xdn2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 100 0 0 {name=l61 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1140 100 0 1 {name=l62 sig_type=std_logic lab=n2_a}
C {sg13g2_pr/rhigh.sym} 1250 160 0 0 {name=Rn2 model=rhigh w=0.5e-6 l=15.0e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1250 130 3 0 {name=l63 sig_type=std_logic lab=n2_a}
C {lab_pin.sym} 1250 190 1 0 {name=l64 sig_type=std_logic lab=n2_r}
T {the same for the other edge} 1265 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 240 0 0 {name=Cn2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 210 3 0 {name=l65 sig_type=std_logic lab=n2_r}
C {lab_pin.sym} 1350 270 1 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 100 0 0 {name=xdn2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 100 0 0 {name=l67 sig_type=std_logic lab=n2_r}
C {lab_pin.sym} 1540 100 0 1 {name=l68 sig_type=std_logic lab=back2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 -400 0 0 {name=xbp1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -400 0 0 {name=l69 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1740 -400 0 1 {name=l70 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -330 0 0 {name=xbp1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -330 0 0 {name=l71 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 1740 -330 0 1 {name=l72 sig_type=std_logic lab=P1B}
T {complement from the same node} 1660 -285 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 -260 0 0 {name=xbp1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 -260 0 0 {name=l73 sig_type=std_logic lab=early1}
C {lab_pin.sym} 1740 -260 0 1 {name=l74 sig_type=std_logic lab=P1E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 0 0 0 {name=xbp2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 0 0 0 {name=l75 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1740 0 0 1 {name=l76 sig_type=std_logic lab=P2}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 70 0 0 {name=xbp2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 70 0 0 {name=l77 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1740 70 0 1 {name=l78 sig_type=std_logic lab=P2B}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 140 0 0 {name=xbp2e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 140 0 0 {name=l79 sig_type=std_logic lab=early2}
C {lab_pin.sym} 1740 140 0 1 {name=l80 sig_type=std_logic lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 300 0 0 {name=xdda VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 300 0 0 {name=l81 sig_type=std_logic lab=early2}
C {lab_pin.sym} 340 300 0 1 {name=l82 sig_type=std_logic lab=d_a}
C {sg13g2_pr/rhigh.sym} 450 360 0 0 {name=Rd model=rhigh w=0.5e-6 l=18.0e-6 m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 450 330 3 0 {name=l83 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 450 390 1 0 {name=l84 sig_type=std_logic lab=d_r}
T {about 9 ns after P2 rises, 15 ns after P1 falls} 465 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 440 0 0 {name=Cd model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 410 3 0 {name=l85 sig_type=std_logic lab=d_r}
C {lab_pin.sym} 550 470 1 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 300 0 0 {name=xddb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 300 0 0 {name=l87 sig_type=std_logic lab=d_r}
C {lab_pin.sym} 740 300 0 1 {name=l88 sig_type=std_logic lab=early2_slow}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 300 0 0 {name=xdac VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 280 0 0 {name=l89 sig_type=std_logic lab=P2}
C {lab_pin.sym} 840 320 0 0 {name=l90 sig_type=std_logic lab=early2_slow}
C {lab_pin.sym} 960 300 0 1 {name=l91 sig_type=std_logic lab=dac_b}
T {falls after P2, so the top plates open first} 860 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 300 0 0 {name=xbp2d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 300 0 0 {name=l92 sig_type=std_logic lab=dac_b}
C {lab_pin.sym} 1740 300 0 1 {name=l93 sig_type=std_logic lab=P2D}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 370 0 0 {name=xbp2db VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 370 0 0 {name=l94 sig_type=std_logic lab=dac_b}
C {lab_pin.sym} 1740 370 0 1 {name=l95 sig_type=std_logic lab=P2DB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 500 0 0 {name=xlatch VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 480 0 0 {name=l96 sig_type=std_logic lab=early1}
C {lab_pin.sym} 840 520 0 0 {name=l97 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 500 0 1 {name=l98 sig_type=std_logic lab=latch_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 500 0 0 {name=xlatchi VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 500 0 0 {name=l99 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1140 500 0 1 {name=l100 sig_type=std_logic lab=latch_i}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1700 500 0 0 {name=xbl VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 500 0 0 {name=l101 sig_type=std_logic lab=latch_i}
C {lab_pin.sym} 1740 500 0 1 {name=l102 sig_type=std_logic lab=LATCH}
T {rises as P1E falls, resets the comparators in phase 1} 1660 545 0 0 0.2 0.2 {}
