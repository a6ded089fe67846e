# Multi-finger MOS

`aldlay.mos.draw_mos` draws an sg13_hv_nmos or sg13_hv_pmos with any number of fingers into a klayout.db cell. The fingers share one Activ strip, so every inner source or drain is shared by two gates. Sources and drains alternate from the left, starting with a source. The device is placed with the finger Activ from y = 0 to the finger width and grows to the right with the fingers.

| Parameter | Meaning | Limit |
|---|---|---|
| model | sg13_hv_nmos or sg13_hv_pmos | anything else raises |
| width | total W in um | 0.30 um up to 10 um a finger, the kit's model range; on the 5 nm grid, and W over fingers on the grid too |
| length | L in um | at least Gat.a3 (0.45 um, NFET) or Gat.a4 (0.40 um, PFET), at most 10 um (the kit's model range), on the grid |
| fingers | number of gates | a whole number of at least 1, and no more than keep the device within 1000 um |
| straps | gate strap at the top, bottom or both ends | top, bottom, both |
| bus_width | height of the Metal2 source and drain buses | at least Mn.a |

The finger width must hold one contact with its Activ enclosure (Cnt.a plus twice Cnt.c, 0.30 um). Its upper limit is the kit's model range for both devices (nmosHV_maxW and pmosHV_maxW in the kit's device table, 10 um), the same limit that the switch arrays and the matched units keep. LU.a and LU.b would allow more, because the tie below the fingers keeps even a 19.42 um finger (19.57 um without a bottom strap) within reach. The length has the same 10 um ceiling (maxL).

A parameter outside its limit raises ValueError, and the message names the parameter as the caller gave it and the limit (for example "width 60 um is over the maximum 40 um for 4 fingers (10 um a finger, the kit's model range)"). A string, NaN or an infinity in place of a number raises in the same way. No primitive is drawn longer or taller than 1000 um (`mos.LARGEST_UM`), which keeps a mistyped size from drawing for minutes or overrunning KLayout's coordinates. For draw_mos that bounds the finger count, about 1200 fingers at the shortest NMOS length and 96 at L = 10 um. A size beyond 2**53 nm (about 9e12 um, such as 1e308) cannot be put on the grid exactly or at all, so every drawing function refuses it by name before any other check, and a finger, row or unit count is held to the 1000 um before the width is judged by it.

## Structure

| Part | Drawn as |
|---|---|
| Source and drain | A contact column in each diffusion gap, a Metal1 strip over it and Via1 to a Metal2 strip. Source strips run down to the source bus, drain strips up to the drain bus, both on Metal2. |
| Gate | Each gate strap is a GatPoly bar across all fingers with a contact row and a Metal1 bar. With straps at both ends, the two bars are joined through the fingers. |
| Body tie | A contacted Activ stripe below the device with Metal1 on it. For the NMOS it is P+ (pSD) in the substrate, for the PMOS it is N+ inside the device's own NWell. |
| Thick oxide | ThickGateOx covers the device, its straps and its tie. |

| Terminal | Layer | Where |
|---|---|---|
| D | Metal2 | drain bus, above the device |
| S | Metal2 | source bus, below the device and over the tie |
| G | Metal1 | the top strap bar, or the bottom one for straps = "bottom" |
| B | Metal1 | tie stripe |

Labels are written on the metal's text layer (and the pin layer) in the cell itself, so a test cell that is drawn by one call to draw_mos is labelled for LVS. A larger cell calls draw_mos with labels=False and routes to the boxes in `Mos.terminals`.

## Rules used

The layer numbers come from the kit's layer map (sg13g2.lyp) and the values from the kit's KLayout rule table, both read at run time. Sections are those of the SG13G2 layout rules.

