v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=REF}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=FB}
C {ipin.sym} 0 -440 0 0 {name=p5 lab=CKB}
C {ipin.sym} 0 -400 0 0 {name=p6 lab=EN}
C {ipin.sym} 0 -360 0 0 {name=p7 lab=BLKUP}
C {ipin.sym} 0 -320 0 0 {name=p8 lab=BLKDN}
C {opin.sym} 300 -280 0 0 {name=p9 lab=UP}
C {opin.sym} 300 -240 0 0 {name=p10 lab=UPB}
C {opin.sym} 300 -200 0 0 {name=p11 lab=DN}
C {opin.sym} 300 -160 0 0 {name=p12 lab=DNB}
C {sym/pfet.sym} 600 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
T {2 fins: one CKB load} 640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 0 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 620 30 0 0 {name=l2 lab=CKN}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VDD}
C {sym/nfet.sym} 860 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
T {2 fins: one CKB load} 900 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 0 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 880 -30 0 0 {name=l6 lab=CKN}
C {lab_pin.sym} 880 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 1120 0 0 0 {name=M3 model=pmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1160 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=EN1_X}
C {lab_pin.sym} 1140 -30 0 0 {name=l11 lab=EN1_PX}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=VDD}
C {sym/pfet.sym} 1380 0 0 0 {name=M4 model=pmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1420 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 0 0 0 {name=l13 lab=CKN}
C {lab_pin.sym} 1400 30 0 0 {name=l14 lab=EN1_PX}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
C {sym/nfet.sym} 1640 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1680 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 0 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 1660 -30 0 0 {name=l18 lab=EN1_X}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=VSS}
C {sym/pfet.sym} 1900 0 0 0 {name=M6 model=pmos_lvt nfin=2 l=20n}
T {2 fins: half a period} 1940 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 0 0 0 {name=l21 lab=CKN}
C {lab_pin.sym} 1920 30 0 0 {name=l22 lab=EN1_Y}
C {lab_pin.sym} 1920 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1920 0 0 0 {name=l24 lab=VDD}
C {sym/nfet.sym} 2160 0 0 0 {name=M7 model=nmos_lvt nfin=2 l=20n}
T {2 fins: resolves in ps} 2200 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 0 0 0 {name=l25 lab=CKN}
C {lab_pin.sym} 2180 -30 0 0 {name=l26 lab=EN1_Y}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=EN1_NY}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=VSS}
C {sym/nfet.sym} 2420 0 0 0 {name=M8 model=nmos_lvt nfin=2 l=20n}
T {2 fins: resolves in ps} 2460 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 0 0 0 {name=l29 lab=EN1_X}
C {lab_pin.sym} 2440 -30 0 0 {name=l30 lab=EN1_NY}
C {lab_pin.sym} 2440 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2440 0 0 0 {name=l32 lab=VSS}
C {sym/pfet.sym} 2680 0 0 0 {name=M9 model=pmos_lvt nfin=2 l=20n}
T {2 fins: light load} 2720 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 0 0 0 {name=l33 lab=EN1_Y}
C {lab_pin.sym} 2700 30 0 0 {name=l34 lab=EN1_QB}
C {lab_pin.sym} 2700 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2700 0 0 0 {name=l36 lab=VDD}
C {sym/nfet.sym} 2940 0 0 0 {name=M10 model=nmos_lvt nfin=2 l=20n}
T {2 fins: light load} 2980 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 0 0 0 {name=l37 lab=CKN}
C {lab_pin.sym} 2960 -30 0 0 {name=l38 lab=EN1_QB}
C {lab_pin.sym} 2960 30 0 0 {name=l39 lab=EN1_NQ}
C {lab_pin.sym} 2960 0 0 0 {name=l40 lab=VSS}
C {sym/nfet.sym} 600 160 0 0 {name=M11 model=nmos_lvt nfin=2 l=20n}
T {2 fins: light load} 640 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 160 0 0 {name=l41 lab=EN1_Y}
C {lab_pin.sym} 620 130 0 0 {name=l42 lab=EN1_NQ}
C {lab_pin.sym} 620 190 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l44 lab=VSS}
C {sym/pfet.sym} 860 160 0 0 {name=M12 model=pmos_lvt nfin=2 l=20n}
T {2 fins: separates the flops} 900 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 160 0 0 {name=l45 lab=EN1_QB}
C {lab_pin.sym} 880 190 0 0 {name=l46 lab=EN1_Q}
C {lab_pin.sym} 880 130 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 880 160 0 0 {name=l48 lab=VDD}
C {sym/nfet.sym} 1120 160 0 0 {name=M13 model=nmos_lvt nfin=2 l=20n}
T {2 fins: separates the flops} 1160 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 160 0 0 {name=l49 lab=EN1_QB}
C {lab_pin.sym} 1140 130 0 0 {name=l50 lab=EN1_Q}
C {lab_pin.sym} 1140 190 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1140 160 0 0 {name=l52 lab=VSS}
C {sym/pfet.sym} 1380 160 0 0 {name=M14 model=pmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1420 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 160 0 0 {name=l53 lab=EN1_Q}
C {lab_pin.sym} 1400 190 0 0 {name=l54 lab=EN2_X}
C {lab_pin.sym} 1400 130 0 0 {name=l55 lab=EN2_PX}
C {lab_pin.sym} 1400 160 0 0 {name=l56 lab=VDD}
C {sym/pfet.sym} 1640 160 0 0 {name=M15 model=pmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1680 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 160 0 0 {name=l57 lab=CKN}
C {lab_pin.sym} 1660 190 0 0 {name=l58 lab=EN2_PX}
C {lab_pin.sym} 1660 130 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1660 160 0 0 {name=l60 lab=VDD}
C {sym/nfet.sym} 1900 160 0 0 {name=M16 model=nmos_lvt nfin=2 l=20n}
T {2 fins: EN is slow} 1940 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 160 0 0 {name=l61 lab=EN1_Q}
C {lab_pin.sym} 1920 130 0 0 {name=l62 lab=EN2_X}
C {lab_pin.sym} 1920 190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1920 160 0 0 {name=l64 lab=VSS}
C {sym/pfet.sym} 2160 160 0 0 {name=M17 model=pmos_lvt nfin=2 l=20n}
T {2 fins: half a period} 2200 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 160 0 0 {name=l65 lab=CKN}
C {lab_pin.sym} 2180 190 0 0 {name=l66 lab=EN2_Y}
C {lab_pin.sym} 2180 130 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2180 160 0 0 {name=l68 lab=VDD}
C {sym/nfet.sym} 2420 160 0 0 {name=M18 model=nmos_lvt nfin=2 l=20n}
T {2 fins: resolves in ps} 2460 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 160 0 0 {name=l69 lab=CKN}
C {lab_pin.sym} 2440 130 0 0 {name=l70 lab=EN2_Y}
C {lab_pin.sym} 2440 190 0 0 {name=l71 lab=EN2_NY}
C {lab_pin.sym} 2440 160 0 0 {name=l72 lab=VSS}
C {sym/nfet.sym} 2680 160 0 0 {name=M19 model=nmos_lvt nfin=2 l=20n}
T {2 fins: resolves in ps} 2720 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 160 0 0 {name=l73 lab=EN2_X}
C {lab_pin.sym} 2700 130 0 0 {name=l74 lab=EN2_NY}
C {lab_pin.sym} 2700 190 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2700 160 0 0 {name=l76 lab=VSS}
C {sym/pfet.sym} 2940 160 0 0 {name=M20 model=pmos_lvt nfin=2 l=20n}
T {2 fins: light load} 2980 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 160 0 0 {name=l77 lab=EN2_Y}
C {lab_pin.sym} 2960 190 0 0 {name=l78 lab=ENRB}
C {lab_pin.sym} 2960 130 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2960 160 0 0 {name=l80 lab=VDD}
C {sym/nfet.sym} 600 320 0 0 {name=M21 model=nmos_lvt nfin=2 l=20n}
T {2 fins: light load} 640 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 320 0 0 {name=l81 lab=CKN}
C {lab_pin.sym} 620 290 0 0 {name=l82 lab=ENRB}
C {lab_pin.sym} 620 350 0 0 {name=l83 lab=EN2_NQ}
C {lab_pin.sym} 620 320 0 0 {name=l84 lab=VSS}
C {sym/nfet.sym} 860 320 0 0 {name=M22 model=nmos_lvt nfin=2 l=20n}
T {2 fins: light load} 900 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 320 0 0 {name=l85 lab=EN2_Y}
C {lab_pin.sym} 880 290 0 0 {name=l86 lab=EN2_NQ}
C {lab_pin.sym} 880 350 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 880 320 0 0 {name=l88 lab=VSS}
C {sym/pfet.sym} 1120 320 0 0 {name=M23 model=pmos_lvt nfin=2 l=20n}
T {2 fins: static data gate} 1160 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 320 0 0 {name=l89 lab=ENRB}
C {lab_pin.sym} 1140 350 0 0 {name=l90 lab=U_NOR}
C {lab_pin.sym} 1140 290 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1140 320 0 0 {name=l92 lab=VDD}
C {sym/pfet.sym} 1380 320 0 0 {name=M24 model=pmos_lvt nfin=2 l=20n}
T {2 fins: static data gate} 1420 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 320 0 0 {name=l93 lab=BLKUP}
C {lab_pin.sym} 1400 350 0 0 {name=l94 lab=DU}
C {lab_pin.sym} 1400 290 0 0 {name=l95 lab=U_NOR}
C {lab_pin.sym} 1400 320 0 0 {name=l96 lab=VDD}
C {sym/nfet.sym} 1640 320 0 0 {name=M25 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static data gate} 1680 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 320 0 0 {name=l97 lab=ENRB}
C {lab_pin.sym} 1660 290 0 0 {name=l98 lab=DU}
C {lab_pin.sym} 1660 350 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1660 320 0 0 {name=l100 lab=VSS}
C {sym/nfet.sym} 1900 320 0 0 {name=M26 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static data gate} 1940 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 320 0 0 {name=l101 lab=BLKUP}
C {lab_pin.sym} 1920 290 0 0 {name=l102 lab=DU}
C {lab_pin.sym} 1920 350 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1920 320 0 0 {name=l104 lab=VSS}
C {sym/pfet.sym} 2160 320 0 0 {name=M27 model=pmos_lvt nfin=2 l=20n}
T {minimum: static} 2200 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 320 0 0 {name=l105 lab=DU}
C {lab_pin.sym} 2180 350 0 0 {name=l106 lab=DBU}
C {lab_pin.sym} 2180 290 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2180 320 0 0 {name=l108 lab=VDD}
C {sym/nfet.sym} 2420 320 0 0 {name=M28 model=nmos_lvt nfin=1 l=20n}
T {minimum: static} 2460 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 320 0 0 {name=l109 lab=DU}
C {lab_pin.sym} 2440 290 0 0 {name=l110 lab=DBU}
C {lab_pin.sym} 2440 350 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2440 320 0 0 {name=l112 lab=VSS}
C {sym/pfet.sym} 2680 320 0 0 {name=M29 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge has half a period} 2720 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 320 0 0 {name=l113 lab=DBU}
C {lab_pin.sym} 2700 350 0 0 {name=l114 lab=U_S1}
C {lab_pin.sym} 2700 290 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2700 320 0 0 {name=l116 lab=VDD}
C {sym/pfet.sym} 2940 320 0 0 {name=M30 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge has half a period} 2980 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 320 0 0 {name=l117 lab=RST}
C {lab_pin.sym} 2960 350 0 0 {name=l118 lab=U_S2}
C {lab_pin.sym} 2960 290 0 0 {name=l119 lab=U_S1}
C {lab_pin.sym} 2960 320 0 0 {name=l120 lab=VDD}
C {sym/pfet.sym} 600 480 0 0 {name=M31 model=pmos_lvt nfin=2 l=20n}
T {2 fins: small load on REF/FB} 640 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 480 0 0 {name=l121 lab=REF}
C {lab_pin.sym} 620 510 0 0 {name=l122 lab=AU}
C {lab_pin.sym} 620 450 0 0 {name=l123 lab=U_S2}
C {lab_pin.sym} 620 480 0 0 {name=l124 lab=VDD}
C {sym/nfet.sym} 860 480 0 0 {name=M32 model=nmos_lvt nfin=4 l=20n}
T {4 fins: reset path} 900 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 480 0 0 {name=l125 lab=RST}
C {lab_pin.sym} 880 450 0 0 {name=l126 lab=AU}
C {lab_pin.sym} 880 510 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l128 lab=VSS}
C {sym/nfet.sym} 1120 480 0 0 {name=M33 model=nmos_lvt nfin=1 l=20n}
T {1 fin: clear is slow} 1160 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 480 0 0 {name=l129 lab=DBU}
C {lab_pin.sym} 1140 450 0 0 {name=l130 lab=AU}
C {lab_pin.sym} 1140 510 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1140 480 0 0 {name=l132 lab=VSS}
C {sym/pfet.sym} 1380 480 0 0 {name=M34 model=pmos_lvt nfin=6 l=20n}
T {6 fins: reset path, under 30 ps at ss} 1420 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 480 0 0 {name=l133 lab=AU}
C {lab_pin.sym} 1400 510 0 0 {name=l134 lab=BU}
C {lab_pin.sym} 1400 450 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1400 480 0 0 {name=l136 lab=VDD}
C {sym/nfet.sym} 1640 480 0 0 {name=M35 model=nmos_lvt nfin=4 l=20n}
T {4 fins: clock to output} 1680 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 480 0 0 {name=l137 lab=REF}
C {lab_pin.sym} 1660 450 0 0 {name=l138 lab=BU}
C {lab_pin.sym} 1660 510 0 0 {name=l139 lab=U_S3}
C {lab_pin.sym} 1660 480 0 0 {name=l140 lab=VSS}
C {sym/nfet.sym} 1900 480 0 0 {name=M36 model=nmos_lvt nfin=4 l=20n}
T {4 fins: clock to output} 1940 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 480 0 0 {name=l141 lab=AU}
C {lab_pin.sym} 1920 450 0 0 {name=l142 lab=U_S3}
C {lab_pin.sym} 1920 510 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1920 480 0 0 {name=l144 lab=VSS}
C {sym/pfet.sym} 2160 480 0 0 {name=M37 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset tap off the outputs} 2200 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 480 0 0 {name=l145 lab=BU}
C {lab_pin.sym} 2180 510 0 0 {name=l146 lab=U_R}
C {lab_pin.sym} 2180 450 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2180 480 0 0 {name=l148 lab=VDD}
C {sym/nfet.sym} 2420 480 0 0 {name=M38 model=nmos_lvt nfin=2 l=20n}
T {2 fins: reset tap off the outputs} 2460 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 480 0 0 {name=l149 lab=BU}
C {lab_pin.sym} 2440 450 0 0 {name=l150 lab=U_R}
C {lab_pin.sym} 2440 510 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2440 480 0 0 {name=l152 lab=VSS}
C {sym/pfet.sym} 2680 480 0 0 {name=M39 model=pmos_lvt nfin=2 l=20n}
T {2 fins: complement path} 2720 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 480 0 0 {name=l153 lab=BU}
C {lab_pin.sym} 2700 510 0 0 {name=l154 lab=U_M}
C {lab_pin.sym} 2700 450 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2700 480 0 0 {name=l156 lab=VDD}
C {sym/nfet.sym} 2940 480 0 0 {name=M40 model=nmos_lvt nfin=2 l=20n}
T {2 fins: complement path} 2980 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 480 0 0 {name=l157 lab=BU}
C {lab_pin.sym} 2960 450 0 0 {name=l158 lab=U_M}
C {lab_pin.sym} 2960 510 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2960 480 0 0 {name=l160 lab=VSS}
C {sym/pfet.sym} 600 640 0 0 {name=M41 model=pmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 640 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 640 0 0 {name=l161 lab=U_M}
C {lab_pin.sym} 620 670 0 0 {name=l162 lab=UPB}
C {lab_pin.sym} 620 610 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 620 640 0 0 {name=l164 lab=VDD}
C {sym/nfet.sym} 860 640 0 0 {name=M42 model=nmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 900 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 640 0 0 {name=l165 lab=U_M}
C {lab_pin.sym} 880 610 0 0 {name=l166 lab=UPB}
C {lab_pin.sym} 880 670 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 880 640 0 0 {name=l168 lab=VSS}
C {sym/nfet.sym} 1120 640 0 0 {name=M43 model=nmos_lvt nfin=2 l=20n}
T {2 fins: matches the complement inverter} 1160 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 640 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1140 610 0 0 {name=l170 lab=U_T}
C {lab_pin.sym} 1140 670 0 0 {name=l171 lab=BU}
C {lab_pin.sym} 1140 640 0 0 {name=l172 lab=VSS}
C {sym/pfet.sym} 1380 640 0 0 {name=M44 model=pmos_lvt nfin=2 l=20n}
T {2 fins: matches the complement inverter} 1420 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 640 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1400 670 0 0 {name=l174 lab=U_T}
C {lab_pin.sym} 1400 610 0 0 {name=l175 lab=BU}
C {lab_pin.sym} 1400 640 0 0 {name=l176 lab=VDD}
C {sym/pfet.sym} 1640 640 0 0 {name=M45 model=pmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 1680 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 640 0 0 {name=l177 lab=U_T}
C {lab_pin.sym} 1660 670 0 0 {name=l178 lab=UP}
C {lab_pin.sym} 1660 610 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l180 lab=VDD}
C {sym/nfet.sym} 1900 640 0 0 {name=M46 model=nmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 1940 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 640 0 0 {name=l181 lab=U_T}
C {lab_pin.sym} 1920 610 0 0 {name=l182 lab=UP}
C {lab_pin.sym} 1920 670 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1920 640 0 0 {name=l184 lab=VSS}
C {sym/pfet.sym} 2160 640 0 0 {name=M47 model=pmos_lvt nfin=2 l=20n}
T {2 fins: static data gate} 2200 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 640 0 0 {name=l185 lab=ENRB}
C {lab_pin.sym} 2180 670 0 0 {name=l186 lab=D_NOR}
C {lab_pin.sym} 2180 610 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2180 640 0 0 {name=l188 lab=VDD}
C {sym/pfet.sym} 2420 640 0 0 {name=M48 model=pmos_lvt nfin=2 l=20n}
T {2 fins: static data gate} 2460 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 640 0 0 {name=l189 lab=BLKDN}
C {lab_pin.sym} 2440 670 0 0 {name=l190 lab=DD}
C {lab_pin.sym} 2440 610 0 0 {name=l191 lab=D_NOR}
C {lab_pin.sym} 2440 640 0 0 {name=l192 lab=VDD}
C {sym/nfet.sym} 2680 640 0 0 {name=M49 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static data gate} 2720 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 640 0 0 {name=l193 lab=ENRB}
C {lab_pin.sym} 2700 610 0 0 {name=l194 lab=DD}
C {lab_pin.sym} 2700 670 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2700 640 0 0 {name=l196 lab=VSS}
C {sym/nfet.sym} 2940 640 0 0 {name=M50 model=nmos_lvt nfin=1 l=20n}
T {1 fin: static data gate} 2980 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 640 0 0 {name=l197 lab=BLKDN}
C {lab_pin.sym} 2960 610 0 0 {name=l198 lab=DD}
C {lab_pin.sym} 2960 670 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2960 640 0 0 {name=l200 lab=VSS}
C {sym/pfet.sym} 600 800 0 0 {name=M51 model=pmos_lvt nfin=2 l=20n}
T {minimum: static} 640 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 800 0 0 {name=l201 lab=DD}
C {lab_pin.sym} 620 830 0 0 {name=l202 lab=DBD}
C {lab_pin.sym} 620 770 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l204 lab=VDD}
C {sym/nfet.sym} 860 800 0 0 {name=M52 model=nmos_lvt nfin=1 l=20n}
T {minimum: static} 900 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 800 0 0 {name=l205 lab=DD}
C {lab_pin.sym} 880 770 0 0 {name=l206 lab=DBD}
C {lab_pin.sym} 880 830 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l208 lab=VSS}
C {sym/pfet.sym} 1120 800 0 0 {name=M53 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge has half a period} 1160 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 800 0 0 {name=l209 lab=DBD}
C {lab_pin.sym} 1140 830 0 0 {name=l210 lab=D_S1}
C {lab_pin.sym} 1140 770 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1140 800 0 0 {name=l212 lab=VDD}
C {sym/pfet.sym} 1380 800 0 0 {name=M54 model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharge has half a period} 1420 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 800 0 0 {name=l213 lab=RST}
C {lab_pin.sym} 1400 830 0 0 {name=l214 lab=D_S2}
C {lab_pin.sym} 1400 770 0 0 {name=l215 lab=D_S1}
C {lab_pin.sym} 1400 800 0 0 {name=l216 lab=VDD}
C {sym/pfet.sym} 1640 800 0 0 {name=M55 model=pmos_lvt nfin=2 l=20n}
T {2 fins: small load on REF/FB} 1680 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 800 0 0 {name=l217 lab=FB}
C {lab_pin.sym} 1660 830 0 0 {name=l218 lab=AD}
C {lab_pin.sym} 1660 770 0 0 {name=l219 lab=D_S2}
C {lab_pin.sym} 1660 800 0 0 {name=l220 lab=VDD}
C {sym/nfet.sym} 1900 800 0 0 {name=M56 model=nmos_lvt nfin=4 l=20n}
T {4 fins: reset path} 1940 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 800 0 0 {name=l221 lab=RST}
C {lab_pin.sym} 1920 770 0 0 {name=l222 lab=AD}
C {lab_pin.sym} 1920 830 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1920 800 0 0 {name=l224 lab=VSS}
C {sym/nfet.sym} 2160 800 0 0 {name=M57 model=nmos_lvt nfin=1 l=20n}
T {1 fin: clear is slow} 2200 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 800 0 0 {name=l225 lab=DBD}
C {lab_pin.sym} 2180 770 0 0 {name=l226 lab=AD}
C {lab_pin.sym} 2180 830 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2180 800 0 0 {name=l228 lab=VSS}
C {sym/pfet.sym} 2420 800 0 0 {name=M58 model=pmos_lvt nfin=6 l=20n}
T {6 fins: reset path, under 30 ps at ss} 2460 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 800 0 0 {name=l229 lab=AD}
C {lab_pin.sym} 2440 830 0 0 {name=l230 lab=BD}
C {lab_pin.sym} 2440 770 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 2440 800 0 0 {name=l232 lab=VDD}
C {sym/nfet.sym} 2680 800 0 0 {name=M59 model=nmos_lvt nfin=4 l=20n}
T {4 fins: clock to output} 2720 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 800 0 0 {name=l233 lab=FB}
C {lab_pin.sym} 2700 770 0 0 {name=l234 lab=BD}
C {lab_pin.sym} 2700 830 0 0 {name=l235 lab=D_S3}
C {lab_pin.sym} 2700 800 0 0 {name=l236 lab=VSS}
C {sym/nfet.sym} 2940 800 0 0 {name=M60 model=nmos_lvt nfin=4 l=20n}
T {4 fins: clock to output} 2980 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 800 0 0 {name=l237 lab=AD}
C {lab_pin.sym} 2960 770 0 0 {name=l238 lab=D_S3}
C {lab_pin.sym} 2960 830 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2960 800 0 0 {name=l240 lab=VSS}
C {sym/pfet.sym} 600 960 0 0 {name=M61 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset tap off the outputs} 640 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 960 0 0 {name=l241 lab=BD}
C {lab_pin.sym} 620 990 0 0 {name=l242 lab=D_R}
C {lab_pin.sym} 620 930 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 620 960 0 0 {name=l244 lab=VDD}
C {sym/nfet.sym} 860 960 0 0 {name=M62 model=nmos_lvt nfin=2 l=20n}
T {2 fins: reset tap off the outputs} 900 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 960 0 0 {name=l245 lab=BD}
C {lab_pin.sym} 880 930 0 0 {name=l246 lab=D_R}
C {lab_pin.sym} 880 990 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 880 960 0 0 {name=l248 lab=VSS}
C {sym/pfet.sym} 1120 960 0 0 {name=M63 model=pmos_lvt nfin=2 l=20n}
T {2 fins: complement path} 1160 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 960 0 0 {name=l249 lab=BD}
C {lab_pin.sym} 1140 990 0 0 {name=l250 lab=D_M}
C {lab_pin.sym} 1140 930 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1140 960 0 0 {name=l252 lab=VDD}
C {sym/nfet.sym} 1380 960 0 0 {name=M64 model=nmos_lvt nfin=2 l=20n}
T {2 fins: complement path} 1420 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 960 0 0 {name=l253 lab=BD}
C {lab_pin.sym} 1400 930 0 0 {name=l254 lab=D_M}
C {lab_pin.sym} 1400 990 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1400 960 0 0 {name=l256 lab=VSS}
C {sym/pfet.sym} 1640 960 0 0 {name=M65 model=pmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 1680 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 960 0 0 {name=l257 lab=D_M}
C {lab_pin.sym} 1660 990 0 0 {name=l258 lab=DNB}
C {lab_pin.sym} 1660 930 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l260 lab=VDD}
C {sym/nfet.sym} 1900 960 0 0 {name=M66 model=nmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 1940 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 960 0 0 {name=l261 lab=D_M}
C {lab_pin.sym} 1920 930 0 0 {name=l262 lab=DNB}
C {lab_pin.sym} 1920 990 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1920 960 0 0 {name=l264 lab=VSS}
C {sym/nfet.sym} 2160 960 0 0 {name=M67 model=nmos_lvt nfin=2 l=20n}
T {2 fins: matches the complement inverter} 2200 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 960 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 2180 930 0 0 {name=l266 lab=D_T}
C {lab_pin.sym} 2180 990 0 0 {name=l267 lab=BD}
C {lab_pin.sym} 2180 960 0 0 {name=l268 lab=VSS}
C {sym/pfet.sym} 2420 960 0 0 {name=M68 model=pmos_lvt nfin=2 l=20n}
T {2 fins: matches the complement inverter} 2460 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 960 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 2440 990 0 0 {name=l270 lab=D_T}
C {lab_pin.sym} 2440 930 0 0 {name=l271 lab=BD}
C {lab_pin.sym} 2440 960 0 0 {name=l272 lab=VDD}
C {sym/pfet.sym} 2680 960 0 0 {name=M69 model=pmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 2720 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2660 960 0 0 {name=l273 lab=D_T}
C {lab_pin.sym} 2700 990 0 0 {name=l274 lab=DN}
C {lab_pin.sym} 2700 930 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 2700 960 0 0 {name=l276 lab=VDD}
C {sym/nfet.sym} 2940 960 0 0 {name=M70 model=nmos_lvt nfin=4 l=20n}
T {4 fins: pump switch gates} 2980 900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 960 0 0 {name=l277 lab=D_T}
C {lab_pin.sym} 2960 930 0 0 {name=l278 lab=DN}
C {lab_pin.sym} 2960 990 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2960 960 0 0 {name=l280 lab=VSS}
C {sym/pfet.sym} 600 1120 0 0 {name=M71 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset gate} 640 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 1120 0 0 {name=l281 lab=U_R}
C {lab_pin.sym} 620 1150 0 0 {name=l282 lab=RSTB}
C {lab_pin.sym} 620 1090 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 620 1120 0 0 {name=l284 lab=VDD}
C {sym/pfet.sym} 860 1120 0 0 {name=M72 model=pmos_lvt nfin=2 l=20n}
T {2 fins: reset gate} 900 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1120 0 0 {name=l285 lab=D_R}
C {lab_pin.sym} 880 1150 0 0 {name=l286 lab=RSTB}
C {lab_pin.sym} 880 1090 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 880 1120 0 0 {name=l288 lab=VDD}
C {sym/nfet.sym} 1120 1120 0 0 {name=M73 model=nmos_lvt nfin=3 l=20n}
T {3 fins: stacked, fast fall} 1160 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1120 0 0 {name=l289 lab=U_R}
C {lab_pin.sym} 1140 1090 0 0 {name=l290 lab=RSTB}
C {lab_pin.sym} 1140 1150 0 0 {name=l291 lab=RST_N}
C {lab_pin.sym} 1140 1120 0 0 {name=l292 lab=VSS}
C {sym/nfet.sym} 1380 1120 0 0 {name=M74 model=nmos_lvt nfin=3 l=20n}
T {3 fins: stacked, fast fall} 1420 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 1360 1120 0 0 {name=l293 lab=D_R}
C {lab_pin.sym} 1400 1090 0 0 {name=l294 lab=RST_N}
C {lab_pin.sym} 1400 1150 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1400 1120 0 0 {name=l296 lab=VSS}
C {sym/pfet.sym} 1640 1120 0 0 {name=M75 model=pmos_lvt nfin=6 l=20n}
T {6/3 fins: RST rise drives both flops} 1680 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1120 0 0 {name=l297 lab=RSTB}
C {lab_pin.sym} 1660 1150 0 0 {name=l298 lab=RST}
C {lab_pin.sym} 1660 1090 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 1660 1120 0 0 {name=l300 lab=VDD}
C {sym/nfet.sym} 1900 1120 0 0 {name=M76 model=nmos_lvt nfin=3 l=20n}
T {6/3 fins: RST rise drives both flops} 1940 1060 0 0 0.15 0.15 {}
C {lab_pin.sym} 1880 1120 0 0 {name=l301 lab=RSTB}
C {lab_pin.sym} 1920 1090 0 0 {name=l302 lab=RST}
C {lab_pin.sym} 1920 1150 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1920 1120 0 0 {name=l304 lab=VSS}
C {sym/cap.sym} 600 1440 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 1410 0 0 {name=l305 lab=CKN}
C {lab_pin.sym} 600 1470 0 0 {name=l306 lab=VSS}
C {sym/cap.sym} 800 1440 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 1410 0 0 {name=l307 lab=EN1_X}
C {lab_pin.sym} 800 1470 0 0 {name=l308 lab=VSS}
C {sym/cap.sym} 1000 1440 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 1410 0 0 {name=l309 lab=EN1_PX}
C {lab_pin.sym} 1000 1470 0 0 {name=l310 lab=VSS}
C {sym/cap.sym} 1200 1440 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1200 1410 0 0 {name=l311 lab=EN1_Y}
C {lab_pin.sym} 1200 1470 0 0 {name=l312 lab=VSS}
C {sym/cap.sym} 1400 1440 0 0 {name=C5 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1410 0 0 {name=l313 lab=EN1_NY}
C {lab_pin.sym} 1400 1470 0 0 {name=l314 lab=VSS}
C {sym/cap.sym} 1600 1440 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1600 1410 0 0 {name=l315 lab=EN1_QB}
C {lab_pin.sym} 1600 1470 0 0 {name=l316 lab=VSS}
C {sym/cap.sym} 1800 1440 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1800 1410 0 0 {name=l317 lab=EN1_NQ}
C {lab_pin.sym} 1800 1470 0 0 {name=l318 lab=VSS}
C {sym/cap.sym} 2000 1440 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2000 1410 0 0 {name=l319 lab=EN1_Q}
C {lab_pin.sym} 2000 1470 0 0 {name=l320 lab=VSS}
C {sym/cap.sym} 2200 1440 0 0 {name=C9 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2200 1410 0 0 {name=l321 lab=EN2_X}
C {lab_pin.sym} 2200 1470 0 0 {name=l322 lab=VSS}
C {sym/cap.sym} 2400 1440 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2400 1410 0 0 {name=l323 lab=EN2_PX}
C {lab_pin.sym} 2400 1470 0 0 {name=l324 lab=VSS}
C {sym/cap.sym} 600 1560 0 0 {name=C11 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 1530 0 0 {name=l325 lab=EN2_Y}
C {lab_pin.sym} 600 1590 0 0 {name=l326 lab=VSS}
C {sym/cap.sym} 800 1560 0 0 {name=C12 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 1530 0 0 {name=l327 lab=EN2_NY}
C {lab_pin.sym} 800 1590 0 0 {name=l328 lab=VSS}
C {sym/cap.sym} 1000 1560 0 0 {name=C13 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 1530 0 0 {name=l329 lab=ENRB}
C {lab_pin.sym} 1000 1590 0 0 {name=l330 lab=VSS}
C {sym/cap.sym} 1200 1560 0 0 {name=C14 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1200 1530 0 0 {name=l331 lab=EN2_NQ}
C {lab_pin.sym} 1200 1590 0 0 {name=l332 lab=VSS}
C {sym/cap.sym} 1400 1560 0 0 {name=C15 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1530 0 0 {name=l333 lab=U_NOR}
C {lab_pin.sym} 1400 1590 0 0 {name=l334 lab=VSS}
C {sym/cap.sym} 1600 1560 0 0 {name=C16 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1600 1530 0 0 {name=l335 lab=DU}
C {lab_pin.sym} 1600 1590 0 0 {name=l336 lab=VSS}
C {sym/cap.sym} 1800 1560 0 0 {name=C17 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1800 1530 0 0 {name=l337 lab=DBU}
C {lab_pin.sym} 1800 1590 0 0 {name=l338 lab=VSS}
C {sym/cap.sym} 2000 1560 0 0 {name=C18 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2000 1530 0 0 {name=l339 lab=U_S1}
C {lab_pin.sym} 2000 1590 0 0 {name=l340 lab=VSS}
C {sym/cap.sym} 2200 1560 0 0 {name=C19 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2200 1530 0 0 {name=l341 lab=U_S2}
C {lab_pin.sym} 2200 1590 0 0 {name=l342 lab=VSS}
C {sym/cap.sym} 2400 1560 0 0 {name=C20 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2400 1530 0 0 {name=l343 lab=RST}
C {lab_pin.sym} 2400 1590 0 0 {name=l344 lab=VSS}
C {sym/cap.sym} 600 1680 0 0 {name=C21 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 1650 0 0 {name=l345 lab=AU}
C {lab_pin.sym} 600 1710 0 0 {name=l346 lab=VSS}
C {sym/cap.sym} 800 1680 0 0 {name=C22 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 1650 0 0 {name=l347 lab=BU}
C {lab_pin.sym} 800 1710 0 0 {name=l348 lab=VSS}
C {sym/cap.sym} 1000 1680 0 0 {name=C23 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 1650 0 0 {name=l349 lab=U_S3}
C {lab_pin.sym} 1000 1710 0 0 {name=l350 lab=VSS}
C {sym/cap.sym} 1200 1680 0 0 {name=C24 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1200 1650 0 0 {name=l351 lab=U_R}
C {lab_pin.sym} 1200 1710 0 0 {name=l352 lab=VSS}
C {sym/cap.sym} 1400 1680 0 0 {name=C25 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1650 0 0 {name=l353 lab=U_M}
C {lab_pin.sym} 1400 1710 0 0 {name=l354 lab=VSS}
C {sym/cap.sym} 1600 1680 0 0 {name=C26 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1600 1650 0 0 {name=l355 lab=U_T}
C {lab_pin.sym} 1600 1710 0 0 {name=l356 lab=VSS}
C {sym/cap.sym} 1800 1680 0 0 {name=C27 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1800 1650 0 0 {name=l357 lab=D_NOR}
C {lab_pin.sym} 1800 1710 0 0 {name=l358 lab=VSS}
C {sym/cap.sym} 2000 1680 0 0 {name=C28 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2000 1650 0 0 {name=l359 lab=DD}
C {lab_pin.sym} 2000 1710 0 0 {name=l360 lab=VSS}
C {sym/cap.sym} 2200 1680 0 0 {name=C29 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2200 1650 0 0 {name=l361 lab=DBD}
C {lab_pin.sym} 2200 1710 0 0 {name=l362 lab=VSS}
C {sym/cap.sym} 2400 1680 0 0 {name=C30 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2400 1650 0 0 {name=l363 lab=D_S1}
C {lab_pin.sym} 2400 1710 0 0 {name=l364 lab=VSS}
C {sym/cap.sym} 600 1800 0 0 {name=C31 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 1770 0 0 {name=l365 lab=D_S2}
C {lab_pin.sym} 600 1830 0 0 {name=l366 lab=VSS}
C {sym/cap.sym} 800 1800 0 0 {name=C32 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 800 1770 0 0 {name=l367 lab=AD}
C {lab_pin.sym} 800 1830 0 0 {name=l368 lab=VSS}
C {sym/cap.sym} 1000 1800 0 0 {name=C33 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1000 1770 0 0 {name=l369 lab=BD}
C {lab_pin.sym} 1000 1830 0 0 {name=l370 lab=VSS}
C {sym/cap.sym} 1200 1800 0 0 {name=C34 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1200 1770 0 0 {name=l371 lab=D_S3}
C {lab_pin.sym} 1200 1830 0 0 {name=l372 lab=VSS}
C {sym/cap.sym} 1400 1800 0 0 {name=C35 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1400 1770 0 0 {name=l373 lab=D_R}
C {lab_pin.sym} 1400 1830 0 0 {name=l374 lab=VSS}
C {sym/cap.sym} 1600 1800 0 0 {name=C36 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1600 1770 0 0 {name=l375 lab=D_M}
C {lab_pin.sym} 1600 1830 0 0 {name=l376 lab=VSS}
C {sym/cap.sym} 1800 1800 0 0 {name=C37 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1800 1770 0 0 {name=l377 lab=D_T}
C {lab_pin.sym} 1800 1830 0 0 {name=l378 lab=VSS}
C {sym/cap.sym} 2000 1800 0 0 {name=C38 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2000 1770 0 0 {name=l379 lab=RSTB}
C {lab_pin.sym} 2000 1830 0 0 {name=l380 lab=VSS}
C {sym/cap.sym} 2200 1800 0 0 {name=C39 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 2200 1770 0 0 {name=l381 lab=RST_N}
C {lab_pin.sym} 2200 1830 0 0 {name=l382 lab=VSS}
T {wire load on every local net} 600 1380 0 0 0.2 0.2 {}
