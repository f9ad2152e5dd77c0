v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -70 40 130 {}
T {@symname} -35 -90 0 0 0.2 0.2 {}
T {@name} -35 135 0 0 0.2 0.2 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=BL dir=inout}
T {BL} -35 -66 0 0 0.12 0.12 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IN dir=in}
T {IN} -35 -36 0 0 0.12 0.12 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=OUT dir=inout}
T {OUT} -35 -6 0 0 0.12 0.12 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=WL dir=in}
T {WL} -35 24 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
T {VDD} -35 54 0 0 0.12 0.12 {}
L 4 -60 90 -40 90 {}
B 5 -62.5 87.5 -57.5 92.5 {name=VSS dir=inout}
T {VSS} -35 84 0 0 0.12 0.12 {}
