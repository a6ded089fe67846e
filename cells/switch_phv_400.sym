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
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=D dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {S} 5 -37.5 0 0 0.2 0.2 {}
T {G} -37.5 -7.5 0 0 0.2 0.2 {}
T {D} 5 25 0 0 0.2 0.2 {}
T {B} 27.5 -7.5 0 0 0.2 0.2 {}
T {@symname} -37.5 -65 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
