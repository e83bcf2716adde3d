v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=VC}
C {opin.sym} -200 40 0 0 {name=p4 lab=VCP}
C {sym/pfet.sym} 200 -100 0 0 {name=M1 model=pmos_lvt nfin=36 l=200n}
T {full copy of one starving pair: settles the line gates} 240 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -100 0 0 {name=l1 lab=VCP}
C {lab_pin.sym} 220 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=VCP}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDD}
C {sym/nfet.sym} 200 100 0 0 {name=M2 model=nmos_lvt nfin=36 l=200n}
T {full copy of one starving pair: settles the line gates} 240 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=VC}
C {lab_pin.sym} 220 70 0 0 {name=l6 lab=VCP}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
C {sym/cap.sym} 500 -100 0 0 {name=C1 value=\{40f*cscale\}}
T {holds VCP against gate kicks of the line} 520 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 -70 0 0 {name=l10 lab=VCP}
