* Three periods of the extracted switch_phv_400, gate held low, charging the storage node from a 2.0 V sine

.lib cornerMOShv.lib mos_tt
.temp 27
.include switch_phv_400.spice

* pins S G D B, with the bulk on the output as for MS
VIN in 0 sin(0 2.0 100)
XSWITCH in 0 out out switch_phv_400
CSTORE out 0 5u
RLOAD out 0 20k

.control
set num_threads=1
save v(out) i(VIN)
tran 10u 30m 0 10u
meas tran vout_last avg v(out) from=20m to=30m
rusage everything
tran 100u 30m 0 100u
meas tran vout_last avg v(out) from=20m to=30m
rusage everything
.endc

.end
