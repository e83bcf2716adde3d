v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=VC}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=VLO}
C {ipin.sym} -200 0 0 0 {name=p6 lab=VHI}
C {opin.sym} -200 40 0 0 {name=p7 lab=VC_LOW}
C {opin.sym} -200 80 0 0 {name=p8 lab=VC_HIGH}
C {sym/res.sym} 100 100 0 0 {name=R1 value=\{400k*rscale\}}
T {400k: kickback, same on both inputs} 140 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=VC}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=VCI_LO}
C {sym/cap.sym} 360 100 0 0 {name=C1 value=\{100f*cscale\}}
T {100f: holds the tail kick near 40 mV} 400 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 70 0 0 {name=l3 lab=VCI_LO}
C {lab_pin.sym} 360 130 0 0 {name=l4 lab=VSS}
C {sym/cap.sym} 620 100 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 620 70 0 0 {name=l5 lab=VCI_LO}
C {lab_pin.sym} 620 130 0 0 {name=l6 lab=VSS}
C {sym/res.sym} 880 100 0 0 {name=R2 value=\{400k*rscale\}}
T {400k: kickback, same on both inputs} 920 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 70 0 0 {name=l7 lab=VC}
C {lab_pin.sym} 880 130 0 0 {name=l8 lab=VCI_HI}
C {sym/cap.sym} 1140 100 0 0 {name=C3 value=\{100f*cscale\}}
T {100f: holds the tail kick near 40 mV} 1180 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1140 70 0 0 {name=l9 lab=VCI_HI}
C {lab_pin.sym} 1140 130 0 0 {name=l10 lab=VSS}
C {sym/cap.sym} 1400 100 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 70 0 0 {name=l11 lab=VCI_HI}
C {lab_pin.sym} 1400 130 0 0 {name=l12 lab=VSS}
C {sym/res.sym} 1660 100 0 0 {name=R3 value=\{400k*rscale\}}
T {400k: kickback, same on both inputs} 1700 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 70 0 0 {name=l13 lab=VLO}
C {lab_pin.sym} 1660 130 0 0 {name=l14 lab=VRI_LO}
C {sym/cap.sym} 1920 100 0 0 {name=C5 value=\{100f*cscale\}}
T {100f: holds the tail kick near 40 mV} 1960 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 70 0 0 {name=l15 lab=VRI_LO}
C {lab_pin.sym} 1920 130 0 0 {name=l16 lab=VSS}
C {sym/cap.sym} 100 300 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 100 270 0 0 {name=l17 lab=VRI_LO}
C {lab_pin.sym} 100 330 0 0 {name=l18 lab=VSS}
C {sym/res.sym} 360 300 0 0 {name=R4 value=\{400k*rscale\}}
T {400k: kickback, same on both inputs} 400 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 270 0 0 {name=l19 lab=VHI}
C {lab_pin.sym} 360 330 0 0 {name=l20 lab=VRI_HI}
C {sym/cap.sym} 620 300 0 0 {name=C7 value=\{100f*cscale\}}
T {100f: holds the tail kick near 40 mV} 660 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=VRI_HI}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=VSS}
C {sym/cap.sym} 880 300 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 880 270 0 0 {name=l23 lab=VRI_HI}
C {lab_pin.sym} 880 330 0 0 {name=l24 lab=VSS}
C {sym/nfet.sym} 1140 300 0 0 {name=M1 model=nmos_lvt nfin=8 l=20n}
T {8 fins: tail} 1180 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 270 0 0 {name=l25 lab=TAIL_LO}
C {lab_pin.sym} 1160 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l27 lab=CLK}
C {lab_pin.sym} 1160 300 0 0 {name=l28 lab=VSS}
C {sym/nfet.sym} 1400 300 0 0 {name=M2 model=nmos_lvt nfin=256 l=20n}
T {256 fins: offset, 1.3 mV pair sigma} 1440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=X1_LO}
C {lab_pin.sym} 1420 330 0 0 {name=l30 lab=TAIL_LO}
C {lab_pin.sym} 1380 300 0 0 {name=l31 lab=VRI_LO}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=VSS}
C {sym/nfet.sym} 1660 300 0 0 {name=M3 model=nmos_lvt nfin=256 l=20n}
T {256 fins: offset, 1.3 mV pair sigma} 1700 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 270 0 0 {name=l33 lab=X2_LO}
C {lab_pin.sym} 1680 330 0 0 {name=l34 lab=TAIL_LO}
C {lab_pin.sym} 1640 300 0 0 {name=l35 lab=VCI_LO}
C {lab_pin.sym} 1680 300 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 1920 300 0 0 {name=M4 model=nmos_lvt nfin=32 l=20n}
T {32 fins: latch offset, 0.9 mV at the input} 1960 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 270 0 0 {name=l37 lab=O1_LO}
C {lab_pin.sym} 1940 330 0 0 {name=l38 lab=X1_LO}
C {lab_pin.sym} 1900 300 0 0 {name=l39 lab=O2_LO}
C {lab_pin.sym} 1940 300 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 100 500 0 0 {name=M5 model=nmos_lvt nfin=32 l=20n}
T {32 fins: latch offset, 0.9 mV at the input} 140 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 470 0 0 {name=l41 lab=O2_LO}
C {lab_pin.sym} 120 530 0 0 {name=l42 lab=X2_LO}
C {lab_pin.sym} 80 500 0 0 {name=l43 lab=O1_LO}
C {lab_pin.sym} 120 500 0 0 {name=l44 lab=VSS}
C {sym/pfet.sym} 360 500 0 0 {name=M6 model=pmos_lvt nfin=8 l=20n}
T {8 fins: latch offset, 0.7 mV at the input} 400 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 470 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 380 530 0 0 {name=l46 lab=O1_LO}
C {lab_pin.sym} 340 500 0 0 {name=l47 lab=O2_LO}
C {lab_pin.sym} 380 500 0 0 {name=l48 lab=VDD}
C {sym/pfet.sym} 620 500 0 0 {name=M7 model=pmos_lvt nfin=8 l=20n}
T {8 fins: latch offset, 0.7 mV at the input} 660 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 640 530 0 0 {name=l50 lab=O2_LO}
C {lab_pin.sym} 600 500 0 0 {name=l51 lab=O1_LO}
C {lab_pin.sym} 640 500 0 0 {name=l52 lab=VDD}
C {sym/pfet.sym} 880 500 0 0 {name=M8 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 920 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 900 530 0 0 {name=l54 lab=O1_LO}
C {lab_pin.sym} 860 500 0 0 {name=l55 lab=CLK}
C {lab_pin.sym} 900 500 0 0 {name=l56 lab=VDD}
C {sym/pfet.sym} 1140 500 0 0 {name=M9 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 1180 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1160 530 0 0 {name=l58 lab=O2_LO}
C {lab_pin.sym} 1120 500 0 0 {name=l59 lab=CLK}
C {lab_pin.sym} 1160 500 0 0 {name=l60 lab=VDD}
C {sym/pfet.sym} 1400 500 0 0 {name=M10 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 1440 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 470 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 530 0 0 {name=l62 lab=X1_LO}
C {lab_pin.sym} 1380 500 0 0 {name=l63 lab=CLK}
C {lab_pin.sym} 1420 500 0 0 {name=l64 lab=VDD}
C {sym/pfet.sym} 1660 500 0 0 {name=M11 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 1700 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 470 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1680 530 0 0 {name=l66 lab=X2_LO}
C {lab_pin.sym} 1640 500 0 0 {name=l67 lab=CLK}
C {lab_pin.sym} 1680 500 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 1920 500 0 0 {name=M12 model=pmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 1960 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 470 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1940 530 0 0 {name=l70 lab=S_LO}
C {lab_pin.sym} 1900 500 0 0 {name=l71 lab=O1_LO}
C {lab_pin.sym} 1940 500 0 0 {name=l72 lab=VDD}
C {sym/nfet.sym} 100 700 0 0 {name=M13 model=nmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 140 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=S_LO}
C {lab_pin.sym} 120 730 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=l75 lab=O1_LO}
C {lab_pin.sym} 120 700 0 0 {name=l76 lab=VSS}
C {sym/pfet.sym} 360 700 0 0 {name=M14 model=pmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 400 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 670 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 380 730 0 0 {name=l78 lab=R_LO}
C {lab_pin.sym} 340 700 0 0 {name=l79 lab=O2_LO}
C {lab_pin.sym} 380 700 0 0 {name=l80 lab=VDD}
C {sym/nfet.sym} 620 700 0 0 {name=M15 model=nmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 660 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 670 0 0 {name=l81 lab=R_LO}
C {lab_pin.sym} 640 730 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 600 700 0 0 {name=l83 lab=O2_LO}
C {lab_pin.sym} 640 700 0 0 {name=l84 lab=VSS}
C {sym/pfet.sym} 880 700 0 0 {name=M16 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 920 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 670 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 900 730 0 0 {name=l86 lab=PQB_LO}
C {lab_pin.sym} 860 700 0 0 {name=l87 lab=S_LO}
C {lab_pin.sym} 900 700 0 0 {name=l88 lab=VDD}
C {sym/pfet.sym} 1140 700 0 0 {name=M17 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 1180 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 670 0 0 {name=l89 lab=PQB_LO}
C {lab_pin.sym} 1160 730 0 0 {name=l90 lab=QB_LO}
C {lab_pin.sym} 1120 700 0 0 {name=l91 lab=Q_LO}
C {lab_pin.sym} 1160 700 0 0 {name=l92 lab=VDD}
C {sym/nfet.sym} 1400 700 0 0 {name=M18 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 1440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 670 0 0 {name=l93 lab=QB_LO}
C {lab_pin.sym} 1420 730 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l95 lab=S_LO}
C {lab_pin.sym} 1420 700 0 0 {name=l96 lab=VSS}
C {sym/nfet.sym} 1660 700 0 0 {name=M19 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 1700 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 670 0 0 {name=l97 lab=QB_LO}
C {lab_pin.sym} 1680 730 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1640 700 0 0 {name=l99 lab=Q_LO}
C {lab_pin.sym} 1680 700 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 1920 700 0 0 {name=M20 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 1960 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 670 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1940 730 0 0 {name=l102 lab=PQ_LO}
C {lab_pin.sym} 1900 700 0 0 {name=l103 lab=R_LO}
C {lab_pin.sym} 1940 700 0 0 {name=l104 lab=VDD}
C {sym/pfet.sym} 100 900 0 0 {name=M21 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 140 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 870 0 0 {name=l105 lab=PQ_LO}
C {lab_pin.sym} 120 930 0 0 {name=l106 lab=Q_LO}
C {lab_pin.sym} 80 900 0 0 {name=l107 lab=QB_LO}
C {lab_pin.sym} 120 900 0 0 {name=l108 lab=VDD}
C {sym/nfet.sym} 360 900 0 0 {name=M22 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 400 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 870 0 0 {name=l109 lab=Q_LO}
C {lab_pin.sym} 380 930 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 340 900 0 0 {name=l111 lab=R_LO}
C {lab_pin.sym} 380 900 0 0 {name=l112 lab=VSS}
C {sym/nfet.sym} 620 900 0 0 {name=M23 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 660 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 870 0 0 {name=l113 lab=Q_LO}
C {lab_pin.sym} 640 930 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 600 900 0 0 {name=l115 lab=QB_LO}
C {lab_pin.sym} 640 900 0 0 {name=l116 lab=VSS}
C {sym/pfet.sym} 880 900 0 0 {name=M24 model=pmos_lvt nfin=2 l=20n}
T {2 fins: output} 920 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 900 930 0 0 {name=l118 lab=VC_LOW}
C {lab_pin.sym} 860 900 0 0 {name=l119 lab=QB_LO}
C {lab_pin.sym} 900 900 0 0 {name=l120 lab=VDD}
C {sym/nfet.sym} 1140 900 0 0 {name=M25 model=nmos_lvt nfin=2 l=20n}
T {2 fins: output} 1180 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 870 0 0 {name=l121 lab=VC_LOW}
C {lab_pin.sym} 1160 930 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1120 900 0 0 {name=l123 lab=QB_LO}
C {lab_pin.sym} 1160 900 0 0 {name=l124 lab=VSS}
C {sym/cap.sym} 1400 900 0 0 {name=C9 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 870 0 0 {name=l125 lab=TAIL_LO}
C {lab_pin.sym} 1400 930 0 0 {name=l126 lab=VSS}
C {sym/cap.sym} 1660 900 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1660 870 0 0 {name=l127 lab=X1_LO}
C {lab_pin.sym} 1660 930 0 0 {name=l128 lab=VSS}
C {sym/cap.sym} 1920 900 0 0 {name=C11 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1920 870 0 0 {name=l129 lab=X2_LO}
C {lab_pin.sym} 1920 930 0 0 {name=l130 lab=VSS}
C {sym/cap.sym} 100 1100 0 0 {name=C12 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 100 1070 0 0 {name=l131 lab=O1_LO}
C {lab_pin.sym} 100 1130 0 0 {name=l132 lab=VSS}
C {sym/cap.sym} 360 1100 0 0 {name=C13 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 360 1070 0 0 {name=l133 lab=O2_LO}
C {lab_pin.sym} 360 1130 0 0 {name=l134 lab=VSS}
C {sym/cap.sym} 620 1100 0 0 {name=C14 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 620 1070 0 0 {name=l135 lab=Q_LO}
C {lab_pin.sym} 620 1130 0 0 {name=l136 lab=VSS}
C {sym/cap.sym} 880 1100 0 0 {name=C15 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 880 1070 0 0 {name=l137 lab=QB_LO}
C {lab_pin.sym} 880 1130 0 0 {name=l138 lab=VSS}
C {sym/cap.sym} 1140 1100 0 0 {name=C16 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1140 1070 0 0 {name=l139 lab=PQB_LO}
C {lab_pin.sym} 1140 1130 0 0 {name=l140 lab=VSS}
C {sym/cap.sym} 1400 1100 0 0 {name=C17 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1070 0 0 {name=l141 lab=PQ_LO}
C {lab_pin.sym} 1400 1130 0 0 {name=l142 lab=VSS}
C {sym/cap.sym} 1660 1100 0 0 {name=C18 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1660 1070 0 0 {name=l143 lab=S_LO}
C {lab_pin.sym} 1660 1130 0 0 {name=l144 lab=VSS}
C {sym/cap.sym} 1920 1100 0 0 {name=C19 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1920 1070 0 0 {name=l145 lab=R_LO}
C {lab_pin.sym} 1920 1130 0 0 {name=l146 lab=VSS}
C {sym/nfet.sym} 100 1300 0 0 {name=M26 model=nmos_lvt nfin=8 l=20n}
T {8 fins: tail} 140 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1270 0 0 {name=l147 lab=TAIL_HI}
C {lab_pin.sym} 120 1330 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 80 1300 0 0 {name=l149 lab=CLK}
C {lab_pin.sym} 120 1300 0 0 {name=l150 lab=VSS}
C {sym/nfet.sym} 360 1300 0 0 {name=M27 model=nmos_lvt nfin=256 l=20n}
T {256 fins: offset, 1.3 mV pair sigma} 400 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1270 0 0 {name=l151 lab=X1_HI}
C {lab_pin.sym} 380 1330 0 0 {name=l152 lab=TAIL_HI}
C {lab_pin.sym} 340 1300 0 0 {name=l153 lab=VCI_HI}
C {lab_pin.sym} 380 1300 0 0 {name=l154 lab=VSS}
C {sym/nfet.sym} 620 1300 0 0 {name=M28 model=nmos_lvt nfin=256 l=20n}
T {256 fins: offset, 1.3 mV pair sigma} 660 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1270 0 0 {name=l155 lab=X2_HI}
C {lab_pin.sym} 640 1330 0 0 {name=l156 lab=TAIL_HI}
C {lab_pin.sym} 600 1300 0 0 {name=l157 lab=VRI_HI}
C {lab_pin.sym} 640 1300 0 0 {name=l158 lab=VSS}
C {sym/nfet.sym} 880 1300 0 0 {name=M29 model=nmos_lvt nfin=32 l=20n}
T {32 fins: latch offset, 0.9 mV at the input} 920 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1270 0 0 {name=l159 lab=O1_HI}
C {lab_pin.sym} 900 1330 0 0 {name=l160 lab=X1_HI}
C {lab_pin.sym} 860 1300 0 0 {name=l161 lab=O2_HI}
C {lab_pin.sym} 900 1300 0 0 {name=l162 lab=VSS}
C {sym/nfet.sym} 1140 1300 0 0 {name=M30 model=nmos_lvt nfin=32 l=20n}
T {32 fins: latch offset, 0.9 mV at the input} 1180 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1270 0 0 {name=l163 lab=O2_HI}
C {lab_pin.sym} 1160 1330 0 0 {name=l164 lab=X2_HI}
C {lab_pin.sym} 1120 1300 0 0 {name=l165 lab=O1_HI}
C {lab_pin.sym} 1160 1300 0 0 {name=l166 lab=VSS}
C {sym/pfet.sym} 1400 1300 0 0 {name=M31 model=pmos_lvt nfin=8 l=20n}
T {8 fins: latch offset, 0.7 mV at the input} 1440 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1270 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1420 1330 0 0 {name=l168 lab=O1_HI}
C {lab_pin.sym} 1380 1300 0 0 {name=l169 lab=O2_HI}
C {lab_pin.sym} 1420 1300 0 0 {name=l170 lab=VDD}
C {sym/pfet.sym} 1660 1300 0 0 {name=M32 model=pmos_lvt nfin=8 l=20n}
T {8 fins: latch offset, 0.7 mV at the input} 1700 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1270 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1680 1330 0 0 {name=l172 lab=O2_HI}
C {lab_pin.sym} 1640 1300 0 0 {name=l173 lab=O1_HI}
C {lab_pin.sym} 1680 1300 0 0 {name=l174 lab=VDD}
C {sym/pfet.sym} 1920 1300 0 0 {name=M33 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 1960 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 1270 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1940 1330 0 0 {name=l176 lab=O1_HI}
C {lab_pin.sym} 1900 1300 0 0 {name=l177 lab=CLK}
C {lab_pin.sym} 1940 1300 0 0 {name=l178 lab=VDD}
C {sym/pfet.sym} 100 1500 0 0 {name=M34 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 140 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1470 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 120 1530 0 0 {name=l180 lab=O2_HI}
C {lab_pin.sym} 80 1500 0 0 {name=l181 lab=CLK}
C {lab_pin.sym} 120 1500 0 0 {name=l182 lab=VDD}
C {sym/pfet.sym} 360 1500 0 0 {name=M35 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 400 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1470 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 380 1530 0 0 {name=l184 lab=X1_HI}
C {lab_pin.sym} 340 1500 0 0 {name=l185 lab=CLK}
C {lab_pin.sym} 380 1500 0 0 {name=l186 lab=VDD}
C {sym/pfet.sym} 620 1500 0 0 {name=M36 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset} 660 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1470 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 640 1530 0 0 {name=l188 lab=X2_HI}
C {lab_pin.sym} 600 1500 0 0 {name=l189 lab=CLK}
C {lab_pin.sym} 640 1500 0 0 {name=l190 lab=VDD}
C {sym/pfet.sym} 880 1500 0 0 {name=M37 model=pmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 920 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1470 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 900 1530 0 0 {name=l192 lab=S_HI}
C {lab_pin.sym} 860 1500 0 0 {name=l193 lab=O1_HI}
C {lab_pin.sym} 900 1500 0 0 {name=l194 lab=VDD}
C {sym/nfet.sym} 1140 1500 0 0 {name=M38 model=nmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 1180 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1470 0 0 {name=l195 lab=S_HI}
C {lab_pin.sym} 1160 1530 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1120 1500 0 0 {name=l197 lab=O1_HI}
C {lab_pin.sym} 1160 1500 0 0 {name=l198 lab=VSS}
C {sym/pfet.sym} 1400 1500 0 0 {name=M39 model=pmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 1440 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1470 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1420 1530 0 0 {name=l200 lab=R_HI}
C {lab_pin.sym} 1380 1500 0 0 {name=l201 lab=O2_HI}
C {lab_pin.sym} 1420 1500 0 0 {name=l202 lab=VDD}
C {sym/nfet.sym} 1660 1500 0 0 {name=M40 model=nmos_lvt nfin=2 l=20n}
T {2 fins: isolates race} 1700 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1470 0 0 {name=l203 lab=R_HI}
C {lab_pin.sym} 1680 1530 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 1640 1500 0 0 {name=l205 lab=O2_HI}
C {lab_pin.sym} 1680 1500 0 0 {name=l206 lab=VSS}
C {sym/pfet.sym} 1920 1500 0 0 {name=M41 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 1960 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 1470 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1940 1530 0 0 {name=l208 lab=PQB_HI}
C {lab_pin.sym} 1900 1500 0 0 {name=l209 lab=S_HI}
C {lab_pin.sym} 1940 1500 0 0 {name=l210 lab=VDD}
C {sym/pfet.sym} 100 1700 0 0 {name=M42 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 140 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1670 0 0 {name=l211 lab=PQB_HI}
C {lab_pin.sym} 120 1730 0 0 {name=l212 lab=QB_HI}
C {lab_pin.sym} 80 1700 0 0 {name=l213 lab=Q_HI}
C {lab_pin.sym} 120 1700 0 0 {name=l214 lab=VDD}
C {sym/nfet.sym} 360 1700 0 0 {name=M43 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 400 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 1670 0 0 {name=l215 lab=QB_HI}
C {lab_pin.sym} 380 1730 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 340 1700 0 0 {name=l217 lab=S_HI}
C {lab_pin.sym} 380 1700 0 0 {name=l218 lab=VSS}
C {sym/nfet.sym} 620 1700 0 0 {name=M44 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 660 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1670 0 0 {name=l219 lab=QB_HI}
C {lab_pin.sym} 640 1730 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 600 1700 0 0 {name=l221 lab=Q_HI}
C {lab_pin.sym} 640 1700 0 0 {name=l222 lab=VSS}
C {sym/pfet.sym} 880 1700 0 0 {name=M45 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 920 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1670 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 900 1730 0 0 {name=l224 lab=PQ_HI}
C {lab_pin.sym} 860 1700 0 0 {name=l225 lab=R_HI}
C {lab_pin.sym} 900 1700 0 0 {name=l226 lab=VDD}
C {sym/pfet.sym} 1140 1700 0 0 {name=M46 model=pmos_lvt nfin=4 l=20n}
T {4 fins: latch} 1180 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 1670 0 0 {name=l227 lab=PQ_HI}
C {lab_pin.sym} 1160 1730 0 0 {name=l228 lab=Q_HI}
C {lab_pin.sym} 1120 1700 0 0 {name=l229 lab=QB_HI}
C {lab_pin.sym} 1160 1700 0 0 {name=l230 lab=VDD}
C {sym/nfet.sym} 1400 1700 0 0 {name=M47 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 1440 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1670 0 0 {name=l231 lab=Q_HI}
C {lab_pin.sym} 1420 1730 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 1380 1700 0 0 {name=l233 lab=R_HI}
C {lab_pin.sym} 1420 1700 0 0 {name=l234 lab=VSS}
C {sym/nfet.sym} 1660 1700 0 0 {name=M48 model=nmos_lvt nfin=2 l=20n}
T {2 fins: latch} 1700 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1670 0 0 {name=l235 lab=Q_HI}
C {lab_pin.sym} 1680 1730 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 1640 1700 0 0 {name=l237 lab=QB_HI}
C {lab_pin.sym} 1680 1700 0 0 {name=l238 lab=VSS}
C {sym/pfet.sym} 1920 1700 0 0 {name=M49 model=pmos_lvt nfin=2 l=20n}
T {2 fins: output} 1960 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 1670 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1940 1730 0 0 {name=l240 lab=VC_HIGH}
C {lab_pin.sym} 1900 1700 0 0 {name=l241 lab=QB_HI}
C {lab_pin.sym} 1940 1700 0 0 {name=l242 lab=VDD}
C {sym/nfet.sym} 100 1900 0 0 {name=M50 model=nmos_lvt nfin=2 l=20n}
T {2 fins: output} 140 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1870 0 0 {name=l243 lab=VC_HIGH}
C {lab_pin.sym} 120 1930 0 0 {name=l244 lab=VSS}
C {lab_pin.sym} 80 1900 0 0 {name=l245 lab=QB_HI}
C {lab_pin.sym} 120 1900 0 0 {name=l246 lab=VSS}
C {sym/cap.sym} 360 1900 0 0 {name=C20 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 360 1870 0 0 {name=l247 lab=TAIL_HI}
C {lab_pin.sym} 360 1930 0 0 {name=l248 lab=VSS}
C {sym/cap.sym} 620 1900 0 0 {name=C21 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 620 1870 0 0 {name=l249 lab=X1_HI}
C {lab_pin.sym} 620 1930 0 0 {name=l250 lab=VSS}
C {sym/cap.sym} 880 1900 0 0 {name=C22 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 880 1870 0 0 {name=l251 lab=X2_HI}
C {lab_pin.sym} 880 1930 0 0 {name=l252 lab=VSS}
C {sym/cap.sym} 1140 1900 0 0 {name=C23 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1140 1870 0 0 {name=l253 lab=O1_HI}
C {lab_pin.sym} 1140 1930 0 0 {name=l254 lab=VSS}
C {sym/cap.sym} 1400 1900 0 0 {name=C24 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1870 0 0 {name=l255 lab=O2_HI}
C {lab_pin.sym} 1400 1930 0 0 {name=l256 lab=VSS}
C {sym/cap.sym} 1660 1900 0 0 {name=C25 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1660 1870 0 0 {name=l257 lab=Q_HI}
C {lab_pin.sym} 1660 1930 0 0 {name=l258 lab=VSS}
C {sym/cap.sym} 1920 1900 0 0 {name=C26 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1920 1870 0 0 {name=l259 lab=QB_HI}
C {lab_pin.sym} 1920 1930 0 0 {name=l260 lab=VSS}
C {sym/cap.sym} 100 2100 0 0 {name=C27 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 100 2070 0 0 {name=l261 lab=PQB_HI}
C {lab_pin.sym} 100 2130 0 0 {name=l262 lab=VSS}
C {sym/cap.sym} 360 2100 0 0 {name=C28 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 360 2070 0 0 {name=l263 lab=PQ_HI}
C {lab_pin.sym} 360 2130 0 0 {name=l264 lab=VSS}
C {sym/cap.sym} 620 2100 0 0 {name=C29 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 620 2070 0 0 {name=l265 lab=S_HI}
C {lab_pin.sym} 620 2130 0 0 {name=l266 lab=VSS}
C {sym/cap.sym} 880 2100 0 0 {name=C30 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 880 2070 0 0 {name=l267 lab=R_HI}
C {lab_pin.sym} 880 2130 0 0 {name=l268 lab=VSS}
