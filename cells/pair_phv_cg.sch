v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=SA}
N -20 0 -80 0 {lab=G}
N 20 30 20 80 {lab=DA}
N 20 0 80 0 {lab=B}
N 280 -30 280 -80 {lab=SB}
N 240 0 180 0 {lab=G}
N 280 30 280 80 {lab=G}
N 280 0 340 0 {lab=B}
N 540 -30 540 -80 {lab=SB}
N 500 0 440 0 {lab=B}
N 540 30 540 80 {lab=G}
N 540 0 600 0 {lab=B}
N 800 -30 800 -80 {lab=SA}
N 760 0 700 0 {lab=B}
N 800 30 800 80 {lab=G}
N 800 0 860 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=SA}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 80 0 1 {name=l3 sig_type=std_logic lab=DA}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -80 0 1 {name=l5 sig_type=std_logic lab=SB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 80 0 1 {name=l7 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -80 0 1 {name=l9 sig_type=std_logic lab=SB}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 80 0 1 {name=l11 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 0 0 1 {name=l12 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -80 0 1 {name=l13 sig_type=std_logic lab=SA}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 80 0 1 {name=l15 sig_type=std_logic lab=G}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=B}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=DA}
C {iopin.sym} -300 -40 0 0 {name=p2 lab=G}
C {iopin.sym} -300 0 0 0 {name=p3 lab=SA}
C {iopin.sym} -300 40 0 0 {name=p4 lab=SB}
C {iopin.sym} -300 80 0 0 {name=p5 lab=B}
