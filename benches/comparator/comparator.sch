v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cells/comparator.sym} 0 0 0 0 {name=xcomparator}
C {lab_pin.sym} -60 0 0 0 {name=p1 sig_type=std_logic lab=anode}
C {lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 60 0 0 1 {name=p3 sig_type=std_logic lab=out}
C {gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MLOAD
l=0.5u
w=140u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=p4 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -30 0 1 {name=p5 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 280 30 0 1 {name=p6 sig_type=std_logic lab=cathode}
C {lab_pin.sym} 280 0 0 1 {name=p7 sig_type=std_logic lab=cathode}
C {vsource.sym} -300 0 0 0 {name=Vcathode value=\{vout\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p8 sig_type=std_logic lab=cathode}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -180 0 0 0 {name=Vanode value=\{vout\} savecurrent=false}
C {lab_pin.sym} -180 -30 0 0 {name=p9 sig_type=std_logic lab=anode}
C {gnd.sym} -180 30 0 0 {name=l3 lab=GND}
C {code_shown.sym} -300 240 0 0 {name=control only_toplevel=false value="
* MLOAD is the gate of the switch MS that the comparator drives in the rectifier.
.param vout=2.0
.control
set num_threads=1
set numdgt=10
set appendwrite
shell rm -f comparator.raw

* levels
op
let low_v = v(cathode) - 0.02
let high_v = v(cathode) + 0.03
let top_v = v(cathode) + 0.1
let half_v = v(cathode) / 2
set low = $&low_v
set high = $&high_v
set top = $&top_v
set half = $&half_v
set saved = ( v(anode) v(cathode) v(out) i(vcathode) i(vanode) )

* coarse up, fine up, fine down, coarse down
dc vanode 0 $top 20m
write comparator.raw $saved
let draw = -i(vcathode) - i(vanode)
meas dc peak max draw
dc vanode $low $high 0.1m
write comparator.raw $saved
let draw = -i(vcathode) - i(vanode)
let input_v = v(anode) - v(cathode)
meas dc peak max draw
meas dc rise_trip find input_v when v(out)=$half fall=1
dc vanode $high $low -0.1m
write comparator.raw $saved
let draw = -i(vcathode) - i(vanode)
let input_v = v(anode) - v(cathode)
meas dc peak max draw
meas dc fall_trip find input_v when v(out)=$half rise=1
dc vanode $top 0 -20m
write comparator.raw $saved
let draw = -i(vcathode) - i(vanode)
meas dc peak max draw

* worst draw and trip points
let peak_draw_a = dc1.peak
if dc2.peak gt peak_draw_a
  let peak_draw_a = dc2.peak
end
if dc3.peak gt peak_draw_a
  let peak_draw_a = dc3.peak
end
if dc4.peak gt peak_draw_a
  let peak_draw_a = dc4.peak
end
* meas keeps seven significant digits, so the trips are read off anode minus cathode and not taken from a
* crossing near the supply less the cathode.
let trip_v = dc3.fall_trip
let rise_v = dc2.rise_trip

let peak_draw_a = dc4.peak_draw_a
let trip_v = dc4.trip_v
let supply_ua = 1e6 * peak_draw_a
let trip_mv = 1000 * trip_v
let trip_rise_mv = 1000 * dc4.rise_v
print supply_ua
print trip_mv
print trip_rise_mv
print peak_draw_a
print trip_v
.endc
"}
