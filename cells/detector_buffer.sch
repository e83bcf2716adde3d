v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -80 0 0 {name=p4 lab=OUT}
C {sym/pfet.sym} 100 100 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
T {2 fins: light tap load} 140 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 130 0 0 {name=l2 lab=MID}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
C {sym/nfet.sym} 360 100 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
T {2 fins: light tap load} 400 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 380 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 100 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 620 100 0 0 {name=M3 model=pmos_lvt nfin=5 l=20n}
T {5 fins: rise edge matched} 660 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 640 130 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 600 100 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=VDD}
C {sym/nfet.sym} 880 100 0 0 {name=M4 model=nmos_lvt nfin=4 l=20n}
T {4 fins: up to six flop pins} 920 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 900 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 860 100 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=VSS}
C {sym/cap.sym} 1140 100 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1140 70 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 1140 130 0 0 {name=l18 lab=VSS}
