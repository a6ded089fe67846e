# Rectifier design notes

The rectifier is the two-stage full-wave rectifier of "Low Power High Performance Voltage Rectifier for Autonomous Microsystems" (section 3). The first stage is the negative voltage converter of section 3.1: two cross-coupled PMOS pass the higher input to node A and two cross-coupled NMOS tie the lower input to VSS. The second stage is the active diode of section 3.2: a PMOS switch MS from A to VOUT whose gate is driven by a comparator supplied from VOUT. The comparator is laid out (doc/comparator.md), and the two stages and the whole rectifier have schematics (cells/first_stage.sch, cells/active_diode.sch and cells/rectifier.sch) but no layout yet. Node A is a net of its own name inside the rectifier, so a testbench can probe it. This note collects the requirements that the comparator and its benches must meet beyond the locked rows, so that they are designed in from the start.

## Comparator

| Pin | Meaning |
|---|---|
| anode | node A, the switch's source |
| cathode | VOUT, the switch's drain and the comparator's supply |
| out | gate of MS: low turns MS on |
| VSS | ground |

### Turn-off while A is still above VOUT

The comparator must turn MS off while v(A) is still above v(VOUT). In other words, its trip point for a falling anode, referred to anode minus cathode, must be positive at every corner and over the 3-sigma input offset. A trip point a few mV below VOUT looks harmless on the main bench, but not on a source that delivers a current.

With the piezoelectric source model (125 uA peak at 200 Hz, 25 nF and 1 Mohm) the drop across an on switch of about 50 ohm is at most 6 to 7 mV. If the comparator releases MS only once A is 8 mV below VOUT, it never releases it at the current reversal. The cross-coupled first stage, now fed from VOUT, holds its state, and each half period takes back the charge of the one before. The second design review showed this with a schematic probe at the typical corner, which has since been removed. With the piezo source and the comparator releasing 8 mV below VOUT, the reverse charge in periods 2 and 3 was 104 % of the forward charge, and VOUT fell from 1.889 V to 1.558 V over ten periods, close to a bare RC decay of the load. The same offset on the main bench's sine source gave a reverse share of only 1.0 %, which the reverse_charge_mc row would pass. With no offset or an offset of the other sign the reverse charge was below 0.01 nC a period.

So the turn-off threshold is a design requirement of the comparator. Two project rows in the rectifier configuration hold it. comparator_trip is met on the extracted netlist of the comparator's layout (doc/comparator.md), and piezo_reverse stands in the pending list until the piezo bench exists. comparator_trip takes the trip point with its sign from the comparator bench over 40 samples at each corner and asks for mean minus 3 sigma above 0, and numpy_agreement_comparator checks that trip point against a NumPy recomputation of the raw sweep. piezo_reverse takes the reverse share on the piezo source over 40 samples at each corner, once while the source runs and once after it stops. Until the piezo bench is written, nothing in the repository runs the piezo case above.

### Static supply current

The comparator_current row bounds the worst static input state. A comparator whose output stage is an inverter draws its largest current when that inverter sits near its trip point, which is within about a millivolt of balance, and not at the three input states that the plan's comparator bench tries (anode at 0 V and at the supply plus and minus 100 mV). A comparator whose input transistors are driven at their sources also draws its bias through the cathode pin, which the storage node pays for as well.

The comparator bench therefore sweeps the anode from 0 V to the supply plus 100 mV, in steps of 0.1 mV or finer within 20 mV of balance, and prints the largest sum of the currents into its pins, which is the current that leaves through VSS. The second design review found this with a schematic probe that has since been removed (supply 2.0 V, 0.5 uA input bias, tt, ss and ff at 27 C). A common-gate input stage with a 1/1 um NMOS and 2/1 um PMOS inverter read 0.5 uA at all three of the plan's points (all of it through the cathode pin) but drew 5.1 to 8.9 uA through the two pins together about 1 mV above balance. With a 4/0.5 and 8/0.5 um inverter it drew 37 to 74 uA there. The comparator bench (benches/comparator) now does this sweep on our comparator, its post script recomputes the largest draw from the raw sweep, and the comparator_current and numpy_agreement_comparator rows judge the two. doc/comparator.md gives its figures.
