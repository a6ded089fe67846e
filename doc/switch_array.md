# Switch arrays

`aldlay.switch.draw_switch` draws a wide sg13_hv_nmos or sg13_hv_pmos as identical rows stacked on top of each other. Each row is one multi-finger device from `mos.draw_mos`, with gate straps at both ends and its own body tie below it, so every row meets LU.a or LU.b on its own. Over the rows we lay a Metal3 comb. Every drain column gets a Metal3 strap that runs up to a bar above the array, and every source column a strap that runs down to a bar below it. The straps sit directly over the columns and land on the Metal2 column strips with a line of Via2 cuts in every row, so the current goes straight up through the contact, Via1 and Via2 stack and never travels along a row on a thin metal. The D and S labels sit in the middle of their bars.

The gate bars of every row reach a 1 um Metal2 gate bus on the left through Metal1 and Via1, and a 1 um Metal1 body bus on the right joins the row ties. For example, the 400/2 test cells are drawn as 2 rows of 20 fingers of 10 um:

```python
from aldlay import draw, switch

layout = draw.new_layout()
cell = layout.create_cell("switch_nhv_400")
switch.draw_switch(cell, "sg13_hv_nmos", width=400, length=2, finger_width=10, rows=2)
draw.write(layout, "build/gds/switch_nhv_400.gds")
```

The layout scripts take W, L and the finger count from the schematic netlist (`switch.from_netlist`), so a size change in the schematic reaches the layout.

## Parameters

| Parameter | Meaning | Limit |
|---|---|---|
| model | sg13_hv_nmos or sg13_hv_pmos | one of the two |
| width | total W in um | a whole number of fingers in every row |
| length | L in um | Gat.a3 (NMOS) or Gat.a4 (PMOS) up to 10 um, the kit's model range |
| finger_width | W of one finger in um | 0.3 um up to 10 um, the kit's model range (nmosHV_maxW, pmosHV_maxW in the kit's device table) |
| rows | number of rows | a whole number of at least 1 |
| peak_current | current in mA that the buses are sized for | above 0, and no more than the straps and cuts carry |

A parameter outside its limit raises ValueError with the parameter and the limit in the message, and so does a string, NaN or an infinity in place of a number. The finger width is held to the kit's model range of 10 um, as in `mos.draw_mos` and the matched units, which is tighter than LU.a and LU.b (about 19.4 um). No array is drawn longer or taller than 1000 um (`mos.LARGEST_UM`). A width whose fingers make one row longer than that is refused by name, and so is a row count that stacks higher.

## Choosing the size

The on-resistance of a switch scales as 1/W at a given L, so the resistance-width product of the 400/2 test cells gives the width for any target. The products below are the schematic figures of the `ron` testbench (|VGS| 2.0 V, |VDS| 50 mV) times 400 um, at L = 2 um and 27 C, the temperature of every corner in the primitives' sign-off.

| Corner | PMOS (kohm um) | NMOS (kohm um) |
|---|---|---|
| typical | 39.99 | 9.78 |
| slow | 43.49 | 10.71 |
| fast | 37.10 | 8.86 |

For example, a PMOS of 50 ohm at the slow corner needs 43.49 kohm um / 50 ohm = 870 um, drawn as 880 um in 88 fingers of 10 um. Extraction adds the wiring, 0.33 ohm for the 400/2 arrays (see below), which grows slowly with the array. The temperature extremes are not in these figures, and an array that must hold its resistance hot needs its own run.

The rows set the shape of the array. Each row of 10 um fingers is 12.86 um high, and its length is about L plus 0.38 um a finger, so 400/2 in 2 rows of 20 fingers comes out at 50.34 by 39.02 um. More rows make a squarer array, but every strap spans all rows, so more rows also mean fewer straps per terminal and a lower peak current.

The peak current that an array accepts is set by its straps or its cuts, whichever carry less. `switch.peak_capacity(model, width, length, finger_width, rows)` gives it in mA before `draw_switch` is called. For the 400/2 test cells it is 42.8 mA in 2 rows (ten 2.14 um drain straps at 2 mA/um), 85.6 mA in 1 row and 21.4 mA in 4 rows, while their 580 drain contacts would carry 174 mA.

## Current density

The SG13G2 layout rules hold no current-density rule, so the buses are sized by the SG13G2 Process Specification, section 2.15 (Maximum Current Densities). We use 2 mA/um for Metal3 lines wider than 0.3 um (JMAXM3), 0.3 mA a contact (IMAXCNT) and 0.4 mA a Via1 or Via2 cut (IMAXVIA1, IMAXVIA2). The bars are `peak_current` over 2 mA/um high, and the generator refuses a peak current above what the straps of one terminal or its contacts, Via1 or Via2 cuts carry together.

The default peak current is 15 mA. That is roughly what a path of three 400/2 arrays (about 208 ohm at the fast corner) takes from a 3.0 V source into an empty storage capacitor, which is the hardest case that the rectifier sees. The test cells use this default, which gives 7.5 um bars. The rectifier will pass the peak current that its own sizing finds.

## Row spacing

