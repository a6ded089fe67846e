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
C {lab_pin.sym} -180 30 0 0 {name=p10 sig_type=std_logic lab=step}
C {vsource.sym} -180 120 0 0 {name=Vstep value="pwl(0 \{approach\} 3u \{approach\} 6u \{on_low\} 10u \{on_low\} 10.001u \{on_high\} 20u \{on_high\} 21u \{off_high\} 30u \{off_high\} 30.001u \{off_low\} 40u \{off_low\})" savecurrent=false}
C {lab_pin.sym} -180 90 0 0 {name=p11 sig_type=std_logic lab=step}
C {gnd.sym} -180 150 0 0 {name=l3 lab=GND}
C {code_shown.sym} -300 240 0 0 {name=control only_toplevel=false value="
* MLOAD is the gate of the switch MS that the comparator drives in the rectifier.
* Vstep is zero in the sweeps and steps the anode 10 mV past each trip point in the transient.
.param vout=2.0
.param approach=0 on_low=0 on_high=0 off_high=0 off_low=0
.control
set num_threads=1
set numdgt=10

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

* fine up and fine down for the trip points
dc vanode $low $high 0.1m
meas dc rise_cross when v(out)=$half fall=1
dc vanode $high $low -0.1m
meas dc fall_cross when v(out)=$half rise=1
let trip_v = dc2.fall_cross - op1.v(cathode)
let rise_v = dc1.rise_cross - op1.v(cathode)

* delays, 10 mV past each trip point
let on_low_v = rise_v - 0.01
let on_high_v = rise_v + 0.01
let off_high_v = trip_v + 0.01
let off_low_v = trip_v - 0.01
alterparam approach = -0.05
alterparam on_low = $&on_low_v
alterparam on_high = $&on_high_v
alterparam off_high = $&off_high_v
alterparam off_low = $&off_low_v
reset
tran 10n 40u 0 20n
meas tran t_on when v(out)=$half fall=1 td=10u
meas tran t_off when v(out)=$half rise=1 td=30u
let delay_on_us = (t_on - 10.0005u) * 1e6
let delay_off_us = (t_off - 30.0005u) * 1e6

let trip_mv = 1000 * dc2.trip_v
let trip_rise_mv = 1000 * dc2.rise_v
print trip_mv
print trip_rise_mv
print delay_on_us
print delay_off_us
.endc
"}
