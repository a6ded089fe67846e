v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=S}
N -20 0 -80 0 {lab=IN}
N 20 30 20 80 {lab=IN}
N 20 0 80 0 {lab=B}
N 280 -30 280 -80 {lab=S}
N 240 0 180 0 {lab=IN}
N 280 30 280 80 {lab=OUT}
N 280 0 340 0 {lab=B}
N 540 -30 540 -80 {lab=S}
N 500 0 440 0 {lab=B}
N 540 30 540 80 {lab=IN}
N 540 0 600 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 80 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -80 0 1 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 80 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -80 0 1 {name=l9 sig_type=std_logic lab=S}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 80 0 1 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 600 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=S}
C {iopin.sym} -300 20 0 0 {name=p4 lab=B}
