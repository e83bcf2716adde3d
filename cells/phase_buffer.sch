v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 100 0 0 {name=p4 lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 300 0 0 0 {name=p2 lab=OUT}
C {sym/pfet.sym} 100 -40 0 0 {name=M1 model=pmos_lvt nfin=8 l=20n}
T {8 fins at the input for mismatch} 140 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 80 -40 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 120 -70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -10 0 0 {name=l4 lab=MID}
C {sym/nfet.sym} 100 40 0 0 {name=M2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 80 40 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 120 10 0 0 {name=l6 lab=MID}
C {lab_pin.sym} 120 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 70 0 0 {name=l8 lab=VSS}
