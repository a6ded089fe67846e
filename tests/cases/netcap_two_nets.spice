* Hand-written test case of tests/test_netcap.py: one coupling capacitor between a and b, one
* capacitor from a to ground, and one device that is not counted
.subckt pair a b VSS
Xdevice a b VSS VSS sg13_hv_nmos w=1u l=0.45u
Ccouple a b
+ 2f
Cground a VSS 3e-15
.ends pair
.subckt other a VSS
Celsewhere a VSS 100f
.ends other
