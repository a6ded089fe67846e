* ring_p_nmos at the sizes of its schematic, for the ring tests
.subckt ring_p_nmos D G S VSS
MM1 D G S VSS sg13_hv_nmos w=10u l=0.45u ng=4 m=1
.ends
