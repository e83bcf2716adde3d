v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 160 0 0 {name=p5 lab=VBPC}
C {opin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {opin.sym} -200 240 0 0 {name=p7 lab=VBNC}
C {opin.sym} -200 280 0 0 {name=p8 lab=VBNX}
C {opin.sym} -200 320 0 0 {name=p9 lab=VBPX}
C {opin.sym} -200 360 0 0 {name=p10 lab=VMID}
C {opin.sym} -200 400 0 0 {name=p11 lab=VLO}
C {opin.sym} -200 440 0 0 {name=p12 lab=VHI}
C {sym/pfet.sym} 200 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {enable inverter} 240 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 460 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 720 0 0 0 {name=M3 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=VBNX}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=VBPX}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {copies the VBPX diode} 760 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 0 0 0 {name=M4 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VBNX}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=VBNX}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VSS}
T {VBNX diode, 10 uA} 1020 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1240 0 0 0 {name=M5 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 30 0 0 {name=l18 lab=VBPX}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=VBPX}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
T {VBPX diode, 10 uA} 1280 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 0 0 0 {name=M6 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VBPX}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=RS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VBNX}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {4x: beta multiplier} 1540 40 0 0 0.15 0.15 {}
C {sym/res.sym} 1760 0 0 0 {name=R1 value=\{6.3k*rscale\}}
C {lab_pin.sym} 1760 -30 0 0 {name=l25 lab=RS}
C {lab_pin.sym} 1760 30 0 0 {name=l26 lab=VSS}
T {sets 10 uA} 1800 40 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2020 0 0 0 {name=M7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2040 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2040 30 0 0 {name=l28 lab=VBPX}
C {lab_pin.sym} 2000 0 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 2040 0 0 0 {name=l30 lab=VDD}
T {off state} 2060 40 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 200 0 0 {name=M8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=VBNX}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=VSS}
T {off state} 240 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 460 200 0 0 {name=M9 model=pmos_lvt nfin=1 l=320n}
C {lab_pin.sym} 480 170 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 480 230 0 0 {name=l36 lab=SU}
C {lab_pin.sym} 440 200 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=VDD}
T {weak pull-up} 500 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 720 200 0 0 {name=M10 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 740 170 0 0 {name=l39 lab=SU}
C {lab_pin.sym} 740 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 700 200 0 0 {name=l41 lab=VBNX}
C {lab_pin.sym} 740 200 0 0 {name=l42 lab=VSS}
T {releases start-up} 760 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 200 0 0 {name=M11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1000 170 0 0 {name=l43 lab=SU}
C {lab_pin.sym} 1000 230 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 960 200 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1000 200 0 0 {name=l46 lab=VSS}
T {off state} 1020 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1240 200 0 0 {name=M12 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1260 170 0 0 {name=l47 lab=VBPX}
C {lab_pin.sym} 1260 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l49 lab=SU}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=VSS}
T {start-up kick} 1280 240 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 200 0 0 {name=M13 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1520 170 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 1520 230 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l53 lab=VBNX}
C {lab_pin.sym} 1520 200 0 0 {name=l54 lab=VSS}
T {3x core: 30 uA} 1540 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1760 200 0 0 {name=M14 model=pmos_lvt nfin=64 l=80n}
C {lab_pin.sym} 1780 170 0 0 {name=l55 lab=PS}
C {lab_pin.sym} 1780 230 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 1740 200 0 0 {name=l57 lab=VBPC}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=VDD}
T {cascode replica} 1800 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2020 200 0 0 {name=M15 model=pmos_lvt nfin=64 l=320n}
C {lab_pin.sym} 2040 170 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2040 230 0 0 {name=l60 lab=PS}
C {lab_pin.sym} 2000 200 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 2040 200 0 0 {name=l62 lab=VDD}
T {replica of the pump source} 2060 240 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 400 0 0 {name=M16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 370 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 180 400 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 220 400 0 0 {name=l66 lab=VDD}
T {off state} 240 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 460 400 0 0 {name=M17 model=nmos_lvt nfin=3 l=40n}
C {lab_pin.sym} 480 370 0 0 {name=l67 lab=VBPC}
C {lab_pin.sym} 480 430 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l69 lab=VBNX}
C {lab_pin.sym} 480 400 0 0 {name=l70 lab=VSS}
T {7.5 uA} 500 440 0 0 0.15 0.15 {}
C {sym/res.sym} 720 400 0 0 {name=R2 value=\{12.0k*rscale\}}
C {lab_pin.sym} 720 370 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 720 430 0 0 {name=l72 lab=VBPC}
T {sets the bottom Vds} 760 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 980 400 0 0 {name=M18 model=pmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1000 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1000 430 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 960 400 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 1000 400 0 0 {name=l76 lab=VDD}
T {1/4 density of the cascode} 1020 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1240 400 0 0 {name=M19 model=pmos_lvt nfin=64 l=320n}
C {lab_pin.sym} 1260 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1260 430 0 0 {name=l78 lab=PM}
C {lab_pin.sym} 1220 400 0 0 {name=l79 lab=VBP}
C {lab_pin.sym} 1260 400 0 0 {name=l80 lab=VDD}
T {copy of the pump source} 1280 440 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1500 400 0 0 {name=M20 model=pmos_lvt nfin=64 l=80n}
C {lab_pin.sym} 1520 370 0 0 {name=l81 lab=PM}
C {lab_pin.sym} 1520 430 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1480 400 0 0 {name=l83 lab=VBPC}
C {lab_pin.sym} 1520 400 0 0 {name=l84 lab=VDD}
T {cascode replica} 1540 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1760 400 0 0 {name=M21 model=nmos_lvt nfin=64 l=80n}
C {lab_pin.sym} 1780 370 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 1780 430 0 0 {name=l86 lab=NM}
C {lab_pin.sym} 1740 400 0 0 {name=l87 lab=VBNC}
C {lab_pin.sym} 1780 400 0 0 {name=l88 lab=VSS}
T {cascode replica} 1800 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2020 400 0 0 {name=M22 model=nmos_lvt nfin=64 l=320n}
C {lab_pin.sym} 2040 370 0 0 {name=l89 lab=NM}
C {lab_pin.sym} 2040 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2000 400 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 2040 400 0 0 {name=l92 lab=VSS}
T {replica of the pump sink} 2060 440 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 600 0 0 {name=M23 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 570 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 220 630 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l95 lab=ENB}
C {lab_pin.sym} 220 600 0 0 {name=l96 lab=VSS}
T {off state} 240 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 460 600 0 0 {name=M24 model=pmos_lvt nfin=3 l=40n}
C {lab_pin.sym} 480 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 480 630 0 0 {name=l98 lab=VBNC}
C {lab_pin.sym} 440 600 0 0 {name=l99 lab=VBPX}
C {lab_pin.sym} 480 600 0 0 {name=l100 lab=VDD}
T {7.5 uA} 500 640 0 0 0.15 0.15 {}
C {sym/res.sym} 720 600 0 0 {name=R3 value=\{12.0k*rscale\}}
C {lab_pin.sym} 720 570 0 0 {name=l101 lab=VBNC}
C {lab_pin.sym} 720 630 0 0 {name=l102 lab=NB}
T {sets the bottom Vds} 760 640 0 0 0.15 0.15 {}
C {sym/nfet.sym} 980 600 0 0 {name=M25 model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1000 570 0 0 {name=l103 lab=NB}
C {lab_pin.sym} 1000 630 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 1000 600 0 0 {name=l106 lab=VSS}
T {1/4 density of the cascode} 1020 640 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1240 600 0 0 {name=M26 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1260 570 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1260 630 0 0 {name=l108 lab=DT}
C {lab_pin.sym} 1220 600 0 0 {name=l109 lab=ENB}
C {lab_pin.sym} 1260 600 0 0 {name=l110 lab=VDD}
T {divider enable} 1280 640 0 0 0.15 0.15 {}
C {sym/res.sym} 1500 600 0 0 {name=R4 value=\{58.80k*rscale\}}
C {lab_pin.sym} 1500 570 0 0 {name=l111 lab=DT}
C {lab_pin.sym} 1500 630 0 0 {name=l112 lab=VHI}
C {sym/res.sym} 1760 600 0 0 {name=R5 value=\{11.20k*rscale\}}
C {lab_pin.sym} 1760 570 0 0 {name=l113 lab=VHI}
C {lab_pin.sym} 1760 630 0 0 {name=l114 lab=VMID}
C {sym/res.sym} 2020 600 0 0 {name=R6 value=\{11.20k*rscale\}}
C {lab_pin.sym} 2020 570 0 0 {name=l115 lab=VMID}
C {lab_pin.sym} 2020 630 0 0 {name=l116 lab=VLO}
C {sym/res.sym} 200 800 0 0 {name=R7 value=\{58.80k*rscale\}}
C {lab_pin.sym} 200 770 0 0 {name=l117 lab=VLO}
C {lab_pin.sym} 200 830 0 0 {name=l118 lab=DB}
C {sym/nfet.sym} 460 800 0 0 {name=M27 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 480 770 0 0 {name=l119 lab=DB}
C {lab_pin.sym} 480 830 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l121 lab=EN}
C {lab_pin.sym} 480 800 0 0 {name=l122 lab=VSS}
T {divider enable} 500 840 0 0 0.15 0.15 {}
C {sym/cap.sym} 200 -300 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 200 -330 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 200 -270 0 0 {name=l124 lab=VSS}
C {sym/cap.sym} 280 -300 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 280 -330 0 0 {name=l125 lab=RS}
C {lab_pin.sym} 280 -270 0 0 {name=l126 lab=VSS}
C {sym/cap.sym} 360 -300 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 360 -330 0 0 {name=l127 lab=SU}
C {lab_pin.sym} 360 -270 0 0 {name=l128 lab=VSS}
C {sym/cap.sym} 440 -300 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 440 -330 0 0 {name=l129 lab=PS}
C {lab_pin.sym} 440 -270 0 0 {name=l130 lab=VSS}
C {sym/cap.sym} 520 -300 0 0 {name=C5 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 -330 0 0 {name=l131 lab=PB}
C {lab_pin.sym} 520 -270 0 0 {name=l132 lab=VSS}
C {sym/cap.sym} 600 -300 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 600 -330 0 0 {name=l133 lab=PM}
C {lab_pin.sym} 600 -270 0 0 {name=l134 lab=VSS}
C {sym/cap.sym} 680 -300 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 680 -330 0 0 {name=l135 lab=NM}
C {lab_pin.sym} 680 -270 0 0 {name=l136 lab=VSS}
C {sym/cap.sym} 760 -300 0 0 {name=C8 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 760 -330 0 0 {name=l137 lab=NB}
C {lab_pin.sym} 760 -270 0 0 {name=l138 lab=VSS}
C {sym/cap.sym} 840 -300 0 0 {name=C9 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 840 -330 0 0 {name=l139 lab=DT}
C {lab_pin.sym} 840 -270 0 0 {name=l140 lab=VSS}
C {sym/cap.sym} 920 -300 0 0 {name=C10 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 920 -330 0 0 {name=l141 lab=DB}
C {lab_pin.sym} 920 -270 0 0 {name=l142 lab=VSS}
