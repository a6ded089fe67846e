v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -30 60 -30 80 {}
L 4 30 60 30 80 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=D1 dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=D2 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=in}
B 5 -32.5 77.5 -27.5 82.5 {name=S dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=B dir=inout}
T {D1} -40 -55 0 0 0.2 0.2 {}
T {D2} 20 -55 0 0 0.2 0.2 {}
T {G1} -55 -7.5 0 0 0.2 0.2 {}
T {G2} 35 -7.5 0 0 0.2 0.2 {}
T {S} -35 42.5 0 0 0.2 0.2 {}
T {B} 25 42.5 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} 65 -25 0 0 0.2 0.2 {}