| Rule | Section | Used for |
|---|---|---|
| Act.a | 5.5 Activ | the smallest finger width |
| TGO.a, TGO.c | 5.7 ThickGateOxide | thick oxide enclosure |
| Gat.a3, Gat.a4, Gat.c, Gat.d | 5.8 GatPoly | gate length, end cap, strap to Activ |
| NW.c1, NW.e1 | 5.1 NWell | PMOS well enclosure of its diffusion and tie |
| pSD.c, pSD.c1, pSD.d, pSD.d1, pSD.i1, pSD.j1 | 5.10 pSD | implants of the PMOS and of the NMOS tie |
| Cnt.a, Cnt.b, Cnt.b1, Cnt.c, Cnt.d, Cnt.e, Cnt.f, Cnt.g1 | 5.14 Cont | contact arrays and their spacing to gates |
| M1.a, M1.b, M1.c1, M1.d | 5.16 Metal1 | strips, strap bars and tie metal |
| Mn.a, Mn.c, Mn.e | 5.17 Metal(n) | Metal2 strips and buses |
| V1.a, V1.b, V1.b1, V1.c, V1.c1, Vn.c1 | 5.19 and 5.20 | Via1 arrays and their enclosures |
| LU.a, LU.b | 7.2.2 Substrate and NWell ties | the largest finger width |

The kit's table has no value for Mn.c1 (Metal(n) endcap enclosure of Via(n-1), 0.05 um), so the equal Vn.c1 stands for it.

## Series stack

`aldlay.stack.draw_stack` draws equal sg13_hv units in series on one row of Activ, such as the reference stack of the comparator (seven sg13_hv_pmos of 0.3/10 um, MR1 to MR7). The units share their diffusion, so the source of one unit is the drain of the next, and only the two ends of the row are contacted. The first end is the drain of the first unit and goes up to a Metal2 bus above the row (D). The far end is the source of the last unit and goes down to a Metal2 bus below it (S). The end columns, the buses, the gate straps, the body tie, the implants, the PMOS well and the thick oxide are drawn as draw_mos draws them, and G and B are the same terminals.

An inner node of a stack has no connection of its own, so the diffusion between two gates is left without contacts. The gates can then sit at the least space of 3.3 V gates over Activ, Gat.b1 (0.25 um), instead of the 0.38 um that a contact column needs with Cnt.f on each side. For the comparator's seven units that saves 0.78 um of row, and no metal sits on the inner nodes.

