v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {cells/pair_nhv_cc.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} -30 -80 0 0 {name=p1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 30 -80 0 1 {name=p2 sig_type=std_logic lab=d2}
C {lab_pin.sym} -80 0 0 0 {name=p3 sig_type=std_logic lab=g1}
C {lab_pin.sym} 80 0 0 1 {name=p4 sig_type=std_logic lab=g2}
C {lab_pin.sym} -30 80 0 0 {name=p5 sig_type=std_logic lab=tail}
C {gnd.sym} 30 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -500 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {gnd.sym} -500 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -380 0 0 0 {name=Vd1 value=0 savecurrent=false}
C {lab_pin.sym} -380 -30 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 30 0 0 {name=p8 sig_type=std_logic lab=d1}
C {vsource.sym} -260 0 0 0 {name=Vd2 value=0 savecurrent=false}
C {lab_pin.sym} -260 -30 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 30 0 0 {name=p10 sig_type=std_logic lab=d2}
C {vsource.sym} 260 0 0 0 {name=Vg2 value=1.0 savecurrent=false}
C {lab_pin.sym} 260 -30 0 0 {name=p11 sig_type=std_logic lab=g2}
C {gnd.sym} 260 30 0 0 {name=l3 lab=GND}
C {bsource.sym} 380 0 0 0 {name=Bservo VAR=V FUNC="v(g2) - 1e8 * (i(Vd1) - i(Vd2))" m=1}
C {lab_pin.sym} 380 -30 0 0 {name=p12 sig_type=std_logic lab=g1}
C {gnd.sym} 380 30 0 0 {name=l4 lab=GND}
C {isource.sym} -30 160 0 0 {name=Itail value=2u}
C {lab_pin.sym} -30 130 0 0 {name=p13 sig_type=std_logic lab=tail}
C {gnd.sym} -30 190 0 0 {name=l5 lab=GND}
C {code_shown.sym} -500 260 0 0 {name=control only_toplevel=false value="
* The servo holds G1 where both drain currents are equal. It must subtract,
* because i(Vd1) rises with v(g1), and with a plus sign G1 runs away to -200 V.
* At 1e8 V/A and a gm of 18.5 uS the loop gain is about 1850.
.control
set num_threads=1
op
let offset_mv = 1000 * (v(g1) - v(g2))
print offset_mv
.endc"}
