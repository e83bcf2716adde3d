v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -160 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=VC}
C {ipin.sym} -200 -40 0 0 {name=p6 lab=VCP}
C {ipin.sym} -200 20 0 0 {name=p7 lab=VBN}
C {ipin.sym} -200 80 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 140 0 0 {name=p9 lab=B0}
C {ipin.sym} -200 200 0 0 {name=p10 lab=B1}
C {ipin.sym} -200 260 0 0 {name=p11 lab=B2}
C {sym/pfet.sym} 200 -200 0 0 {name=M1 model=pmos_lvt nfin=36 l=200n}
T {36 fins: spacing mismatch; 200n sets the delay} 240 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=VCP}
C {lab_pin.sym} 220 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=PS1}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sym/pfet.sym} 500 -200 0 0 {name=M2 model=pmos_lvt nfin=8 l=400n}
T {floor, gate at VSS: bounds the slow end} 540 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -200 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 520 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l7 lab=PS1}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=VDD}
C {sym/pfet.sym} 200 -80 0 0 {name=M3 model=pmos_lvt nfin=12 l=20n}
T {12 fins: mismatch, light next-stage load} 240 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -80 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 220 -110 0 0 {name=l10 lab=PS1}
C {lab_pin.sym} 220 -50 0 0 {name=l11 lab=X}
C {lab_pin.sym} 220 -80 0 0 {name=l12 lab=VDD}
C {sym/nfet.sym} 200 80 0 0 {name=M4 model=nmos_lvt nfin=12 l=20n}
T {12 fins: mismatch, light next-stage load} 240 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 80 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 220 50 0 0 {name=l14 lab=X}
C {lab_pin.sym} 220 110 0 0 {name=l15 lab=NS1}
C {lab_pin.sym} 220 80 0 0 {name=l16 lab=VSS}
C {sym/nfet.sym} 200 200 0 0 {name=M5 model=nmos_lvt nfin=36 l=200n}
T {36 fins: spacing mismatch; 200n sets the delay} 240 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=VC}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=NS1}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
C {sym/nfet.sym} 500 200 0 0 {name=M6 model=nmos_lvt nfin=8 l=400n}
T {floor, gate at VDD: bounds the slow end} 540 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 520 170 0 0 {name=l22 lab=NS1}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
C {sym/cap.sym} 800 80 0 0 {name=C12 value=\{0.68f*cscale\}}
T {fixed load: band 0 near 600 ps at ss and 105 C} 840 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 50 0 0 {name=l25 lab=X}
C {lab_pin.sym} 800 110 0 0 {name=l26 lab=VSS}
C {sym/cap.sym} 200 400 0 0 {name=C13 value=\{0.66f*cscale\}}
T {band step: first step 1.21 at ss and 105 C, about a fifth} 240 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 370 0 0 {name=l29 lab=X}
C {lab_pin.sym} 200 430 0 0 {name=l30 lab=SW10}
C {sym/nfet.sym} 200 540 0 0 {name=M9 model=nmos_lvt nfin=6 l=20n}
T {switch R well under the load} 240 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 540 0 0 {name=l33 lab=B0}
C {lab_pin.sym} 220 510 0 0 {name=l34 lab=SW10}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l36 lab=VSS}
C {sym/cap.sym} 200 660 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 200 630 0 0 {name=l37 lab=SW10}
C {lab_pin.sym} 200 690 0 0 {name=l38 lab=VSS}
C {sym/cap.sym} 400 400 0 0 {name=C14 value=\{1.32f*cscale\}}
T {2x bit 0} 440 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 370 0 0 {name=l39 lab=X}
C {lab_pin.sym} 400 430 0 0 {name=l40 lab=SW11}
C {sym/nfet.sym} 400 540 0 0 {name=M11 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 380 540 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 420 510 0 0 {name=l44 lab=SW11}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 420 540 0 0 {name=l46 lab=VSS}
C {sym/cap.sym} 400 660 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 400 630 0 0 {name=l47 lab=SW11}
C {lab_pin.sym} 400 690 0 0 {name=l48 lab=VSS}
C {sym/cap.sym} 600 400 0 0 {name=C15 value=\{2.64f*cscale\}}
T {4x bit 0} 640 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 370 0 0 {name=l49 lab=X}
C {lab_pin.sym} 600 430 0 0 {name=l50 lab=SW12}
C {sym/nfet.sym} 600 540 0 0 {name=M13 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 580 540 0 0 {name=l53 lab=B2}
C {lab_pin.sym} 620 510 0 0 {name=l54 lab=SW12}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 540 0 0 {name=l56 lab=VSS}
C {sym/cap.sym} 600 660 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 630 0 0 {name=l57 lab=SW12}
C {lab_pin.sym} 600 690 0 0 {name=l58 lab=VSS}
C {sym/cap.sym} 1100 -100 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1100 -130 0 0 {name=l59 lab=PS1}
C {lab_pin.sym} 1100 -70 0 0 {name=l60 lab=VSS}
C {sym/cap.sym} 1100 100 0 0 {name=C5 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1100 70 0 0 {name=l61 lab=NS1}
C {lab_pin.sym} 1100 130 0 0 {name=l62 lab=VSS}
C {sym/pfet.sym} 1500 -200 0 0 {name=M14 model=pmos_lvt nfin=36 l=200n}
T {36 fins: spacing mismatch; 200n sets the delay} 1540 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 -200 0 0 {name=l63 lab=VCP}
C {lab_pin.sym} 1520 -230 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1520 -170 0 0 {name=l65 lab=PS2}
C {lab_pin.sym} 1520 -200 0 0 {name=l66 lab=VDD}
C {sym/pfet.sym} 1800 -200 0 0 {name=M15 model=pmos_lvt nfin=8 l=400n}
T {floor, gate at VSS: bounds the slow end} 1840 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 -200 0 0 {name=l67 lab=VBP}
C {lab_pin.sym} 1820 -230 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1820 -170 0 0 {name=l69 lab=PS2}
C {lab_pin.sym} 1820 -200 0 0 {name=l70 lab=VDD}
C {sym/pfet.sym} 1500 -80 0 0 {name=M16 model=pmos_lvt nfin=12 l=20n}
T {12 fins: mismatch, light next-stage load} 1540 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 -80 0 0 {name=l71 lab=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l72 lab=PS2}
C {lab_pin.sym} 1520 -50 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 1520 -80 0 0 {name=l74 lab=VDD}
C {sym/nfet.sym} 1500 80 0 0 {name=M17 model=nmos_lvt nfin=12 l=20n}
T {12 fins: mismatch, light next-stage load} 1540 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 80 0 0 {name=l75 lab=X}
C {lab_pin.sym} 1520 50 0 0 {name=l76 lab=OUT}
C {lab_pin.sym} 1520 110 0 0 {name=l77 lab=NS2}
C {lab_pin.sym} 1520 80 0 0 {name=l78 lab=VSS}
C {sym/nfet.sym} 1500 200 0 0 {name=M18 model=nmos_lvt nfin=36 l=200n}
T {36 fins: spacing mismatch; 200n sets the delay} 1540 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 200 0 0 {name=l79 lab=VC}
C {lab_pin.sym} 1520 170 0 0 {name=l80 lab=NS2}
C {lab_pin.sym} 1520 230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l82 lab=VSS}
C {sym/nfet.sym} 1800 200 0 0 {name=M19 model=nmos_lvt nfin=8 l=400n}
T {floor, gate at VDD: bounds the slow end} 1840 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 200 0 0 {name=l83 lab=VBN}
C {lab_pin.sym} 1820 170 0 0 {name=l84 lab=NS2}
C {lab_pin.sym} 1820 230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l86 lab=VSS}
C {sym/cap.sym} 2100 80 0 0 {name=C16 value=\{0.68f*cscale\}}
T {fixed load: band 0 near 600 ps at ss and 105 C} 2140 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 50 0 0 {name=l87 lab=OUT}
C {lab_pin.sym} 2100 110 0 0 {name=l88 lab=VSS}
C {sym/cap.sym} 1500 400 0 0 {name=C17 value=\{0.66f*cscale\}}
T {band step: first step 1.21 at ss and 105 C, about a fifth} 1540 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 370 0 0 {name=l91 lab=OUT}
C {lab_pin.sym} 1500 430 0 0 {name=l92 lab=SW20}
C {sym/nfet.sym} 1500 540 0 0 {name=M22 model=nmos_lvt nfin=6 l=20n}
T {switch R well under the load} 1540 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 540 0 0 {name=l95 lab=B0}
C {lab_pin.sym} 1520 510 0 0 {name=l96 lab=SW20}
C {lab_pin.sym} 1520 570 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l98 lab=VSS}
C {sym/cap.sym} 1500 660 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1500 630 0 0 {name=l99 lab=SW20}
C {lab_pin.sym} 1500 690 0 0 {name=l100 lab=VSS}
C {sym/cap.sym} 1700 400 0 0 {name=C18 value=\{1.32f*cscale\}}
T {2x bit 0} 1740 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 370 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} 1700 430 0 0 {name=l102 lab=SW21}
C {sym/nfet.sym} 1700 540 0 0 {name=M24 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1680 540 0 0 {name=l105 lab=B1}
C {lab_pin.sym} 1720 510 0 0 {name=l106 lab=SW21}
C {lab_pin.sym} 1720 570 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1720 540 0 0 {name=l108 lab=VSS}
C {sym/cap.sym} 1700 660 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1700 630 0 0 {name=l109 lab=SW21}
C {lab_pin.sym} 1700 690 0 0 {name=l110 lab=VSS}
C {sym/cap.sym} 1900 400 0 0 {name=C19 value=\{2.64f*cscale\}}
T {4x bit 0} 1940 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 370 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 1900 430 0 0 {name=l112 lab=SW22}
C {sym/nfet.sym} 1900 540 0 0 {name=M26 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1880 540 0 0 {name=l115 lab=B2}
C {lab_pin.sym} 1920 510 0 0 {name=l116 lab=SW22}
C {lab_pin.sym} 1920 570 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1920 540 0 0 {name=l118 lab=VSS}
C {sym/cap.sym} 1900 660 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1900 630 0 0 {name=l119 lab=SW22}
C {lab_pin.sym} 1900 690 0 0 {name=l120 lab=VSS}
C {sym/cap.sym} 2400 -100 0 0 {name=C9 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2400 -130 0 0 {name=l121 lab=PS2}
C {lab_pin.sym} 2400 -70 0 0 {name=l122 lab=VSS}
C {sym/cap.sym} 2400 100 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2400 70 0 0 {name=l123 lab=NS2}
C {lab_pin.sym} 2400 130 0 0 {name=l124 lab=VSS}
C {sym/cap.sym} 1000 800 0 0 {name=C11 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 770 0 0 {name=l125 lab=X}
C {lab_pin.sym} 1000 830 0 0 {name=l126 lab=VSS}