Rows are stacked at the least pitch that keeps these spaces between one row and the next: Act.b, Gat.b, Cnt.b, M1.e, Mn.e, pSD.b, NW.b and TGO.e on the same layer, and Gat.d and pSD.d between GatPoly or pSD and Activ. We take the wide-line spaces M1.e and Mn.e everywhere, because the ties, gate bars and buses run in parallel over the whole row. TGO.e (0.86 um) sets the pitch today, as the kit's deck asks thick oxide shapes to merge when they are closer. Both test cells come out at a 12.86 um pitch.

## Test cells

| Cell | Device | Rows and fingers | Straps (D, S) | Size | Area |
|---|---|---|---|---|---|
| switch_nhv_400 | sg13_hv_nmos, W 400 um, L 2 um | 2 rows of 20 fingers of 10 um | 10 and 11, 2.14 um wide | 50.34 x 39.02 um | 1964.3 um2 |
| switch_phv_400 | sg13_hv_pmos, W 400 um, L 2 um | 2 rows of 20 fingers of 10 um | 10 and 11, 2.14 um wide | 50.34 x 39.02 um | 1964.3 um2 |

The areas are the figures of `signoff run signoff/primitives.toml`, which passes both cells in drc, lvs and pex with `parasitics = "rc"`.

## On-resistance

The `ron` testbench (benches/ron/ron.sch) holds |VGS| at 2.0 V and |VDS| at 50 mV with the bulk on the source, and prints `pmos_ohm` and `nmos_ohm` as |VDS| over the drain current. The extracted figures are from `signoff run signoff/primitives.toml`, the schematic figures from `signoff sim signoff/primitives.toml ron --corner CORNER --schematic`.

| Corner | pmos_ohm schematic | pmos_ohm extracted | nmos_ohm schematic | nmos_ohm extracted | Wiring |
|---|---|---|---|---|---|
| typical | 99.985 | 100.315 | 24.456 | 24.786 | 0.330 |
| slow | 108.72 | 109.05 | 26.784 | 27.113 | 0.330 |
| fast | 92.741 | 93.071 | 22.150 | 22.480 | 0.330 |

Both rows are met at every corner (switch_ron_p at most 115 ohm, switch_ron_n at most 29 ohm). The worst figures are 109.05 ohm and 27.11 ohm at the slow corner, which leave 5.9 ohm and 1.9 ohm. The wiring is the same 0.33 ohm in both cells and at every corner, because the two layouts share their metal and Magic's resistances do not follow the MOS corner.

## Hand estimate of the wiring

We estimate the wiring from the drawn geometry with the typical values of the SG13G2 Process Specification, sections 2.13 and 2.14, which are also the values in the kit's Magic extraction: 17 ohm a contact, 9 ohm a Via1 or Via2 cut and 88 mohm/sq for Metal3. The cut counts are the `cuts` figures that `draw_switch` returns. The cuts of one terminal work in parallel. A strap collects half its current along each row, so its resistance is the integral of the squared share of current along it, which comes to 7.97 um of full current in a 2.14 um strap, or 0.328 ohm for one strap. A bar collects its current evenly along its 49.74 um and is tapped in the middle, so each half counts a third of its squares and the halves are in parallel.

| Part | Drain | Source |
|---|---|---|
| Contacts (580 and 638) | 0.029 | 0.027 |
| Via1 (480 and 528) | 0.019 | 0.017 |
| Via2 (480 and 528) | 0.019 | 0.017 |
| Straps (10 and 11 of 0.328 ohm) | 0.033 | 0.030 |
| Bar (24.87 by 7.5 um a half) | 0.049 | 0.049 |
| Sum | 0.148 | 0.139 |

The estimate is 0.287 ohm against 0.330 ohm extracted, 13 % under it and inside the 30 % that we allow. The estimate leaves out the Metal1 and Metal2 column strips and the way Magic joins each finger to its column at one point, which is where we expect the rest. Added to the schematic figure, it gives 109.01 ohm and 27.07 ohm at the slow corner against 109.05 ohm and 27.11 ohm extracted.

The gate sees about 2 ohm (the Metal2 bus and four Metal1 gate bars fed from one end), which is negligible next to the comparator that drives MS.

## Simulation time

The design review asked for a first timing of an extracted transient (R7). benches/review/switch_timing/run simulates three periods of the extracted switch_phv_400 with its gate held low, charging 5 uF and 20 kohm from a 2.0 V, 100 Hz sine, on one core (`taskset -c 0`, one ngspice thread). The extracted netlist holds 40 devices (one a finger), 318 resistors and 34 capacitors.

| Maximum step | Time points | Analysis time |
|---|---|---|
| 10 us | 3008 | 1.46 s |
| 100 us | 310 | 0.17 s |

The same deck with the schematic device (one instance with ng=40) took 0.046 s at 10 us, so the extracted array costs about 0.49 ms a time point, almost all of it in evaluating the 40 finger instances. The rectifier has five arrays of this class and a comparator of about 60 devices, roughly 240 instances once 400 um devices are split into 10 um fingers. At the same cost per instance that is about 3 ms a time point, so three periods at a 10 us maximum step would take about 9 s before the extra points at the comparator's edges, against the main run's 12 s. The main bench must therefore choose its maximum step with care, and counted settling that needs more than three periods will not fit at 10 us. The finger width cannot grow to cut the count, because 10 um is already the top of the model range.
