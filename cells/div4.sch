v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=S4}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=S6}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=S8}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=S12}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=EARLY}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=LATE}
C {opin.sym} -300 0 0 0 {name=p11 lab=CLK_DIV4}
C {opin.sym} -300 40 0 0 {name=p12 lab=DET0}
C {opin.sym} -300 80 0 0 {name=p13 lab=DET1}
C {opin.sym} -300 120 0 0 {name=p14 lab=DET2}
C {opin.sym} -300 160 0 0 {name=p15 lab=DET3}
C {opin.sym} -300 200 0 0 {name=p16 lab=DET4}
C {opin.sym} -300 240 0 0 {name=p17 lab=DET5}
C {sym/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=CLKN}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=CLK}
T {4 fins: first divider stage} 40 -60 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=M2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=CLKN}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=CLK}
C {sym/pfet.sym} 520 0 0 0 {name=M3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=HAP}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=HALF}
T {2 fins: toggles at CLK/2} 560 -60 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 0 0 0 {name=M4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=HAP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=HAX}
C {lab_pin.sym} 800 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=CLKN}
C {sym/nfet.sym} 1040 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=HAX}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=HALF}
C {sym/pfet.sym} 1300 0 0 0 {name=M6 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=HAY}
C {lab_pin.sym} 1320 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=CLKN}
C {sym/nfet.sym} 1560 0 0 0 {name=M7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=HAY}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=HAE}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=HAX}
C {sym/nfet.sym} 1820 0 0 0 {name=M8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=HAE}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=CLKN}
C {sym/pfet.sym} 0 200 0 0 {name=M9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=HAU}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=HAY}
C {sym/pfet.sym} 260 200 0 0 {name=M10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=HAU}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=HALF}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l40 lab=RST}
T {reset cuts the pull-up} 300 140 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 200 0 0 {name=M11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=HALF}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=HAD}
C {lab_pin.sym} 540 200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=CLKN}
C {sym/nfet.sym} 780 200 0 0 {name=M12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=HAD}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l48 lab=HAY}
C {sym/nfet.sym} 1040 200 0 0 {name=M13 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=HALF}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=RST}
T {reset pulls Q low} 1080 140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 200 0 0 {name=M14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=HALFN}
C {lab_pin.sym} 1320 200 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l56 lab=HALF}
T {static clock for the second stage} 1340 140 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 200 0 0 {name=M15 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=HALFN}
C {lab_pin.sym} 1580 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l60 lab=HALF}
C {sym/pfet.sym} 1820 200 0 0 {name=M16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1840 230 0 0 {name=l62 lab=QAP}
C {lab_pin.sym} 1840 200 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1800 200 0 0 {name=l64 lab=QUARTER}
T {2 fins: toggles at CLK/4} 1860 140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 400 0 0 {name=M17 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=QAP}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=QAX}
C {lab_pin.sym} 20 400 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l68 lab=HALFN}
C {sym/nfet.sym} 260 400 0 0 {name=M18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=QAX}
C {lab_pin.sym} 280 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l72 lab=QUARTER}
C {sym/pfet.sym} 520 400 0 0 {name=M19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l74 lab=QAY}
C {lab_pin.sym} 540 400 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=HALFN}
C {sym/nfet.sym} 780 400 0 0 {name=M20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=QAY}
C {lab_pin.sym} 800 430 0 0 {name=l78 lab=QAE}
C {lab_pin.sym} 800 400 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l80 lab=QAX}
C {sym/nfet.sym} 1040 400 0 0 {name=M21 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=QAE}
C {lab_pin.sym} 1060 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l84 lab=HALFN}
C {sym/pfet.sym} 1300 400 0 0 {name=M22 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 430 0 0 {name=l86 lab=QAU}
C {lab_pin.sym} 1320 400 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l88 lab=QAY}
C {sym/pfet.sym} 1560 400 0 0 {name=M23 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=QAU}
C {lab_pin.sym} 1580 430 0 0 {name=l90 lab=QUARTER}
C {lab_pin.sym} 1580 400 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1540 400 0 0 {name=l92 lab=RST}
T {reset cuts the pull-up} 1600 340 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 400 0 0 {name=M24 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=QUARTER}
C {lab_pin.sym} 1840 430 0 0 {name=l94 lab=QAD}
C {lab_pin.sym} 1840 400 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1800 400 0 0 {name=l96 lab=HALFN}
C {sym/nfet.sym} 0 600 0 0 {name=M25 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=QAD}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=QAY}
C {sym/nfet.sym} 260 600 0 0 {name=M26 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=QUARTER}
C {lab_pin.sym} 280 630 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l104 lab=RST}
T {reset pulls Q low} 300 540 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 600 0 0 {name=M27 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 540 630 0 0 {name=l106 lab=QUARTERN}
C {lab_pin.sym} 540 600 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=QUARTER}
C {sym/nfet.sym} 780 600 0 0 {name=M28 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=QUARTERN}
C {lab_pin.sym} 800 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 760 600 0 0 {name=l112 lab=QUARTER}
C {sym/pfet.sym} 1040 600 0 0 {name=M29 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1060 630 0 0 {name=l114 lab=CLK_DIV4}
C {lab_pin.sym} 1060 600 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=QUARTERN}
T {6 fins: logic, comparators, retime} 1080 540 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 600 0 0 {name=M30 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=CLK_DIV4}
C {lab_pin.sym} 1320 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l120 lab=QUARTERN}
C {sym/pfet.sym} 1560 600 0 0 {name=M31 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1580 630 0 0 {name=l122 lab=RCKN}
C {lab_pin.sym} 1580 600 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1540 600 0 0 {name=l124 lab=CLK_DIV4}
C {sym/nfet.sym} 1820 600 0 0 {name=M32 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1840 570 0 0 {name=l125 lab=RCKN}
C {lab_pin.sym} 1840 630 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1840 600 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1800 600 0 0 {name=l128 lab=CLK_DIV4}
C {sym/pfet.sym} 0 800 0 0 {name=M33 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=RCK}
C {lab_pin.sym} 20 800 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l132 lab=RCKN}
T {4 fins: six flops} 40 740 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 800 0 0 {name=M34 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 280 770 0 0 {name=l133 lab=RCK}
C {lab_pin.sym} 280 830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 240 800 0 0 {name=l136 lab=RCKN}
C {sym/nfet.sym} 520 800 0 0 {name=M35 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 770 0 0 {name=l137 lab=R0M}
C {lab_pin.sym} 540 830 0 0 {name=l138 lab=S4}
C {lab_pin.sym} 540 800 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 740 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 800 0 0 {name=M36 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 770 0 0 {name=l141 lab=S4}
C {lab_pin.sym} 800 830 0 0 {name=l142 lab=R0M}
C {lab_pin.sym} 800 800 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 760 800 0 0 {name=l144 lab=RCK}
C {sym/pfet.sym} 1040 800 0 0 {name=M37 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 770 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1060 830 0 0 {name=l146 lab=R0MB}
C {lab_pin.sym} 1060 800 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l148 lab=R0M}
C {sym/nfet.sym} 1300 800 0 0 {name=M38 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 770 0 0 {name=l149 lab=R0MB}
C {lab_pin.sym} 1320 830 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l152 lab=R0M}
C {sym/pfet.sym} 1560 800 0 0 {name=M39 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 830 0 0 {name=l154 lab=R0A}
C {lab_pin.sym} 1580 800 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l156 lab=R0MB}
T {1 fin: clocked keeper} 1600 740 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 800 0 0 {name=M40 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 770 0 0 {name=l157 lab=R0A}
C {lab_pin.sym} 1840 830 0 0 {name=l158 lab=R0M}
C {lab_pin.sym} 1840 800 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1800 800 0 0 {name=l160 lab=RCKN}
C {sym/nfet.sym} 0 1000 0 0 {name=M41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=R0M}
C {lab_pin.sym} 20 1030 0 0 {name=l162 lab=R0B}
C {lab_pin.sym} 20 1000 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=RCK}
C {sym/nfet.sym} 260 1000 0 0 {name=M42 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 970 0 0 {name=l165 lab=R0B}
C {lab_pin.sym} 280 1030 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l168 lab=R0MB}
C {sym/nfet.sym} 520 1000 0 0 {name=M43 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 970 0 0 {name=l169 lab=R0S}
C {lab_pin.sym} 540 1030 0 0 {name=l170 lab=R0MB}
C {lab_pin.sym} 540 1000 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=RCK}
C {sym/pfet.sym} 780 1000 0 0 {name=M44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 970 0 0 {name=l173 lab=R0MB}
C {lab_pin.sym} 800 1030 0 0 {name=l174 lab=R0S}
C {lab_pin.sym} 800 1000 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 760 1000 0 0 {name=l176 lab=RCKN}
C {sym/pfet.sym} 1040 1000 0 0 {name=M45 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 970 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1060 1030 0 0 {name=l178 lab=DET0}
C {lab_pin.sym} 1060 1000 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l180 lab=R0S}
C {sym/nfet.sym} 1300 1000 0 0 {name=M46 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 970 0 0 {name=l181 lab=DET0}
C {lab_pin.sym} 1320 1030 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l184 lab=R0S}
C {sym/pfet.sym} 1560 1000 0 0 {name=M47 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 970 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 1030 0 0 {name=l186 lab=R0C}
C {lab_pin.sym} 1580 1000 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1540 1000 0 0 {name=l188 lab=DET0}
C {sym/pfet.sym} 1820 1000 0 0 {name=M48 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 970 0 0 {name=l189 lab=R0C}
C {lab_pin.sym} 1840 1030 0 0 {name=l190 lab=R0S}
C {lab_pin.sym} 1840 1000 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1800 1000 0 0 {name=l192 lab=RCK}
C {sym/nfet.sym} 0 1200 0 0 {name=M49 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=R0S}
C {lab_pin.sym} 20 1230 0 0 {name=l194 lab=R0E}
C {lab_pin.sym} 20 1200 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l196 lab=RCKN}
C {sym/nfet.sym} 260 1200 0 0 {name=M50 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1170 0 0 {name=l197 lab=R0E}
C {lab_pin.sym} 280 1230 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 240 1200 0 0 {name=l200 lab=DET0}
C {sym/nfet.sym} 520 1200 0 0 {name=M51 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1170 0 0 {name=l201 lab=R1M}
C {lab_pin.sym} 540 1230 0 0 {name=l202 lab=S6}
C {lab_pin.sym} 540 1200 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=l204 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 1140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 1200 0 0 {name=M52 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1170 0 0 {name=l205 lab=S6}
C {lab_pin.sym} 800 1230 0 0 {name=l206 lab=R1M}
C {lab_pin.sym} 800 1200 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 760 1200 0 0 {name=l208 lab=RCK}
C {sym/pfet.sym} 1040 1200 0 0 {name=M53 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1170 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l210 lab=R1MB}
C {lab_pin.sym} 1060 1200 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=R1M}
C {sym/nfet.sym} 1300 1200 0 0 {name=M54 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1170 0 0 {name=l213 lab=R1MB}
C {lab_pin.sym} 1320 1230 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l216 lab=R1M}
C {sym/pfet.sym} 1560 1200 0 0 {name=M55 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1170 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1580 1230 0 0 {name=l218 lab=R1A}
C {lab_pin.sym} 1580 1200 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1540 1200 0 0 {name=l220 lab=R1MB}
T {1 fin: clocked keeper} 1600 1140 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1200 0 0 {name=M56 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1170 0 0 {name=l221 lab=R1A}
C {lab_pin.sym} 1840 1230 0 0 {name=l222 lab=R1M}
C {lab_pin.sym} 1840 1200 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1800 1200 0 0 {name=l224 lab=RCKN}
C {sym/nfet.sym} 0 1400 0 0 {name=M57 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=R1M}
C {lab_pin.sym} 20 1430 0 0 {name=l226 lab=R1B}
C {lab_pin.sym} 20 1400 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l228 lab=RCK}
C {sym/nfet.sym} 260 1400 0 0 {name=M58 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1370 0 0 {name=l229 lab=R1B}
C {lab_pin.sym} 280 1430 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 280 1400 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 240 1400 0 0 {name=l232 lab=R1MB}
C {sym/nfet.sym} 520 1400 0 0 {name=M59 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1370 0 0 {name=l233 lab=R1S}
C {lab_pin.sym} 540 1430 0 0 {name=l234 lab=R1MB}
C {lab_pin.sym} 540 1400 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 500 1400 0 0 {name=l236 lab=RCK}
C {sym/pfet.sym} 780 1400 0 0 {name=M60 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1370 0 0 {name=l237 lab=R1MB}
C {lab_pin.sym} 800 1430 0 0 {name=l238 lab=R1S}
C {lab_pin.sym} 800 1400 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 760 1400 0 0 {name=l240 lab=RCKN}
C {sym/pfet.sym} 1040 1400 0 0 {name=M61 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1370 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1060 1430 0 0 {name=l242 lab=DET1}
C {lab_pin.sym} 1060 1400 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l244 lab=R1S}
C {sym/nfet.sym} 1300 1400 0 0 {name=M62 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1370 0 0 {name=l245 lab=DET1}
C {lab_pin.sym} 1320 1430 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l248 lab=R1S}
C {sym/pfet.sym} 1560 1400 0 0 {name=M63 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1370 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1580 1430 0 0 {name=l250 lab=R1C}
C {lab_pin.sym} 1580 1400 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1540 1400 0 0 {name=l252 lab=DET1}
C {sym/pfet.sym} 1820 1400 0 0 {name=M64 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1370 0 0 {name=l253 lab=R1C}
C {lab_pin.sym} 1840 1430 0 0 {name=l254 lab=R1S}
C {lab_pin.sym} 1840 1400 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 1800 1400 0 0 {name=l256 lab=RCK}
C {sym/nfet.sym} 0 1600 0 0 {name=M65 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=R1S}
C {lab_pin.sym} 20 1630 0 0 {name=l258 lab=R1E}
C {lab_pin.sym} 20 1600 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l260 lab=RCKN}
C {sym/nfet.sym} 260 1600 0 0 {name=M66 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1570 0 0 {name=l261 lab=R1E}
C {lab_pin.sym} 280 1630 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 240 1600 0 0 {name=l264 lab=DET1}
C {sym/nfet.sym} 520 1600 0 0 {name=M67 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1570 0 0 {name=l265 lab=R2M}
C {lab_pin.sym} 540 1630 0 0 {name=l266 lab=S8}
C {lab_pin.sym} 540 1600 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 500 1600 0 0 {name=l268 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 1540 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 1600 0 0 {name=M68 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1570 0 0 {name=l269 lab=S8}
C {lab_pin.sym} 800 1630 0 0 {name=l270 lab=R2M}
C {lab_pin.sym} 800 1600 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 760 1600 0 0 {name=l272 lab=RCK}
C {sym/pfet.sym} 1040 1600 0 0 {name=M69 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1570 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1060 1630 0 0 {name=l274 lab=R2MB}
C {lab_pin.sym} 1060 1600 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l276 lab=R2M}
C {sym/nfet.sym} 1300 1600 0 0 {name=M70 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1570 0 0 {name=l277 lab=R2MB}
C {lab_pin.sym} 1320 1630 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1280 1600 0 0 {name=l280 lab=R2M}
C {sym/pfet.sym} 1560 1600 0 0 {name=M71 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1570 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1580 1630 0 0 {name=l282 lab=R2A}
C {lab_pin.sym} 1580 1600 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1540 1600 0 0 {name=l284 lab=R2MB}
T {1 fin: clocked keeper} 1600 1540 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1600 0 0 {name=M72 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1570 0 0 {name=l285 lab=R2A}
C {lab_pin.sym} 1840 1630 0 0 {name=l286 lab=R2M}
C {lab_pin.sym} 1840 1600 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1800 1600 0 0 {name=l288 lab=RCKN}
C {sym/nfet.sym} 0 1800 0 0 {name=M73 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=R2M}
C {lab_pin.sym} 20 1830 0 0 {name=l290 lab=R2B}
C {lab_pin.sym} 20 1800 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l292 lab=RCK}
C {sym/nfet.sym} 260 1800 0 0 {name=M74 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1770 0 0 {name=l293 lab=R2B}
C {lab_pin.sym} 280 1830 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 280 1800 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 240 1800 0 0 {name=l296 lab=R2MB}
C {sym/nfet.sym} 520 1800 0 0 {name=M75 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1770 0 0 {name=l297 lab=R2S}
C {lab_pin.sym} 540 1830 0 0 {name=l298 lab=R2MB}
C {lab_pin.sym} 540 1800 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 500 1800 0 0 {name=l300 lab=RCK}
C {sym/pfet.sym} 780 1800 0 0 {name=M76 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1770 0 0 {name=l301 lab=R2MB}
C {lab_pin.sym} 800 1830 0 0 {name=l302 lab=R2S}
C {lab_pin.sym} 800 1800 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 760 1800 0 0 {name=l304 lab=RCKN}
C {sym/pfet.sym} 1040 1800 0 0 {name=M77 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1770 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1060 1830 0 0 {name=l306 lab=DET2}
C {lab_pin.sym} 1060 1800 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 1020 1800 0 0 {name=l308 lab=R2S}
C {sym/nfet.sym} 1300 1800 0 0 {name=M78 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1770 0 0 {name=l309 lab=DET2}
C {lab_pin.sym} 1320 1830 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 1320 1800 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=l312 lab=R2S}
C {sym/pfet.sym} 1560 1800 0 0 {name=M79 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1770 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 1580 1830 0 0 {name=l314 lab=R2C}
C {lab_pin.sym} 1580 1800 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1540 1800 0 0 {name=l316 lab=DET2}
C {sym/pfet.sym} 1820 1800 0 0 {name=M80 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1770 0 0 {name=l317 lab=R2C}
C {lab_pin.sym} 1840 1830 0 0 {name=l318 lab=R2S}
C {lab_pin.sym} 1840 1800 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 1800 1800 0 0 {name=l320 lab=RCK}
C {sym/nfet.sym} 0 2000 0 0 {name=M81 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=R2S}
C {lab_pin.sym} 20 2030 0 0 {name=l322 lab=R2E}
C {lab_pin.sym} 20 2000 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l324 lab=RCKN}
C {sym/nfet.sym} 260 2000 0 0 {name=M82 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 1970 0 0 {name=l325 lab=R2E}
C {lab_pin.sym} 280 2030 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 240 2000 0 0 {name=l328 lab=DET2}
C {sym/nfet.sym} 520 2000 0 0 {name=M83 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1970 0 0 {name=l329 lab=R3M}
C {lab_pin.sym} 540 2030 0 0 {name=l330 lab=S12}
C {lab_pin.sym} 540 2000 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 500 2000 0 0 {name=l332 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 1940 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 2000 0 0 {name=M84 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 1970 0 0 {name=l333 lab=S12}
C {lab_pin.sym} 800 2030 0 0 {name=l334 lab=R3M}
C {lab_pin.sym} 800 2000 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 760 2000 0 0 {name=l336 lab=RCK}
C {sym/pfet.sym} 1040 2000 0 0 {name=M85 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 1970 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1060 2030 0 0 {name=l338 lab=R3MB}
C {lab_pin.sym} 1060 2000 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1020 2000 0 0 {name=l340 lab=R3M}
C {sym/nfet.sym} 1300 2000 0 0 {name=M86 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 1970 0 0 {name=l341 lab=R3MB}
C {lab_pin.sym} 1320 2030 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 1320 2000 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1280 2000 0 0 {name=l344 lab=R3M}
C {sym/pfet.sym} 1560 2000 0 0 {name=M87 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1970 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1580 2030 0 0 {name=l346 lab=R3A}
C {lab_pin.sym} 1580 2000 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 1540 2000 0 0 {name=l348 lab=R3MB}
T {1 fin: clocked keeper} 1600 1940 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2000 0 0 {name=M88 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 1970 0 0 {name=l349 lab=R3A}
C {lab_pin.sym} 1840 2030 0 0 {name=l350 lab=R3M}
C {lab_pin.sym} 1840 2000 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 1800 2000 0 0 {name=l352 lab=RCKN}
C {sym/nfet.sym} 0 2200 0 0 {name=M89 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=R3M}
C {lab_pin.sym} 20 2230 0 0 {name=l354 lab=R3B}
C {lab_pin.sym} 20 2200 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l356 lab=RCK}
C {sym/nfet.sym} 260 2200 0 0 {name=M90 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 2170 0 0 {name=l357 lab=R3B}
C {lab_pin.sym} 280 2230 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 240 2200 0 0 {name=l360 lab=R3MB}
C {sym/nfet.sym} 520 2200 0 0 {name=M91 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2170 0 0 {name=l361 lab=R3S}
C {lab_pin.sym} 540 2230 0 0 {name=l362 lab=R3MB}
C {lab_pin.sym} 540 2200 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 500 2200 0 0 {name=l364 lab=RCK}
C {sym/pfet.sym} 780 2200 0 0 {name=M92 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 2170 0 0 {name=l365 lab=R3MB}
C {lab_pin.sym} 800 2230 0 0 {name=l366 lab=R3S}
C {lab_pin.sym} 800 2200 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 760 2200 0 0 {name=l368 lab=RCKN}
C {sym/pfet.sym} 1040 2200 0 0 {name=M93 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2170 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 1060 2230 0 0 {name=l370 lab=DET3}
C {lab_pin.sym} 1060 2200 0 0 {name=l371 lab=VDD}
C {lab_pin.sym} 1020 2200 0 0 {name=l372 lab=R3S}
C {sym/nfet.sym} 1300 2200 0 0 {name=M94 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 2170 0 0 {name=l373 lab=DET3}
C {lab_pin.sym} 1320 2230 0 0 {name=l374 lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=l376 lab=R3S}
C {sym/pfet.sym} 1560 2200 0 0 {name=M95 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2170 0 0 {name=l377 lab=VDD}
C {lab_pin.sym} 1580 2230 0 0 {name=l378 lab=R3C}
C {lab_pin.sym} 1580 2200 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 1540 2200 0 0 {name=l380 lab=DET3}
C {sym/pfet.sym} 1820 2200 0 0 {name=M96 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 2170 0 0 {name=l381 lab=R3C}
C {lab_pin.sym} 1840 2230 0 0 {name=l382 lab=R3S}
C {lab_pin.sym} 1840 2200 0 0 {name=l383 lab=VDD}
C {lab_pin.sym} 1800 2200 0 0 {name=l384 lab=RCK}
C {sym/nfet.sym} 0 2400 0 0 {name=M97 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2370 0 0 {name=l385 lab=R3S}
C {lab_pin.sym} 20 2430 0 0 {name=l386 lab=R3E}
C {lab_pin.sym} 20 2400 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l388 lab=RCKN}
C {sym/nfet.sym} 260 2400 0 0 {name=M98 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 2370 0 0 {name=l389 lab=R3E}
C {lab_pin.sym} 280 2430 0 0 {name=l390 lab=VSS}
C {lab_pin.sym} 280 2400 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 240 2400 0 0 {name=l392 lab=DET3}
C {sym/nfet.sym} 520 2400 0 0 {name=M99 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2370 0 0 {name=l393 lab=R4M}
C {lab_pin.sym} 540 2430 0 0 {name=l394 lab=EARLY}
C {lab_pin.sym} 540 2400 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 500 2400 0 0 {name=l396 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 2340 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 2400 0 0 {name=M100 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 2370 0 0 {name=l397 lab=EARLY}
C {lab_pin.sym} 800 2430 0 0 {name=l398 lab=R4M}
C {lab_pin.sym} 800 2400 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 760 2400 0 0 {name=l400 lab=RCK}
C {sym/pfet.sym} 1040 2400 0 0 {name=M101 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2370 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 1060 2430 0 0 {name=l402 lab=R4MB}
C {lab_pin.sym} 1060 2400 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 1020 2400 0 0 {name=l404 lab=R4M}
C {sym/nfet.sym} 1300 2400 0 0 {name=M102 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 2370 0 0 {name=l405 lab=R4MB}
C {lab_pin.sym} 1320 2430 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 1320 2400 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1280 2400 0 0 {name=l408 lab=R4M}
C {sym/pfet.sym} 1560 2400 0 0 {name=M103 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2370 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 1580 2430 0 0 {name=l410 lab=R4A}
C {lab_pin.sym} 1580 2400 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 1540 2400 0 0 {name=l412 lab=R4MB}
T {1 fin: clocked keeper} 1600 2340 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2400 0 0 {name=M104 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 2370 0 0 {name=l413 lab=R4A}
C {lab_pin.sym} 1840 2430 0 0 {name=l414 lab=R4M}
C {lab_pin.sym} 1840 2400 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 1800 2400 0 0 {name=l416 lab=RCKN}
C {sym/nfet.sym} 0 2600 0 0 {name=M105 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2570 0 0 {name=l417 lab=R4M}
C {lab_pin.sym} 20 2630 0 0 {name=l418 lab=R4B}
C {lab_pin.sym} 20 2600 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} -20 2600 0 0 {name=l420 lab=RCK}
C {sym/nfet.sym} 260 2600 0 0 {name=M106 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 2570 0 0 {name=l421 lab=R4B}
C {lab_pin.sym} 280 2630 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 280 2600 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 240 2600 0 0 {name=l424 lab=R4MB}
C {sym/nfet.sym} 520 2600 0 0 {name=M107 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2570 0 0 {name=l425 lab=R4S}
C {lab_pin.sym} 540 2630 0 0 {name=l426 lab=R4MB}
C {lab_pin.sym} 540 2600 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 500 2600 0 0 {name=l428 lab=RCK}
C {sym/pfet.sym} 780 2600 0 0 {name=M108 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 2570 0 0 {name=l429 lab=R4MB}
C {lab_pin.sym} 800 2630 0 0 {name=l430 lab=R4S}
C {lab_pin.sym} 800 2600 0 0 {name=l431 lab=VDD}
C {lab_pin.sym} 760 2600 0 0 {name=l432 lab=RCKN}
C {sym/pfet.sym} 1040 2600 0 0 {name=M109 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2570 0 0 {name=l433 lab=VDD}
C {lab_pin.sym} 1060 2630 0 0 {name=l434 lab=DET4}
C {lab_pin.sym} 1060 2600 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 1020 2600 0 0 {name=l436 lab=R4S}
C {sym/nfet.sym} 1300 2600 0 0 {name=M110 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 2570 0 0 {name=l437 lab=DET4}
C {lab_pin.sym} 1320 2630 0 0 {name=l438 lab=VSS}
C {lab_pin.sym} 1320 2600 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 1280 2600 0 0 {name=l440 lab=R4S}
C {sym/pfet.sym} 1560 2600 0 0 {name=M111 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2570 0 0 {name=l441 lab=VDD}
C {lab_pin.sym} 1580 2630 0 0 {name=l442 lab=R4C}
C {lab_pin.sym} 1580 2600 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 1540 2600 0 0 {name=l444 lab=DET4}
C {sym/pfet.sym} 1820 2600 0 0 {name=M112 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 2570 0 0 {name=l445 lab=R4C}
C {lab_pin.sym} 1840 2630 0 0 {name=l446 lab=R4S}
C {lab_pin.sym} 1840 2600 0 0 {name=l447 lab=VDD}
C {lab_pin.sym} 1800 2600 0 0 {name=l448 lab=RCK}
C {sym/nfet.sym} 0 2800 0 0 {name=M113 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2770 0 0 {name=l449 lab=R4S}
C {lab_pin.sym} 20 2830 0 0 {name=l450 lab=R4E}
C {lab_pin.sym} 20 2800 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} -20 2800 0 0 {name=l452 lab=RCKN}
C {sym/nfet.sym} 260 2800 0 0 {name=M114 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 2770 0 0 {name=l453 lab=R4E}
C {lab_pin.sym} 280 2830 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 280 2800 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 240 2800 0 0 {name=l456 lab=DET4}
C {sym/nfet.sym} 520 2800 0 0 {name=M115 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2770 0 0 {name=l457 lab=R5M}
C {lab_pin.sym} 540 2830 0 0 {name=l458 lab=LATE}
C {lab_pin.sym} 540 2800 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 500 2800 0 0 {name=l460 lab=RCKN}
T {static: DET holds 2 ns at 105 C} 560 2740 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 2800 0 0 {name=M116 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 2770 0 0 {name=l461 lab=LATE}
C {lab_pin.sym} 800 2830 0 0 {name=l462 lab=R5M}
C {lab_pin.sym} 800 2800 0 0 {name=l463 lab=VDD}
C {lab_pin.sym} 760 2800 0 0 {name=l464 lab=RCK}
C {sym/pfet.sym} 1040 2800 0 0 {name=M117 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2770 0 0 {name=l465 lab=VDD}
C {lab_pin.sym} 1060 2830 0 0 {name=l466 lab=R5MB}
C {lab_pin.sym} 1060 2800 0 0 {name=l467 lab=VDD}
C {lab_pin.sym} 1020 2800 0 0 {name=l468 lab=R5M}
C {sym/nfet.sym} 1300 2800 0 0 {name=M118 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 2770 0 0 {name=l469 lab=R5MB}
C {lab_pin.sym} 1320 2830 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 1320 2800 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 1280 2800 0 0 {name=l472 lab=R5M}
C {sym/pfet.sym} 1560 2800 0 0 {name=M119 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2770 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} 1580 2830 0 0 {name=l474 lab=R5A}
C {lab_pin.sym} 1580 2800 0 0 {name=l475 lab=VDD}
C {lab_pin.sym} 1540 2800 0 0 {name=l476 lab=R5MB}
T {1 fin: clocked keeper} 1600 2740 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2800 0 0 {name=M120 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 2770 0 0 {name=l477 lab=R5A}
C {lab_pin.sym} 1840 2830 0 0 {name=l478 lab=R5M}
C {lab_pin.sym} 1840 2800 0 0 {name=l479 lab=VDD}
C {lab_pin.sym} 1800 2800 0 0 {name=l480 lab=RCKN}
C {sym/nfet.sym} 0 3000 0 0 {name=M121 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 2970 0 0 {name=l481 lab=R5M}
C {lab_pin.sym} 20 3030 0 0 {name=l482 lab=R5B}
C {lab_pin.sym} 20 3000 0 0 {name=l483 lab=VSS}
C {lab_pin.sym} -20 3000 0 0 {name=l484 lab=RCK}
C {sym/nfet.sym} 260 3000 0 0 {name=M122 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 2970 0 0 {name=l485 lab=R5B}
C {lab_pin.sym} 280 3030 0 0 {name=l486 lab=VSS}
C {lab_pin.sym} 280 3000 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 240 3000 0 0 {name=l488 lab=R5MB}
C {sym/nfet.sym} 520 3000 0 0 {name=M123 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2970 0 0 {name=l489 lab=R5S}
C {lab_pin.sym} 540 3030 0 0 {name=l490 lab=R5MB}
C {lab_pin.sym} 540 3000 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 500 3000 0 0 {name=l492 lab=RCK}
C {sym/pfet.sym} 780 3000 0 0 {name=M124 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 800 2970 0 0 {name=l493 lab=R5MB}
C {lab_pin.sym} 800 3030 0 0 {name=l494 lab=R5S}
C {lab_pin.sym} 800 3000 0 0 {name=l495 lab=VDD}
C {lab_pin.sym} 760 3000 0 0 {name=l496 lab=RCKN}
C {sym/pfet.sym} 1040 3000 0 0 {name=M125 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 2970 0 0 {name=l497 lab=VDD}
C {lab_pin.sym} 1060 3030 0 0 {name=l498 lab=DET5}
C {lab_pin.sym} 1060 3000 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 1020 3000 0 0 {name=l500 lab=R5S}
C {sym/nfet.sym} 1300 3000 0 0 {name=M126 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 2970 0 0 {name=l501 lab=DET5}
C {lab_pin.sym} 1320 3030 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} 1320 3000 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 1280 3000 0 0 {name=l504 lab=R5S}
C {sym/pfet.sym} 1560 3000 0 0 {name=M127 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2970 0 0 {name=l505 lab=VDD}
C {lab_pin.sym} 1580 3030 0 0 {name=l506 lab=R5C}
C {lab_pin.sym} 1580 3000 0 0 {name=l507 lab=VDD}
C {lab_pin.sym} 1540 3000 0 0 {name=l508 lab=DET5}
C {sym/pfet.sym} 1820 3000 0 0 {name=M128 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1840 2970 0 0 {name=l509 lab=R5C}
C {lab_pin.sym} 1840 3030 0 0 {name=l510 lab=R5S}
C {lab_pin.sym} 1840 3000 0 0 {name=l511 lab=VDD}
C {lab_pin.sym} 1800 3000 0 0 {name=l512 lab=RCK}
C {sym/nfet.sym} 0 3200 0 0 {name=M129 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3170 0 0 {name=l513 lab=R5S}
C {lab_pin.sym} 20 3230 0 0 {name=l514 lab=R5E}
C {lab_pin.sym} 20 3200 0 0 {name=l515 lab=VSS}
C {lab_pin.sym} -20 3200 0 0 {name=l516 lab=RCKN}
C {sym/nfet.sym} 260 3200 0 0 {name=M130 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 3170 0 0 {name=l517 lab=R5E}
C {lab_pin.sym} 280 3230 0 0 {name=l518 lab=VSS}
C {lab_pin.sym} 280 3200 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 240 3200 0 0 {name=l520 lab=DET5}
C {sym/cap.sym} 520 3200 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 3170 0 0 {name=l521 lab=CLKN}
C {lab_pin.sym} 520 3230 0 0 {name=l522 lab=VSS}
C {sym/cap.sym} 780 3200 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 3170 0 0 {name=l523 lab=HAP}
C {lab_pin.sym} 780 3230 0 0 {name=l524 lab=VSS}
C {sym/cap.sym} 1040 3200 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 3170 0 0 {name=l525 lab=HAX}
C {lab_pin.sym} 1040 3230 0 0 {name=l526 lab=VSS}
C {sym/cap.sym} 1300 3200 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 3170 0 0 {name=l527 lab=HAY}
C {lab_pin.sym} 1300 3230 0 0 {name=l528 lab=VSS}
C {sym/cap.sym} 1560 3200 0 0 {name=C5 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 3170 0 0 {name=l529 lab=HAE}
C {lab_pin.sym} 1560 3230 0 0 {name=l530 lab=VSS}
C {sym/cap.sym} 1820 3200 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 3170 0 0 {name=l531 lab=HAU}
C {lab_pin.sym} 1820 3230 0 0 {name=l532 lab=VSS}
C {sym/cap.sym} 0 3400 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 3370 0 0 {name=l533 lab=HAD}
C {lab_pin.sym} 0 3430 0 0 {name=l534 lab=VSS}
C {sym/cap.sym} 260 3400 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 3370 0 0 {name=l535 lab=HALF}
C {lab_pin.sym} 260 3430 0 0 {name=l536 lab=VSS}
C {sym/cap.sym} 520 3400 0 0 {name=C9 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 3370 0 0 {name=l537 lab=HALFN}
C {lab_pin.sym} 520 3430 0 0 {name=l538 lab=VSS}
C {sym/cap.sym} 780 3400 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 3370 0 0 {name=l539 lab=QAP}
C {lab_pin.sym} 780 3430 0 0 {name=l540 lab=VSS}
C {sym/cap.sym} 1040 3400 0 0 {name=C11 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 3370 0 0 {name=l541 lab=QAX}
C {lab_pin.sym} 1040 3430 0 0 {name=l542 lab=VSS}
C {sym/cap.sym} 1300 3400 0 0 {name=C12 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 3370 0 0 {name=l543 lab=QAY}
C {lab_pin.sym} 1300 3430 0 0 {name=l544 lab=VSS}
C {sym/cap.sym} 1560 3400 0 0 {name=C13 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 3370 0 0 {name=l545 lab=QAE}
C {lab_pin.sym} 1560 3430 0 0 {name=l546 lab=VSS}
C {sym/cap.sym} 1820 3400 0 0 {name=C14 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 3370 0 0 {name=l547 lab=QAU}
C {lab_pin.sym} 1820 3430 0 0 {name=l548 lab=VSS}
C {sym/cap.sym} 0 3600 0 0 {name=C15 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 3570 0 0 {name=l549 lab=QAD}
C {lab_pin.sym} 0 3630 0 0 {name=l550 lab=VSS}
C {sym/cap.sym} 260 3600 0 0 {name=C16 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 3570 0 0 {name=l551 lab=QUARTER}
C {lab_pin.sym} 260 3630 0 0 {name=l552 lab=VSS}
C {sym/cap.sym} 520 3600 0 0 {name=C17 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 3570 0 0 {name=l553 lab=QUARTERN}
C {lab_pin.sym} 520 3630 0 0 {name=l554 lab=VSS}
C {sym/cap.sym} 780 3600 0 0 {name=C18 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 3570 0 0 {name=l555 lab=RCKN}
C {lab_pin.sym} 780 3630 0 0 {name=l556 lab=VSS}
C {sym/cap.sym} 1040 3600 0 0 {name=C19 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 3570 0 0 {name=l557 lab=RCK}
C {lab_pin.sym} 1040 3630 0 0 {name=l558 lab=VSS}
C {sym/cap.sym} 1300 3600 0 0 {name=C20 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 3570 0 0 {name=l559 lab=R0M}
C {lab_pin.sym} 1300 3630 0 0 {name=l560 lab=VSS}
C {sym/cap.sym} 1560 3600 0 0 {name=C21 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 3570 0 0 {name=l561 lab=R0MB}
C {lab_pin.sym} 1560 3630 0 0 {name=l562 lab=VSS}
C {sym/cap.sym} 1820 3600 0 0 {name=C22 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 3570 0 0 {name=l563 lab=R0S}
C {lab_pin.sym} 1820 3630 0 0 {name=l564 lab=VSS}
C {sym/cap.sym} 0 3800 0 0 {name=C23 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 3770 0 0 {name=l565 lab=R0A}
C {lab_pin.sym} 0 3830 0 0 {name=l566 lab=VSS}
C {sym/cap.sym} 260 3800 0 0 {name=C24 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 3770 0 0 {name=l567 lab=R0B}
C {lab_pin.sym} 260 3830 0 0 {name=l568 lab=VSS}
C {sym/cap.sym} 520 3800 0 0 {name=C25 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 3770 0 0 {name=l569 lab=R0C}
C {lab_pin.sym} 520 3830 0 0 {name=l570 lab=VSS}
C {sym/cap.sym} 780 3800 0 0 {name=C26 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 3770 0 0 {name=l571 lab=R0E}
C {lab_pin.sym} 780 3830 0 0 {name=l572 lab=VSS}
C {sym/cap.sym} 1040 3800 0 0 {name=C27 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 3770 0 0 {name=l573 lab=R1M}
C {lab_pin.sym} 1040 3830 0 0 {name=l574 lab=VSS}
C {sym/cap.sym} 1300 3800 0 0 {name=C28 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 3770 0 0 {name=l575 lab=R1MB}
C {lab_pin.sym} 1300 3830 0 0 {name=l576 lab=VSS}
C {sym/cap.sym} 1560 3800 0 0 {name=C29 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 3770 0 0 {name=l577 lab=R1S}
C {lab_pin.sym} 1560 3830 0 0 {name=l578 lab=VSS}
C {sym/cap.sym} 1820 3800 0 0 {name=C30 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 3770 0 0 {name=l579 lab=R1A}
C {lab_pin.sym} 1820 3830 0 0 {name=l580 lab=VSS}
C {sym/cap.sym} 0 4000 0 0 {name=C31 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 3970 0 0 {name=l581 lab=R1B}
C {lab_pin.sym} 0 4030 0 0 {name=l582 lab=VSS}
C {sym/cap.sym} 260 4000 0 0 {name=C32 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 3970 0 0 {name=l583 lab=R1C}
C {lab_pin.sym} 260 4030 0 0 {name=l584 lab=VSS}
C {sym/cap.sym} 520 4000 0 0 {name=C33 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 3970 0 0 {name=l585 lab=R1E}
C {lab_pin.sym} 520 4030 0 0 {name=l586 lab=VSS}
C {sym/cap.sym} 780 4000 0 0 {name=C34 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 3970 0 0 {name=l587 lab=R2M}
C {lab_pin.sym} 780 4030 0 0 {name=l588 lab=VSS}
C {sym/cap.sym} 1040 4000 0 0 {name=C35 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 3970 0 0 {name=l589 lab=R2MB}
C {lab_pin.sym} 1040 4030 0 0 {name=l590 lab=VSS}
C {sym/cap.sym} 1300 4000 0 0 {name=C36 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 3970 0 0 {name=l591 lab=R2S}
C {lab_pin.sym} 1300 4030 0 0 {name=l592 lab=VSS}
C {sym/cap.sym} 1560 4000 0 0 {name=C37 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 3970 0 0 {name=l593 lab=R2A}
C {lab_pin.sym} 1560 4030 0 0 {name=l594 lab=VSS}
C {sym/cap.sym} 1820 4000 0 0 {name=C38 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 3970 0 0 {name=l595 lab=R2B}
C {lab_pin.sym} 1820 4030 0 0 {name=l596 lab=VSS}
C {sym/cap.sym} 0 4200 0 0 {name=C39 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 4170 0 0 {name=l597 lab=R2C}
C {lab_pin.sym} 0 4230 0 0 {name=l598 lab=VSS}
C {sym/cap.sym} 260 4200 0 0 {name=C40 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 4170 0 0 {name=l599 lab=R2E}
C {lab_pin.sym} 260 4230 0 0 {name=l600 lab=VSS}
C {sym/cap.sym} 520 4200 0 0 {name=C41 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 4170 0 0 {name=l601 lab=R3M}
C {lab_pin.sym} 520 4230 0 0 {name=l602 lab=VSS}
C {sym/cap.sym} 780 4200 0 0 {name=C42 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 4170 0 0 {name=l603 lab=R3MB}
C {lab_pin.sym} 780 4230 0 0 {name=l604 lab=VSS}
C {sym/cap.sym} 1040 4200 0 0 {name=C43 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 4170 0 0 {name=l605 lab=R3S}
C {lab_pin.sym} 1040 4230 0 0 {name=l606 lab=VSS}
C {sym/cap.sym} 1300 4200 0 0 {name=C44 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 4170 0 0 {name=l607 lab=R3A}
C {lab_pin.sym} 1300 4230 0 0 {name=l608 lab=VSS}
C {sym/cap.sym} 1560 4200 0 0 {name=C45 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 4170 0 0 {name=l609 lab=R3B}
C {lab_pin.sym} 1560 4230 0 0 {name=l610 lab=VSS}
C {sym/cap.sym} 1820 4200 0 0 {name=C46 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 4170 0 0 {name=l611 lab=R3C}
C {lab_pin.sym} 1820 4230 0 0 {name=l612 lab=VSS}
C {sym/cap.sym} 0 4400 0 0 {name=C47 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 4370 0 0 {name=l613 lab=R3E}
C {lab_pin.sym} 0 4430 0 0 {name=l614 lab=VSS}
C {sym/cap.sym} 260 4400 0 0 {name=C48 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 4370 0 0 {name=l615 lab=R4M}
C {lab_pin.sym} 260 4430 0 0 {name=l616 lab=VSS}
C {sym/cap.sym} 520 4400 0 0 {name=C49 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 4370 0 0 {name=l617 lab=R4MB}
C {lab_pin.sym} 520 4430 0 0 {name=l618 lab=VSS}
C {sym/cap.sym} 780 4400 0 0 {name=C50 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 4370 0 0 {name=l619 lab=R4S}
C {lab_pin.sym} 780 4430 0 0 {name=l620 lab=VSS}
C {sym/cap.sym} 1040 4400 0 0 {name=C51 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 4370 0 0 {name=l621 lab=R4A}
C {lab_pin.sym} 1040 4430 0 0 {name=l622 lab=VSS}
C {sym/cap.sym} 1300 4400 0 0 {name=C52 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 4370 0 0 {name=l623 lab=R4B}
C {lab_pin.sym} 1300 4430 0 0 {name=l624 lab=VSS}
C {sym/cap.sym} 1560 4400 0 0 {name=C53 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 4370 0 0 {name=l625 lab=R4C}
C {lab_pin.sym} 1560 4430 0 0 {name=l626 lab=VSS}
C {sym/cap.sym} 1820 4400 0 0 {name=C54 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 4370 0 0 {name=l627 lab=R4E}
C {lab_pin.sym} 1820 4430 0 0 {name=l628 lab=VSS}
C {sym/cap.sym} 0 4600 0 0 {name=C55 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 4570 0 0 {name=l629 lab=R5M}
C {lab_pin.sym} 0 4630 0 0 {name=l630 lab=VSS}
C {sym/cap.sym} 260 4600 0 0 {name=C56 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 4570 0 0 {name=l631 lab=R5MB}
C {lab_pin.sym} 260 4630 0 0 {name=l632 lab=VSS}
C {sym/cap.sym} 520 4600 0 0 {name=C57 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 4570 0 0 {name=l633 lab=R5S}
C {lab_pin.sym} 520 4630 0 0 {name=l634 lab=VSS}
C {sym/cap.sym} 780 4600 0 0 {name=C58 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 4570 0 0 {name=l635 lab=R5A}
C {lab_pin.sym} 780 4630 0 0 {name=l636 lab=VSS}
C {sym/cap.sym} 1040 4600 0 0 {name=C59 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 4570 0 0 {name=l637 lab=R5B}
C {lab_pin.sym} 1040 4630 0 0 {name=l638 lab=VSS}
C {sym/cap.sym} 1300 4600 0 0 {name=C60 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 4570 0 0 {name=l639 lab=R5C}
C {lab_pin.sym} 1300 4630 0 0 {name=l640 lab=VSS}
C {sym/cap.sym} 1560 4600 0 0 {name=C61 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1560 4570 0 0 {name=l641 lab=R5E}
C {lab_pin.sym} 1560 4630 0 0 {name=l642 lab=VSS}
