* Keeper current of the comparator at tt, anode swept down from 100 mV above the cathode

.lib cornerMOShv.lib mos_tt
.temp 27
.include comparator.spice

* anode cathode out VSS
x1 anode cathode out 0 comparator
vcathode cathode 0 2.0
vanode anode 0 2.1

.control
set num_threads=1
set numdgt=6
save all @n.x1.xmmsa.nsg13_hv_nmos[ids] @n.x1.xmmdn.nsg13_hv_nmos[ids]

* From 100 mV above the rising trip the sweep holds MS on down to the falling trip.
dc vanode 2.1 2.0 -0.5m
let offset = v(anode) - v(cathode)
let sense_over = v(x1.sense) - v(cathode)
let keeper = i(v.x1.vkeeper)
let anode_current = -i(vanode)
let cathode_current = -i(vcathode)
let sink = @n.x1.xmmsa.nsg13_hv_nmos[ids]
let unit = @n.x1.xmmdn.nsg13_hv_nmos[ids] / 8

meas dc reverse_v when keeper=0
meas dc sense_v when sense_over=0
meas dc fall_v when v(out)=1 rise=1
let near_v = fall_v + 1m
meas dc keeper_near find keeper at=$&near_v

let reverse_mv = 1000 * (reverse_v - 2.0)
let sense_mv = 1000 * (sense_v - 2.0)
let trip_mv = 1000 * (fall_v - 2.0)
let keeper_trip_na = 1e9 * keeper_near
let offset_mv = 1000 * offset[0]
let keeper_na = 1e9 * keeper[0]
let anode_na = 1e9 * anode_current[0]
let cathode_na = 1e9 * cathode_current[0]
let sink_na = 1e9 * sink[0]
let unit_na = 1e9 * unit[0]
print reverse_mv sense_mv trip_mv keeper_trip_na offset_mv keeper_na anode_na cathode_na sink_na unit_na
.endc
.end
