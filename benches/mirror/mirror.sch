v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {cells/mirror_phv.sym} 0 0 0 0 {name=xmirror}
C {lab_pin.sym} -60 0 0 0 {name=p1 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 0 0 1 {name=p2 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -60 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {vsource.sym} -300 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l1 lab=GND}
C {isource.sym} -160 100 0 0 {name=Iin value=1u}
C {lab_pin.sym} -160 70 0 0 {name=p6 sig_type=std_logic lab=in}
C {gnd.sym} -160 130 0 0 {name=l2 lab=GND}
C {vsource.sym} 160 100 0 0 {name=Vout value=1.0 savecurrent=false}
C {lab_pin.sym} 160 70 0 0 {name=p7 sig_type=std_logic lab=out}
C {gnd.sym} 160 130 0 0 {name=l3 lab=GND}
C {code_shown.sym} -300 220 0 0 {name=control only_toplevel=false value="
* The mirror drives its current into Vout, so i(Vout) is positive.
.control
set num_threads=1
op
let error_pct = 100 * (i(Vout) / 1e-6 - 1)
print error_pct
.endc"}
