* MS on-resistance at VGS near -1.9 V

.lib cornerMOShv.lib mos_tt
.temp 27

VA a 0 1.9
VOUT vout 0 1.9
VGATE gate 0 0
XMS vout gate a vout sg13_hv_pmos w=400u l=1u ng=40 m=1

.control
set num_threads=1
dc VOUT 1.89 1.91 0.001
let resistance = 0.002/(i(VOUT)[9]-i(VOUT)[11])
print resistance
alter VA dc=1.8
dc VOUT 1.79 1.81 0.001
let resistance = 0.002/(i(VOUT)[9]-i(VOUT)[11])
print resistance
alter VA dc=2.0
dc VOUT 1.99 2.01 0.001
let resistance = 0.002/(i(VOUT)[9]-i(VOUT)[11])
print resistance
.endc

.end
