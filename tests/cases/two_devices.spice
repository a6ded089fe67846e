** a netlist in the form xschem writes, with a continuation line
.subckt pair_probe A B G VSS
*.PININFO A:B B:B G:I VSS:B
XM1 A G VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 B G VSS VSS sg13_hv_nmos
+ w=4.5u l=0.45u ng=3 m=1
.ends
.subckt other X Y
R1 X Y 1k
.ends
