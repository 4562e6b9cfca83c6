v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
T {SEL} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SEL dir=inout}
L 4 -100 -10 -80 -10 {}
T {TX} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TX dir=inout}
L 4 -100 10 -80 10 {}
T {RST_B} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RST_B dir=inout}
L 4 80 -30 100 -30 {}
T {VDD} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
L 4 80 -10 100 -10 {}
T {VSS} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VSS dir=inout}
T {@symname} -70 -70 0 0 0.2 0.2 {}
T {@name} -70 55 0 0 0.2 0.2 {}
