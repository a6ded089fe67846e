v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=S}
N -20 0 -80 0 {lab=G}
N 20 30 20 80 {lab=D}
N 20 0 80 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 20 -80 0 0 {name=p1 lab=S}
C {ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 80 0 0 {name=p3 lab=D}
C {iopin.sym} 80 0 0 0 {name=p4 lab=B}
