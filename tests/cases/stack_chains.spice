** stacks in the form xschem writes for LVS, one good and the rest each broken in one way
.subckt chain D G S B
*.PININFO D:B G:I S:B B:B
MM1 D G n1 B sg13_hv_pmos w=0.3u l=10u ng=1 m=1
MM2 n1 G n2 B sg13_hv_pmos w=0.3u l=10u ng=1 m=1
MM3 n2 G S B sg13_hv_pmos w=0.3u l=10u ng=1 m=1
.ends
.subckt broken D G S B
*.PININFO D:B G:I S:B B:B
MM1 D G n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM2 n2 G n3 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM3 n3 G S B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt two_gates D G1 G2 S B
*.PININFO D:B G1:I G2:I S:B B:B
MM1 D G1 n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM2 n1 G2 S B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt unlike D G S B
*.PININFO D:B G:I S:B B:B
MM1 D G n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM2 n1 G S B sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt tapped D G S B T
*.PININFO D:B G:I S:B B:B T:B
MM1 D G n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM2 n1 G S B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM3 T G n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt two_fingers D G S B
*.PININFO D:B G:I S:B B:B
MM1 D G n1 B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MM2 n1 G S B sg13_hv_nmos w=1u l=0.45u ng=2 m=1
.ends
