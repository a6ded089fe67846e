.subckt bad D G S B
XM1 D G S B sg13_hv_nmos w=ten l=0.45u ng=4 m=1
.ends
