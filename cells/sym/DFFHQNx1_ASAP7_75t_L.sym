v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFHQNx1_ASAP7_75t_L"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -50 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSS dir=inout}
T {VSS} -35 -45 0 0 0.12 0.12 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VDD dir=inout}
T {VDD} -35 -25 0 0 0.12 0.12 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=CLK dir=in}
T {CLK} -35 -5 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=in}
T {D} -35 15 0 0 0.12 0.12 {}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
T {QN} 25 -5 0 0 0.12 0.12 {}
T {DFFHQNx1_ASAP7_75t_L} -40 -65 0 0 0.15 0.15 {}
T {@name} -40 35 0 0 0.15 0.15 {}
