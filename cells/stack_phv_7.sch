v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=n1}
N -20 0 -80 0 {lab=G}
N 20 30 20 80 {lab=D}
N 20 0 80 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=n1}
C {ipin.sym} -80 0 0 0 {name=p1 lab=G}
C {iopin.sym} 20 80 0 0 {name=p2 lab=D}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=B}
N 340 -30 340 -80 {lab=n2}
N 300 0 240 0 {lab=G}
N 340 30 340 80 {lab=n1}
N 340 0 400 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -80 0 1 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 80 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=B}
N 660 -30 660 -80 {lab=n3}
N 620 0 560 0 {lab=G}
N 660 30 660 80 {lab=n2}
N 660 0 720 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -80 0 1 {name=l7 sig_type=std_logic lab=n3}
C {lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 80 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 0 0 1 {name=l10 sig_type=std_logic lab=B}
N 980 -30 980 -80 {lab=n4}
N 940 0 880 0 {lab=G}
N 980 30 980 80 {lab=n3}
N 980 0 1040 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -80 0 1 {name=l11 sig_type=std_logic lab=n4}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 80 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1040 0 0 1 {name=l14 sig_type=std_logic lab=B}
N 1300 -30 1300 -80 {lab=n5}
N 1260 0 1200 0 {lab=G}
N 1300 30 1300 80 {lab=n4}
N 1300 0 1360 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -80 0 1 {name=l15 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=G}
C {lab_pin.sym} 1300 80 0 1 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1360 0 0 1 {name=l18 sig_type=std_logic lab=B}
N 1620 -30 1620 -80 {lab=n6}
N 1580 0 1520 0 {lab=G}
N 1620 30 1620 80 {lab=n5}
N 1620 0 1680 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -80 0 1 {name=l19 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=G}
C {lab_pin.sym} 1620 80 0 1 {name=l21 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1680 0 0 1 {name=l22 sig_type=std_logic lab=B}
N 1940 -30 1940 -80 {lab=S}
N 1900 0 1840 0 {lab=G}
N 1940 30 1940 80 {lab=n6}
N 1940 0 2000 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M7
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 1940 -80 0 0 {name=p3 lab=S}
C {lab_pin.sym} 1840 0 0 0 {name=l23 sig_type=std_logic lab=G}
C {lab_pin.sym} 1940 80 0 1 {name=l24 sig_type=std_logic lab=n6}
C {iopin.sym} 2000 0 0 0 {name=p4 lab=B}
