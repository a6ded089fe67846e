v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=anode dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=cathode dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {anode} -37.5 -7.5 0 0 0.2 0.2 {}
T {cathode} -17.5 -37.5 0 0 0.2 0.2 {}
T {out} 17.5 -7.5 0 0 0.2 0.2 {}
T {VSS} -10 25 0 0 0.2 0.2 {}
T {@symname} -37.5 -80 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
