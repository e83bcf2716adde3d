v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=VBN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VBP}
C {opin.sym} -300 -200 0 0 {name=p6 lab=VBNS}
C {opin.sym} -300 -160 0 0 {name=p7 lab=VBPS}
C {sym/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
T {2 fins: static, drives four gates} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=EN}
C {sym/nfet.sym} 260 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=EN}
C {sym/nfet.sym} 520 0 0 0 {name=M3 model=nmos_lvt nfin=4 l=20n}
T {4 + 4 fins: no DC current, only the gates' charge at enable} 560 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=VBNS}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=EN}
C {sym/pfet.sym} 780 0 0 0 {name=M4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VBNS}
C {lab_pin.sym} 800 0 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=ENB}
C {sym/nfet.sym} 1040 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=20n}
T {off: sink mirrors, tail, trim and shaping tails} 1080 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VBNS}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=ENB}
C {sym/nfet.sym} 1300 0 0 0 {name=M6 model=nmos_lvt nfin=4 l=20n}
T {4 + 4 fins, as for VBN} 1340 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=VBPS}
C {lab_pin.sym} 1320 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=EN}
C {sym/pfet.sym} 1560 0 0 0 {name=M7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=VBPS}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=ENB}
C {sym/pfet.sym} 1820 0 0 0 {name=M8 model=pmos_lvt nfin=2 l=20n}
T {off: source mirror} 1860 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=VBPS}
C {lab_pin.sym} 1840 0 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=EN}
C {sym/cap.sym} 0 400 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=VSS}
C {sym/cap.sym} 260 400 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 370 0 0 {name=l35 lab=VBNS}
C {lab_pin.sym} 260 430 0 0 {name=l36 lab=VSS}
C {sym/cap.sym} 520 400 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=VBPS}
C {lab_pin.sym} 520 430 0 0 {name=l38 lab=VSS}
