.subckt short D G S B
XM1 D G S B sg13_hv_nmos w=10u ng=4 m=1
.ends
