* main-bench voltage source, comparator offset 8 mV, 0.25 us step

.lib cornerMOShv.lib mos_tt
.temp 27

* Gear integration, because trapezoidal rings point to point on node a
* while every switch is off, which corrupts the integrated MS charge.
.option method=gear

.param offset=8m width=1m

.include rectifier.inc

VSOURCE in1 in2 SIN(0 2.0 100)

* load
CLOAD vout 0 5u
RLOAD vout 0 20k
.ic v(vout)=1.85

.tran 0.1u 100m 0 0.25u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata bench_offset_pos_fine.dat v(a) v(vout) v(gate) i(vsense) v(in1) v(in2)
.endc

.end
