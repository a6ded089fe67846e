* piezo source, comparator offset 8 mV

.lib cornerMOShv.lib mos_tt
.temp 27

* Gear integration, because trapezoidal rings point to point on node a
* while every switch is off, which corrupts the integrated MS charge.
.option method=gear

.param offset=8m width=1m

.include rectifier.inc

* piezo model
IPIEZO in2 in1 SIN(0 125u 200)
CPIEZO in1 in2 25n
RPIEZO in1 in2 1Meg

* load
CLOAD vout 0 5u
RLOAD vout 0 45k
.ic v(vout)=1.9

.tran 1u 50m 0 2u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata piezo_offset_pos.dat v(a) v(vout) v(gate) i(vsense) v(in1) v(in2)
.endc

.end
