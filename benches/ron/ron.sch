v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -60 -300 -30 {lab=nmos_d}
N -180 0 -180 -30 {lab=nmos_g}
N 700 -60 700 -30 {lab=pmos_s}
N 820 60 820 -30 {lab=pmos_d}
C {cells/switch_nhv_400.sym} 0 0 0 0 {name=xnmos}
C {cells/switch_phv_400.sym} 500 0 0 0 {name=xpmos}
C {lab_pin.sym} 0 -60 0 0 {name=p1 sig_type=std_logic lab=nmos_d}
C {lab_pin.sym} -60 0 0 0 {name=p2 sig_type=std_logic lab=nmos_g}
C {gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {gnd.sym} 60 0 0 0 {name=l2 lab=GND}
C {vsource.sym} -300 0 0 0 {name=Vnmos_drain value=0.05 savecurrent=false}
C {vsource.sym} -180 30 0 0 {name=Vnmos_gate value=2.0 savecurrent=false}
C {lab_pin.sym} -300 -60 0 0 {name=p3 sig_type=std_logic lab=nmos_d}
C {lab_pin.sym} -180 -30 0 0 {name=p4 sig_type=std_logic lab=nmos_g}
C {gnd.sym} -300 30 0 0 {name=l3 lab=GND}
C {gnd.sym} -180 60 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 500 -60 0 0 {name=p5 sig_type=std_logic lab=pmos_s}
C {lab_pin.sym} 560 0 0 1 {name=p6 sig_type=std_logic lab=pmos_s}
C {gnd.sym} 440 0 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 500 60 0 0 {name=p7 sig_type=std_logic lab=pmos_d}
C {vsource.sym} 700 0 0 0 {name=Vpmos_source value=2.0 savecurrent=false}
C {vsource.sym} 820 90 0 0 {name=Vpmos_drain value=1.95 savecurrent=false}
C {lab_pin.sym} 700 -60 0 0 {name=p8 sig_type=std_logic lab=pmos_s}
C {lab_pin.sym} 820 -30 0 0 {name=p9 sig_type=std_logic lab=pmos_d}
C {gnd.sym} 700 30 0 0 {name=l6 lab=GND}
C {gnd.sym} 820 120 0 0 {name=l7 lab=GND}
C {code_shown.sym} -300 180 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op
let pmos_ohm = abs((v(pmos_s) - v(pmos_d)) / i(Vpmos_drain))
let nmos_ohm = abs(v(nmos_d) / i(Vnmos_drain))
print pmos_ohm
print nmos_ohm
.endc"}
