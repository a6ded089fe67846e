* comparator, extracted by Magic
.subckt comparator anode cathode out VSS
X0 sense gate anode cathode sg13_hv_pmos w=10u l=1u
X1 gate gate cathode cathode sg13_hv_pmos w=10u l=1u
X2 sense nbias VSS VSS sg13_hv_nmos w=1u l=10u
X3 out sense VSS VSS sg13_hv_nmos w=0.5u l=0.5u
C0 VSS sense 2e-14
C1 gate sense 4e-15
C2 sense gate 1.5f
C3 VSS gate 3e-15
C4 decide sense 0
.ends
