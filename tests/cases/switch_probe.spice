** a one-device cell for the switch array tests
.subckt switch_probe D G S B
XM1 D G S B sg13_hv_pmos w=40u l=1u ng=8 m=1
.ends
.end
