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
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {IN} -37.5 -7.5 0 0 0.2 0.2 {}
T {OUT} 12.5 -7.5 0 0 0.2 0.2 {}
T {S} 5 -37.5 0 0 0.2 0.2 {}
T {B} 5 25 0 0 0.2 0.2 {}
T {@symname} -37.5 -80 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