| Parameter | Meaning | Limit |
|---|---|---|
| model | sg13_hv_nmos or sg13_hv_pmos | anything else raises |
| unit_width | W of each unit in um | 0.30 um up to 10 um (the kit's model range, tighter than LU.a and LU.b), on the 5 nm grid |
| unit_length | L of each unit in um | at least Gat.a3 (0.45 um, NFET) or Gat.a4 (0.40 um, PFET), at most 10 um (the kit's model range), on the grid |
| units | number of units in series | a whole number of at least 2, and no more than keep the row within 1000 um |
| straps | gate strap at the top, bottom or both ends | top (the default), bottom, both |
| labels | pins and labels for D, G, S and B in the cell | |

The limits are those of draw_mos with the finger taken as one unit, and the messages name the parameter in the same way (for example "unit width 0.295 um is under the minimum 0.3 um"). At L = 10 um a row of 97 units is 994.68 um long, and 98 units are refused.

The stack uses the rules of the table above and two more:

| Rule | Section | Used for |
|---|---|---|
| Gat.b, Gat.b1 | 5.8 GatPoly | space between two gates over the uncontacted diffusion |

`stack.from_netlist` takes the instance names of the units in the xschem LVS netlist, in the order from D to S. It draws them only when they form one chain: the source of each unit is the drain of the next, every inner node is used by those two terminals only, the gates share one net and the bodies another, and every unit has the same model, W and L with ng=1 and m=1. Anything else raises netlist.NetlistError, which names the device or net at fault. Note that the comparator's MMR1 has its source on cathode and its drain on stack1, so its stack is listed from MMR7 down to MMR1, which puts D on nbias and S on cathode.

## Test cells

| Cell | Device | Straps | Area (um2) |
|---|---|---|---|
| mos_nhv_nf4 | sg13_hv_nmos, W 10 um in 4 fingers, L 0.45 um | both | 20.984 |
| mos_phv_nf8 | sg13_hv_pmos, W 20 um in 8 fingers, L 1 um | top | 63.026 |
| stack_phv_7 | seven sg13_hv_pmos in series, W 0.3 um, L 10 um each | top | 212.918 |
| mos_nhv_nf8_l10 | sg13_hv_nmos, W 8 um in 8 fingers, L 10 um | top | 271.385 |
| mos_phv_nf16_l10 | sg13_hv_pmos, W 16 um in 16 fingers, L 10 um | top | 588.346 |
| mos_nhv_w05 | sg13_hv_nmos, W 0.5 um, L 0.5 um | top | 5.078 |
| mos_phv_w05 | sg13_hv_pmos, W 0.5 um, L 0.5 um | top | 7.284 |

The last four are the comparator's own sizes (DN, IP, and the 0.5/0.5 um switches of its inverters), and doc/comparator.md lists which device group each one stands for. cells/test_cell_schematics.py types out their schematics. The layout scripts read W, L and the finger count, or for the stack the sizes of its seven units, from the xschem netlist of the cell, so the schematic is the one source of the sizes. The areas are the bounding boxes that `signoff run signoff/primitives.toml` reported for this version. The figures of stack_phv_7 and the four cells at the comparator's sizes come from `signoff run signoff/primitives.toml --only drc,lvs,pex`, which gave the same areas for the other two cells. All seven cells pass the kit's DRC deck, Magic and netgen LVS, and extraction in that run. For stack_phv_7 LVS matched 7 devices and 4 ports, and extraction found 34.61 fF of wiring capacitance.

## Latch-up and wide lines

An NMOS has its P+ body tie below the fingers only, so its worst N+ point for LU.b lies on the far edge of the fingers. `make kitrules` (doc/kit_rules.md) gave these figures for the test cells of this version:

| Cell | LU.b worst point | Least space beside a wide line |
|---|---|---|
| mos_nhv_nf4 | 3.080 um from the tie, margin 16.920 um (fingers 2.5 um wide, tie 0.58 um away) | no Metal1 line wider than 0.3 um; no Metal2 space under 0.48 um beside a line wider than 0.39 um |
| mos_phv_nf8 | no N+ area outside NWell | no Metal1 line wider than 0.3 um; no Metal2 space under 0.48 um beside a line wider than 0.39 um |
| stack_phv_7 | no N+ area outside NWell | no Metal1 line wider than 0.3 um; no Metal2 space under 0.48 um beside a line wider than 0.39 um |
| mos_nhv_nf8_l10 | 1.430 um from the tie, margin 18.570 um | the same |
| mos_phv_nf16_l10 | no N+ area outside NWell | the same |
| mos_nhv_w05 | 0.930 um from the tie, margin 19.070 um | the same |
| mos_phv_w05 | no N+ area outside NWell | the same |

One finger of the largest 10 um width, drawn by draw_mos with straps at both ends and run through the same script outside CI, reached 10.580 um (10.430 um with the top strap only), well inside the 20 um of LU.b.

## Limit probe

tests/cases/limit_devices.py draws nine devices at the edges of the parameter ranges: one-finger devices of 0.30 um width at the shortest length of each type, a 10 um finger of each type (the top of the model range), two fingers at L 10 um, 20 fingers of 1 um at L 2 um, odd finger counts and each strap choice. It writes them as a scratch sign-off project. Run with `signoff run signoff/primitives.toml --only drc,lvs` in that folder, all nine passed DRC and LVS for this version. An earlier version of the probe found Metal1 area errors (M1.d) on one-contact strips and strap bars, which the generator now grows to the minimum area. The probe is not part of CI, and its lock check was not run.
