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
C {sym/pfet.sym} 200 -200 0 0 {name=M1 model=pmos_lvt nfin=36 l=160n}
T {36 fins: spacing mismatch, 8x l: flicker and current} 240 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=VCP}
C {lab_pin.sym} 220 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=PS1}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sym/pfet.sym} 500 -200 0 0 {name=M2 model=pmos_lvt nfin=20 l=40n}
T {floor 50 uA, mirrors VBPX} 540 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -200 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 520 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l7 lab=PS1}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=VDD}
C {sym/pfet.sym} 200 -80 0 0 {name=M3 model=pmos_lvt nfin=16 l=20n}
T {16 fins: mismatch, sets delay gain} 240 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -80 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 220 -110 0 0 {name=l10 lab=PS1}
C {lab_pin.sym} 220 -50 0 0 {name=l11 lab=X}
C {lab_pin.sym} 220 -80 0 0 {name=l12 lab=VDD}
C {sym/nfet.sym} 200 80 0 0 {name=M4 model=nmos_lvt nfin=16 l=20n}
T {16 fins: mismatch, sets delay gain} 240 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 80 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 220 50 0 0 {name=l14 lab=X}
C {lab_pin.sym} 220 110 0 0 {name=l15 lab=NS1}
C {lab_pin.sym} 220 80 0 0 {name=l16 lab=VSS}
C {sym/nfet.sym} 200 200 0 0 {name=M5 model=nmos_lvt nfin=36 l=160n}
T {36 fins: spacing mismatch, 8x l: flicker and current} 240 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=VC}
C {lab_pin.sym} 220 170 0 0 {name=l18 lab=NS1}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
C {sym/nfet.sym} 500 200 0 0 {name=M6 model=nmos_lvt nfin=20 l=40n}
T {floor 50 uA, mirrors VBNX} 540 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 520 170 0 0 {name=l22 lab=NS1}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
C {sym/cap.sym} 200 400 0 0 {name=C1 value=\{1.5f*cscale\}}
T {band load bit 0} 220 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 370 0 0 {name=l25 lab=X}
C {lab_pin.sym} 200 430 0 0 {name=l26 lab=SW10}
C {sym/nfet.sym} 200 520 0 0 {name=M7 model=nmos_lvt nfin=2 l=20n}
T {switch R well under load} 240 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 520 0 0 {name=l27 lab=B0}
C {lab_pin.sym} 220 490 0 0 {name=l28 lab=SW10}
C {lab_pin.sym} 220 550 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l30 lab=VSS}
C {sym/cap.sym} 200 640 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 200 610 0 0 {name=l31 lab=SW10}
C {lab_pin.sym} 200 670 0 0 {name=l32 lab=VSS}
C {sym/cap.sym} 400 400 0 0 {name=C3 value=\{3f*cscale\}}
T {band load bit 1} 420 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 370 0 0 {name=l33 lab=X}
C {lab_pin.sym} 400 430 0 0 {name=l34 lab=SW11}
C {sym/nfet.sym} 400 520 0 0 {name=M8 model=nmos_lvt nfin=4 l=20n}
T {switch R well under load} 440 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 520 0 0 {name=l35 lab=B1}
C {lab_pin.sym} 420 490 0 0 {name=l36 lab=SW11}
C {lab_pin.sym} 420 550 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l38 lab=VSS}
C {sym/cap.sym} 400 640 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 400 610 0 0 {name=l39 lab=SW11}
C {lab_pin.sym} 400 670 0 0 {name=l40 lab=VSS}
C {sym/cap.sym} 600 400 0 0 {name=C5 value=\{6f*cscale\}}
T {band load bit 2} 620 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 370 0 0 {name=l41 lab=X}
C {lab_pin.sym} 600 430 0 0 {name=l42 lab=SW12}
C {sym/nfet.sym} 600 520 0 0 {name=M9 model=nmos_lvt nfin=8 l=20n}
T {switch R well under load} 640 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 520 0 0 {name=l43 lab=B2}
C {lab_pin.sym} 620 490 0 0 {name=l44 lab=SW12}
C {lab_pin.sym} 620 550 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l46 lab=VSS}
C {sym/cap.sym} 600 640 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 610 0 0 {name=l47 lab=SW12}
C {lab_pin.sym} 600 670 0 0 {name=l48 lab=VSS}
C {sym/cap.sym} 800 -100 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 -130 0 0 {name=l49 lab=PS1}
C {lab_pin.sym} 800 -70 0 0 {name=l50 lab=VSS}
C {sym/cap.sym} 800 100 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 70 0 0 {name=l51 lab=NS1}
C {lab_pin.sym} 800 130 0 0 {name=l52 lab=VSS}
C {sym/pfet.sym} 1100 -200 0 0 {name=M10 model=pmos_lvt nfin=36 l=160n}
T {36 fins: spacing mismatch, 8x l: flicker and current} 1140 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -200 0 0 {name=l53 lab=VCP}
C {lab_pin.sym} 1120 -230 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1120 -170 0 0 {name=l55 lab=PS2}
C {lab_pin.sym} 1120 -200 0 0 {name=l56 lab=VDD}
C {sym/pfet.sym} 1400 -200 0 0 {name=M11 model=pmos_lvt nfin=20 l=40n}
T {floor 50 uA, mirrors VBPX} 1440 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 -200 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 1420 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=PS2}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=VDD}
C {sym/pfet.sym} 1100 -80 0 0 {name=M12 model=pmos_lvt nfin=16 l=20n}
T {16 fins: mismatch, sets delay gain} 1140 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -80 0 0 {name=l61 lab=X}
C {lab_pin.sym} 1120 -110 0 0 {name=l62 lab=PS2}
C {lab_pin.sym} 1120 -50 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 1120 -80 0 0 {name=l64 lab=VDD}
C {sym/nfet.sym} 1100 80 0 0 {name=M13 model=nmos_lvt nfin=16 l=20n}
T {16 fins: mismatch, sets delay gain} 1140 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 80 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1120 50 0 0 {name=l66 lab=OUT}
C {lab_pin.sym} 1120 110 0 0 {name=l67 lab=NS2}
C {lab_pin.sym} 1120 80 0 0 {name=l68 lab=VSS}
C {sym/nfet.sym} 1100 200 0 0 {name=M14 model=nmos_lvt nfin=36 l=160n}
T {36 fins: spacing mismatch, 8x l: flicker and current} 1140 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 200 0 0 {name=l69 lab=VC}
C {lab_pin.sym} 1120 170 0 0 {name=l70 lab=NS2}
C {lab_pin.sym} 1120 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l72 lab=VSS}
C {sym/nfet.sym} 1400 200 0 0 {name=M15 model=nmos_lvt nfin=20 l=40n}
T {floor 50 uA, mirrors VBNX} 1440 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 200 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 1420 170 0 0 {name=l74 lab=NS2}
C {lab_pin.sym} 1420 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l76 lab=VSS}
C {sym/cap.sym} 1100 400 0 0 {name=C9 value=\{1.5f*cscale\}}
T {band load bit 0} 1120 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 370 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1100 430 0 0 {name=l78 lab=SW20}
C {sym/nfet.sym} 1100 520 0 0 {name=M16 model=nmos_lvt nfin=2 l=20n}
T {switch R well under load} 1140 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 520 0 0 {name=l79 lab=B0}
C {lab_pin.sym} 1120 490 0 0 {name=l80 lab=SW20}
C {lab_pin.sym} 1120 550 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l82 lab=VSS}
C {sym/cap.sym} 1100 640 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1100 610 0 0 {name=l83 lab=SW20}
C {lab_pin.sym} 1100 670 0 0 {name=l84 lab=VSS}
C {sym/cap.sym} 1300 400 0 0 {name=C11 value=\{3f*cscale\}}
T {band load bit 1} 1320 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 370 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 1300 430 0 0 {name=l86 lab=SW21}
C {sym/nfet.sym} 1300 520 0 0 {name=M17 model=nmos_lvt nfin=4 l=20n}
T {switch R well under load} 1340 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 520 0 0 {name=l87 lab=B1}
C {lab_pin.sym} 1320 490 0 0 {name=l88 lab=SW21}
C {lab_pin.sym} 1320 550 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1320 520 0 0 {name=l90 lab=VSS}
C {sym/cap.sym} 1300 640 0 0 {name=C12 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 610 0 0 {name=l91 lab=SW21}
C {lab_pin.sym} 1300 670 0 0 {name=l92 lab=VSS}
C {sym/cap.sym} 1500 400 0 0 {name=C13 value=\{6f*cscale\}}
T {band load bit 2} 1520 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 370 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 1500 430 0 0 {name=l94 lab=SW22}
C {sym/nfet.sym} 1500 520 0 0 {name=M18 model=nmos_lvt nfin=8 l=20n}
T {switch R well under load} 1540 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 520 0 0 {name=l95 lab=B2}
C {lab_pin.sym} 1520 490 0 0 {name=l96 lab=SW22}
C {lab_pin.sym} 1520 550 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l98 lab=VSS}
C {sym/cap.sym} 1500 640 0 0 {name=C14 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1500 610 0 0 {name=l99 lab=SW22}
C {lab_pin.sym} 1500 670 0 0 {name=l100 lab=VSS}
C {sym/cap.sym} 1700 -100 0 0 {name=C15 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1700 -130 0 0 {name=l101 lab=PS2}
C {lab_pin.sym} 1700 -70 0 0 {name=l102 lab=VSS}
C {sym/cap.sym} 1700 100 0 0 {name=C16 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1700 70 0 0 {name=l103 lab=NS2}
C {lab_pin.sym} 1700 130 0 0 {name=l104 lab=VSS}
C {sym/cap.sym} 1000 800 0 0 {name=C17 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 770 0 0 {name=l105 lab=X}
C {lab_pin.sym} 1000 830 0 0 {name=l106 lab=VSS}
