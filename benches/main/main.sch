v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cells/rectifier.sym} 0 0 0 0 {name=xrectifier}
C {lab_pin.sym} -60 0 0 0 {name=p1 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 -60 0 0 {name=p2 sig_type=std_logic lab=in2}
C {lab_pin.sym} 60 0 0 1 {name=p3 sig_type=std_logic lab=vout}
C {gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {vsource.sym} -360 0 0 0 {name=Vin1 value="sin(0 \{amplitude/2\} \{frequency\})" savecurrent=false}
C {lab_pin.sym} -360 -30 0 0 {name=p4 sig_type=std_logic lab=in1}
C {lab_pin.sym} -360 30 0 0 {name=p5 sig_type=std_logic lab=mid}
C {vsource.sym} -260 0 0 0 {name=Vin2 value="sin(0 \{amplitude/2\} \{frequency\})" savecurrent=false}
C {lab_pin.sym} -260 -30 0 0 {name=p6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -260 30 0 0 {name=p7 sig_type=std_logic lab=in2}
C {res.sym} -160 0 0 0 {name=Rmid value=1G footprint=1206 device=resistor m=1}
C {lab_pin.sym} -160 -30 0 0 {name=p8 sig_type=std_logic lab=mid}
C {gnd.sym} -160 30 0 0 {name=l2 lab=GND}
C {vsource.sym} 200 0 0 0 {name=Vpin value=0 savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=p9 sig_type=std_logic lab=vout}
C {lab_pin.sym} 200 30 0 0 {name=p10 sig_type=std_logic lab=load}
C {capa.sym} 300 0 0 0 {name=Cstore m=1 value=5u footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=p11 sig_type=std_logic lab=load}
C {gnd.sym} 300 30 0 0 {name=l3 lab=GND}
C {res.sym} 400 0 0 0 {name=Rload value=20k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -30 0 0 {name=p12 sig_type=std_logic lab=load}
C {gnd.sym} 400 30 0 0 {name=l4 lab=GND}
C {code_shown.sym} -360 160 0 0 {name=start_table only_toplevel=false value="
* start table begins
* VOUT at t = 0 from the settled schematic runs of the sizing, written by benches/main/start_table.py
* from sizing/rectifier.json; edit the script or the sizing, not these lines
.csparam start_tt_2v0=1.883311 start_tt_3v0=2.856187
.csparam start_ss_2v0=1.874098 start_ss_3v0=2.840643
.csparam start_ff_2v0=1.891106 start_ff_3v0=2.866400
* start table ends
"}
C {code_shown.sym} -360 300 0 0 {name=control only_toplevel=false value="
* The main bench: a floating 100 Hz sine of amplitude \{amplitude\} from Vin1 and Vin2, whose midpoint is held
* to ground by 1 Gohm, into the rectifier; VOUT carries 5 uF and 20 kohm behind the pin current probe Vpin.
* It settles by count: a round of three periods from the start value, then each next round from the
* period-end VOUT extrapolated as a geometric series, until the period-mean VOUT changes by less than
* 0.0125 % of the amplitude between the last two periods (a quarter of the settled row), with at most
* 16 periods in all. A run that reaches the cap prints its figures all the same.
* Figures over the last period of the last round (architecture, section Benches and figures):
*   efficiency_pct = 100 * output energy / input energy (equation 1, currents at the pins)
*   drop_mv = 1000 * (amplitude - mean VOUT), reverse_pct = 100 * reverse / forward charge,
*   drift_pct = 100 * |change of the period-mean VOUT| / amplitude.
.param amplitude=2.0
.param frequency=100
.param start_vout=0
.param steps_per_period=1000
.csparam amplitude_v=\{amplitude\}
.csparam period_v=\{1/frequency\}
.csparam oxide_factor=\{sg13g2_hv_nmos_toxo\}
.csparam steps_v=\{steps_per_period\}
.ic v(vout)=\{start_vout\} v(load)=\{start_vout\}
* one option set for every corner and sample, without retries: Gear integration, which keeps node A from
* ringing while every switch is off, a tighter reltol and trtol, and rshunt and cshunt on every node, so that
* MS's turn-off does not stop a run with a timestep too small (doc/rectifier.md, Main bench, gives the trial)
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=100f
.save v(in1) v(in2) v(vout) i(vin1) i(vpin)
.control
set num_threads=1
set numdgt=10
shell rm -f main.raw

* explicit maximum step of period / steps_per_period (1000 unless a run sets it) and a time step of a tenth of it
let max_step_v = period_v / steps_v
let print_step_v = max_step_v / 10
set print_step = $&print_step_v
set max_step = $&max_step_v

* start value of VOUT at t = 0 for the corner, which the kit's hv NMOS oxide factor tells
* (1.00 at tt, 1.04 at ss, 0.96 at ff), taken linearly between the 2.0 V and 3.0 V entries
let start_2v0 = 0
let start_3v0 = 0
if abs(oxide_factor - 1.00) lt 1e-6
  let start_2v0 = start_tt_2v0
  let start_3v0 = start_tt_3v0
end
if abs(oxide_factor - 1.04) lt 1e-6
  let start_2v0 = start_ss_2v0
  let start_3v0 = start_ss_3v0
end
if abs(oxide_factor - 0.96) lt 1e-6
  let start_2v0 = start_ff_2v0
  let start_3v0 = start_ff_3v0
end
if start_2v0 eq 0
  echo Error: the hv NMOS oxide factor $&oxide_factor is none of tt, ss and ff, so the start table has no value
  quit 1
end
let start_v = start_2v0 + (start_3v0 - start_2v0) * (amplitude_v - 2)
set start = $&start_v
let limit_v = 0.0125e-2 * amplitude_v
let start_first = $start
print start_first

* rounds of three periods; the last round takes what is left of the 16 (two to four periods)
* numbers kept from round to round live in set variables, which hold six significant digits: 30 uV at most
* at 3 V, against a settle limit of 375 uV at 3 V
set used = 0
set rounds = 0
while $used lt 16
  let count_v = 3
  let left_v = 16 - $used
  if left_v lt 5
    let count_v = left_v
  end
  alterparam start_vout = $start
  reset
  let stop_v = count_v * period_v
  set stop = $&stop_v
  tran $print_step $stop 0 $max_step
  let used_v = $used + count_v
  set used = $&used_v
  let rounds_v = $rounds + 1
  set rounds = $&rounds_v

  * VOUT at the ends of the last three periods (the start value stands at t = 0)
  let period_index = count_v - 2
  let end_v = $start
  if period_index gt 0
    let end_time = period_index * period_v
    meas tran round_end find v(vout) at=$&end_time
    let end_v = round_end
  end
  set end_first = $&end_v
  let end_time = (count_v - 1) * period_v
  meas tran round_end find v(vout) at=$&end_time
  set end_second = $&round_end
  meas tran round_end find v(vout) at=$stop
  set end_third = $&round_end

  * the change of the period-mean VOUT over the last two periods
  let t_last = stop_v - period_v
  let t_prev = t_last - period_v
  meas tran round_prev integ v(vout) from=$&t_prev to=$&t_last
  meas tran round_last integ v(vout) from=$&t_last to=$stop
  let round_change = abs(round_last - round_prev) / period_v
  if round_change lt limit_v
    break
  end

  * next start: the sum of the geometric series of the period-end steps where their ratio lies between
  * 0 and 0.95, else the last end value, and never outside 0 V to the amplitude
  let step_first = $end_second - $end_first
  let step_second = $end_third - $end_second
  let start_v = $end_third
  if step_first ne 0
    let ratio = step_second / step_first
    if (ratio gt 0) and (ratio lt 0.95)
      let start_v = $end_third + step_second * ratio / (1 - ratio)
    end
  end
  if start_v lt 0
    let start_v = 0
  end
  if start_v gt amplitude_v
    let start_v = amplitude_v
  end
  set start = $&start_v
end
rusage everything

* figures over the last period of the last round, and the quantities that they are made of
let t_end = $stop
let t_last = t_end - period_v
let t_prev = t_last - period_v
let p_in = v(in1, in2) * -i(vin1)
let p_out = v(vout) * i(vpin)
let forward_rate = abs(i(vin1)) * (p_in gt 0)
let reverse_rate = abs(i(vin1)) * (p_in lt 0)

* integ() is a running trapezoidal integral, read at the window's ends. meas integ is not used here,
* because it switches to Simpson's rule wherever three steps are equal, which differs from a
* trapezoidal integral of the same points by about 1e-4 of the energies at the bench's step.
let running_in = integ(p_in)
let running_out = integ(p_out)
let running_forward = integ(forward_rate)
let running_reverse = integ(reverse_rate)
let running_vout = integ(v(vout))
meas tran in_start find running_in at=$&t_last
meas tran in_end find running_in at=$&t_end
meas tran out_start find running_out at=$&t_last
meas tran out_end find running_out at=$&t_end
meas tran forward_start find running_forward at=$&t_last
meas tran forward_end find running_forward at=$&t_end
meas tran reverse_start find running_reverse at=$&t_last
meas tran reverse_end find running_reverse at=$&t_end
meas tran vout_first find running_vout at=$&t_prev
meas tran vout_middle find running_vout at=$&t_last
meas tran vout_end find running_vout at=$&t_end
let energy_in = in_end - in_start
let energy_out = out_end - out_start
let charge_forward = forward_end - forward_start
let charge_reverse = reverse_end - reverse_start
let vout_prev = (vout_middle - vout_first) / period_v
let vout_last = (vout_end - vout_middle) / period_v

let efficiency_pct = 100 * energy_out / energy_in
let drop_mv = 1000 * (amplitude_v - vout_last)
let reverse_pct = 100 * charge_reverse / charge_forward
let drift_pct = 100 * abs(vout_last - vout_prev) / amplitude_v
let periods = $used
let start_last = $start
let rounds = $rounds
print efficiency_pct drop_mv reverse_pct drift_pct periods rounds
print energy_in energy_out charge_forward charge_reverse
print vout_prev vout_last start_last t_last t_end
write main.raw v(in1) v(in2) v(vout) i(vin1) i(vpin)
.endc
"}
