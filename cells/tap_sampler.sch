v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=Q0}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=Q1}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=Q4}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=Q6}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=Q8}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=Q12}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=Q16}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=Q17}
C {opin.sym} -300 0 0 0 {name=p11 lab=S4}
C {opin.sym} -300 40 0 0 {name=p12 lab=S6}
C {opin.sym} -300 80 0 0 {name=p13 lab=S8}
C {opin.sym} -300 120 0 0 {name=p14 lab=S12}
C {opin.sym} -300 160 0 0 {name=p15 lab=EARLY}
C {opin.sym} -300 200 0 0 {name=p16 lab=LATE}
C {opin.sym} -300 240 0 0 {name=p17 lab=BLKUP}
C {opin.sym} -300 280 0 0 {name=p18 lab=BLKDN}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=Q0}
C {lab_pin.sym} -60 20 0 0 {name=l4 lab=Q4}
C {lab_pin.sym} 60 0 0 0 {name=l5 lab=QN4}
T {Q4 on Q0} 40 -60 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 260 0 0 0 {name=X2}
C {lab_pin.sym} 200 -40 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 200 -20 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l8 lab=Q0}
C {lab_pin.sym} 200 20 0 0 {name=l9 lab=Q6}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=QN6}
T {Q6 on Q0} 300 -60 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 520 0 0 0 {name=X3}
C {lab_pin.sym} 460 -40 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 460 -20 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l13 lab=Q0}
C {lab_pin.sym} 460 20 0 0 {name=l14 lab=Q8}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=QN8}
T {Q8 on Q0} 560 -60 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 780 0 0 0 {name=X4}
C {lab_pin.sym} 720 -40 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 720 -20 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l18 lab=Q0}
C {lab_pin.sym} 720 20 0 0 {name=l19 lab=Q12}
C {lab_pin.sym} 840 0 0 0 {name=l20 lab=QN12}
T {Q12 on Q0} 820 -60 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 1040 0 0 0 {name=X5}
C {lab_pin.sym} 980 -40 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 980 -20 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=Q0}
C {lab_pin.sym} 980 20 0 0 {name=l24 lab=Q17}
C {lab_pin.sym} 1100 0 0 0 {name=l25 lab=QN17}
T {Q17 on Q0} 1080 -60 0 0 0.15 0.15 {}
C {sym/DFFHQNx1_ASAP7_75t_L.sym} 1300 0 0 0 {name=X6}
C {lab_pin.sym} 1240 -40 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1240 -20 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l28 lab=Q1}
C {lab_pin.sym} 1240 20 0 0 {name=l29 lab=Q16}
C {lab_pin.sym} 1360 0 0 0 {name=l30 lab=LATE}
T {Q16 on Q1} 1340 -60 0 0 0.15 0.15 {}
C {sym/INVx1_ASAP7_75t_L.sym} 1560 0 0 0 {name=X7}
C {lab_pin.sym} 1500 -40 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1500 -20 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l33 lab=QN4}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=S4}
C {sym/INVx1_ASAP7_75t_L.sym} 1820 0 0 0 {name=X8}
C {lab_pin.sym} 1760 -40 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1760 -20 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l37 lab=QN6}
C {lab_pin.sym} 1880 0 0 0 {name=l38 lab=S6}
C {sym/INVx1_ASAP7_75t_L.sym} 0 200 0 0 {name=X9}
C {lab_pin.sym} -60 160 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -60 180 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -60 200 0 0 {name=l41 lab=QN8}
C {lab_pin.sym} 60 200 0 0 {name=l42 lab=S8}
C {sym/INVx1_ASAP7_75t_L.sym} 260 200 0 0 {name=X10}
C {lab_pin.sym} 200 160 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 200 180 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 200 200 0 0 {name=l45 lab=QN12}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=S12}
C {sym/INVx1_ASAP7_75t_L.sym} 520 200 0 0 {name=X11}
C {lab_pin.sym} 460 160 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 460 180 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l49 lab=QN17}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=EARLY}
C {sym/NAND2xp5_ASAP7_75t_L.sym} 780 200 0 0 {name=X12}
C {lab_pin.sym} 720 160 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 180 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 720 200 0 0 {name=l53 lab=QN4}
C {lab_pin.sym} 720 220 0 0 {name=l54 lab=QN6}
C {lab_pin.sym} 840 200 0 0 {name=l55 lab=SLOW}
T {S4 or S6} 820 140 0 0 0.15 0.15 {}
C {sym/NAND2xp5_ASAP7_75t_L.sym} 1040 200 0 0 {name=X13}
C {lab_pin.sym} 980 160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 980 180 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=QN8}
C {lab_pin.sym} 980 220 0 0 {name=l59 lab=QN12}
C {lab_pin.sym} 1100 200 0 0 {name=l60 lab=MID}
T {S8 or S12} 1080 140 0 0 0.15 0.15 {}
C {sym/NOR2xp33_ASAP7_75t_L.sym} 1300 200 0 0 {name=X14}
C {lab_pin.sym} 1240 160 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1240 180 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1240 200 0 0 {name=l63 lab=SLOW}
C {lab_pin.sym} 1240 220 0 0 {name=l64 lab=MID}
C {lab_pin.sym} 1360 200 0 0 {name=l65 lab=BLKUP}
C {sym/AO21x1_ASAP7_75t_L.sym} 1560 200 0 0 {name=X15}
C {lab_pin.sym} 1500 160 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1500 180 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1500 200 0 0 {name=l68 lab=S8}
C {lab_pin.sym} 1500 220 0 0 {name=l69 lab=QN12}
C {lab_pin.sym} 1500 240 0 0 {name=l70 lab=SLOW}
C {lab_pin.sym} 1620 200 0 0 {name=l71 lab=BLKDN}
C {sym/cap.sym} 1820 200 0 0 {name=C1 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1820 170 0 0 {name=l72 lab=QN4}
C {lab_pin.sym} 1820 230 0 0 {name=l73 lab=VSS}
C {sym/cap.sym} 0 400 0 0 {name=C2 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 0 370 0 0 {name=l74 lab=QN6}
C {lab_pin.sym} 0 430 0 0 {name=l75 lab=VSS}
C {sym/cap.sym} 260 400 0 0 {name=C3 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 260 370 0 0 {name=l76 lab=QN8}
C {lab_pin.sym} 260 430 0 0 {name=l77 lab=VSS}
C {sym/cap.sym} 520 400 0 0 {name=C4 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 520 370 0 0 {name=l78 lab=QN12}
C {lab_pin.sym} 520 430 0 0 {name=l79 lab=VSS}
C {sym/cap.sym} 780 400 0 0 {name=C5 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 780 370 0 0 {name=l80 lab=QN17}
C {lab_pin.sym} 780 430 0 0 {name=l81 lab=VSS}
C {sym/cap.sym} 1040 400 0 0 {name=C6 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1040 370 0 0 {name=l82 lab=SLOW}
C {lab_pin.sym} 1040 430 0 0 {name=l83 lab=VSS}
C {sym/cap.sym} 1300 400 0 0 {name=C7 value=\{0.15f*cscale*wire_scale\}}
C {lab_pin.sym} 1300 370 0 0 {name=l84 lab=MID}
C {lab_pin.sym} 1300 430 0 0 {name=l85 lab=VSS}
