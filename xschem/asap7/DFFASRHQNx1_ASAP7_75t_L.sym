v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=X1"}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VSS dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=RESETN dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=SETN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
T {VSS} -35 -65 0 0 0.15 0.15 {}
T {VDD} -35 -45 0 0 0.15 0.15 {}
T {CLK} -35 -25 0 0 0.15 0.15 {}
T {D} -35 -5 0 0 0.15 0.15 {}
T {RESETN} -35 15 0 0 0.15 0.15 {}
T {SETN} -35 35 0 0 0.15 0.15 {}
T {QN} 15 -5 0 0 0.15 0.15 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
T {DFFASRHQNx1} -40 75 0 0 0.15 0.15 {}
