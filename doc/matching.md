# Matched devices

`aldlay.pair.draw_pair` draws two matched devices in two rows, and `aldlay.mirror.draw_mirror` draws an input and an output device interdigitated in one row. `aldlay.ratio.draw_ratio` draws two devices of unequal whole unit counts on one gate line, and `aldlay.cgpair.draw_common_gate` two devices that share only their gate. All four build each row from unit fingers of one W and L with shared diffusion. Every finger has its own gate contact, so the units of two devices can take any order along the row, and a dummy gate at each row end gives the end units the same neighbours as the inner ones. The dummy gates are wired to the body pin, which keeps them off.

## Rows

A row of n units has n + 2 gates and n + 3 diffusion columns, and the columns alternate between source and drain as in any multi-finger device. Two units of different devices can only meet on a source column, so a pattern such as ABBA or AABB can be drawn and ABAB cannot (every other boundary would have to be a drain shared by A and B). A pattern that breaks this raises ValueError. The two outermost columns, beyond the dummies, are always sources.

Above the row every finger has a contacted poly head with a Metal1 pad, and a Metal1 stub takes it up to the Metal2 line of its gate net. Each source or drain column has a Metal1 strip that runs down from the row to the Metal2 line of its net. Metal3 risers beside the row join the lines of one net. The dummy pads are joined by Metal1 to two body verticals at the row ends, which also join the tie strips. The tie is a contacted Activ strip beyond the gate lines, P+ in the substrate for the NMOS and N+ in the NWell for the PMOS, so no N+ or P+ device diffusion is more than a few micrometres from it.

A unit written x in a pattern is an inner dummy. Its gate is wired to the body, by a Metal1 stub that runs straight up past the Metal2 gate lines to the tie strip, and its two columns take the nets of its neighbours. So a dummy can stand between two devices that share no source and no drain, or fill a place that the centroid needs. A pattern must begin and end with a device and may not hold two dummies side by side.

Each device of a row has a gate, a drain and a source net, and in the pair and the mirror every source is S. Two units of different devices may meet only on a column that is on one net for both, and every such meeting must fall on columns of one parity, which become the source columns. A pattern that puts two devices without a common net side by side raises ValueError and asks for an x between them. The column beyond an end dummy takes the role that the column inside it does not have, so no dummy has its source and drain on one net. In ABBA and IOOI the inner columns of both end dummies are drains, and the outer columns are sources.

## Common-centroid pair

The pair's rows default to ABBA over BAAB (repeated for 8, 12 and more units a side). The lower row is drawn as the upper one, turned by 180 degrees about the middle of the shared source line, with the roles of the two devices exchanged. So every line, via and riser of device 1 has a twin of device 2, and both devices see the same wiring. From top to bottom:

| Level | Layer | Net |
|---|---|---|
| tie strip | Metal1 | B |
| gate lines | Metal2 | G1, then G2 |
| upper row | | ABBA |
| drain lines | Metal2 | D2, then D1 |
| source line, shared | Metal2 | S |
| drain lines | Metal2 | D2, then D1 |
| lower row | | BAAB |
| gate lines | Metal2 | G1, then G2 |
| tie strip | Metal1 | B |

The risers of G1 and D1 are on the left and those of G2 and D2 on the right. Any other pattern of two equal rows over A and B can be given as a string such as "AABB/AABB". It is drawn with the same wiring, but its gate centroids are apart (see below).

| Parameter | Meaning | Limit |
|---|---|---|
| model | sg13_hv_nmos or sg13_hv_pmos | anything else raises |
| unit_width | W of one unit in um | at least 0.30 um (one contact with its Activ enclosure), at most 10 um (the kit's model range), on the 5 nm grid |
| unit_length | L of one unit in um | at least Gat.a3 (0.45 um, NFET) or Gat.a4 (0.40 um, PFET), at most 10 um, on the grid |
| units | units of each device | a whole number of at least 1, a multiple of 4 for the default pattern, and no more than keep a row within 1000 um |
| pattern | two rows, as "ABBA/BAAB" or a pair of strings | equal rows over A and B with units of each, and A and B meeting only on source columns |

A parameter outside its limit, or a string, NaN or infinity in place of a number, raises ValueError that names the parameter and its limit.

| Terminal | Layer | Where |
|---|---|---|
| G1, G2, D1, D2 | Metal3 | risers, G1 and D1 on the left |
| S | Metal2 | the shared source line |
| B | Metal1 | the left body vertical |

## Current mirror

The mirror is one row with the input units (I) and output units (O) of any whole-number ratio. Without a pattern, the generator takes the palindromic row with the shortest runs of one device, so the two gate centroids coincide: IOOI for 2 to 2, OOIIOO for 2 to 4, IIOOII for 4 to 2 and OOOIIOOO for 2 to 6. A ratio with no palindromic row that shares diffusion (1 to 2 or 1 to 3, for example) raises ValueError, and the search stops at 24 units. One gate line (IN) runs above the row, and the OUT, IN and S lines run below it. A Metal3 riser on the left joins the gate line to the IN drain line, which makes the input device a diode. A second tie strip lies below the source line.

A given pattern must be common-centroid too. The generator compares the mean positions of the I and the O units and refuses a row where they differ, so a 1 to 3 mirror drawn as IOOO (centroids 4760 nm apart at L = 2 um) is refused. The message names the nearest common-centroid choice, which is the smallest multiple of the ratio that has a palindromic row: 2 to 6 (OOOIIOOO) for 1 to 3, 2 to 4 (OOIIOO) for 1 to 2, and the default row where the counts themselves have one (IOOI for IIOO). A mirror of 1 to 3 is therefore drawn as 2 to 6 units of half the width. A row whose offset is wanted, for a probe or an experiment, is drawn with `common_centroid=False`.

The mirror takes the same model, unit_width and unit_length as the pair, with input_units and output_units (whole numbers of at least 1), a one-row pattern over I and O and the common_centroid flag (True by default). Its terminals are IN (Metal3 riser), OUT and S (Metal2 lines) and B (Metal1 body vertical).

## Ratio row

A ratio row holds a_units of device A and b_units of device B, on one gate line G and one source line S, with the drains on DA and DB. Neither device is a diode, so it suits two current sinks of a set ratio on one bias line, such as the 9 to 7 sinks under the comparator's input pair. Below the row run the DA, DB and S lines, above it the G line and the tie, and a second tie lies below the S line. All four nets have their pins on their Metal2 lines, and B is on the left body vertical.

Two odd counts can never be common-centroid in a row of equal pitches, because the A positions would have to add up to a half-integer. An inner dummy in the right place fixes that. Without a pattern, `ratio.default_pattern(a_units, b_units)` gives the row. It searches the rows with no inner dummy, then one, then two, keeps those whose A and B centroids coincide and whose A and B meet only on source columns, and takes the one with the shortest run of one device (first in order among equals). It gives AABBAABBBBAAAAB for 8 to 7 and AAAABBBBxBAABBAAA for 9 to 7. A count with no such row (3 to 1, or 1 to 1, which needs two rows) raises ValueError, and the search stops at 24 units. A given pattern must be common-centroid too, unless common_centroid=False, and the message gives the distance (AAAAAAAAABBBBBBB puts the 9 to 7 centroids 8 pitches or 83.04 um apart at L = 10 um).

| Parameter | Meaning | Limit |
|---|---|---|
| model, unit_width, unit_length | as for the pair | as for the pair |
| a_units, b_units | units of A and of B | whole numbers of at least 1, and no more than keep the row within 1000 um |
| pattern | one row over A, B and x | A and B units as given, no x at an end or beside another x, A and B meeting only on source columns, common-centroid unless common_centroid=False |
| lines | order of the lines below the row, from the row down | DA, DB and S in any order, ("DA", "DB", "S") by default |
| line_space | space between those lines (um) | Mn.e (0.24 um) by default, at least Mn.e, on the 5 nm grid, and no more than keeps the drawing within 1000 um tall |

Over a long row the two drain lines couple along their whole length. In the comparator the sink row is 199 um long and its drains are the sense node and the pair's gate, which coupled by 42 fF at the default order and space. The comparator therefore draws the row with lines=("DA", "S", "DB") and line_space=1.0, so the source line shields the two drains from each other (Comparator, section What the wiring does to the delay).

## Folded ratio row

The one-row sinks of the comparator are 199 um long, and the sense node's drain line runs over all of it. `aldlay.ratio.draw_folded` draws the same devices in three short rows on one gate net G, with the sources on S. We need three rows because two cannot hold 9 and 7 units in common centroid. In two rows the vertical centroids are equal only when each device has the same share of its units in the top row, and for 9 and 7 units that means all or none. The best split (4 A and 3 B on top) leaves them 1/63 of a row pitch apart, which is 66 nm at the fold's row pitch of 4.15 um, and still 15.9 nm if the rows were only one 1 um unit width apart. With three rows whose outer rows hold equal counts of each device, both centroids fall on the middle row.

A folded pattern gives the three rows top first, separated by '/', such as ABBAAB/ABxAA/ABBAAB. The rows are centred on one vertical axis. A pattern must meet these rules, or ValueError names it:

- every row follows the one-row rules (A and B meet only on source columns, an x never at an end or beside another x), and A and B hold the given counts;
- the middle row differs in length from the top row by an odd number of places;
- the bottom row repeats the top row, which it mirrors about the middle row, so the outer rows hold equal counts;
- the A and B centroids coincide in x.

The last two rules are waived with common_centroid=False, as for one row, and a refused pattern's message gives the centroid distance. Note that a row such as ABABA cannot be drawn, because its A and B meet on both parities of column.

### Drawing

The middle row is turned over, so its columns reach up to the lines of the top row, and one set of DA, S and DB lines serves both rows. Its columns fall half a pitch from those of the top row, which keeps the Metal1 strips coming from both sides apart. That is why the two lengths must differ by an odd count, and why the unit length must lie on a 10 nm grid (half a pitch of 1/10 um units is 5.19 um). The gate sides of the middle and bottom rows face each other, each with its own G line and tie, and one pSD box covers both ties. The bottom row has its own lines and a second tie below them. From top to bottom:

| Level | Layer | Net |
|---|---|---|
| tie strip | Metal1 | B |
| gate line | Metal2 | G |
| top row | | ABBAAB |
| shared lines | Metal2 | DA, S, DB |
| middle row, turned over | | ABxAA |
| gate line, then tie strip | Metal2, Metal1 | G, B |
| tie strip, then gate line | Metal1, Metal2 | B, G |
| bottom row | | ABBAAB |
| lines | Metal2 | DA, S, DB |
| tie strip | Metal1 | B |

The vertical centroids coincide only when the three rows sit at one pitch, and the gate side between the middle and bottom rows is the taller one. So the space of the shared lines is widened from line_space until the two ties in the middle are Act.b (0.21 um) apart, which gives 0.72 um and a row pitch of 4.15 um at 1/10 um units. A Metal1 spine at each end, beside the widest row, carries the body, and the ties of the narrower rows run out to it. Metal3 risers join the lines of each net, DA and G on the left and DB and S on the right.

| Terminal | Layer | Where |
|---|---|---|
| G, DA, DB, S | Metal3 | risers, DA and G on the left |
| B | Metal1 | the left spine |

The parameters are those of the ratio row, with a folded pattern and lines ("DA", "S", "DB") by default. line_space is the least space of the lines, which the drawing may widen. `ratio.from_netlist` draws the folded form whenever the pattern holds '/'.

### Default pattern

Without a pattern, `ratio.folded_pattern` searches the rows of up to 12 places with up to two inner dummies each, and takes the three with the shortest longest row. Among equals it takes the fewest inner dummies, then the outer rows whose shares of A and of B are nearest, then the rows whose own A and B centroids lie nearest, then the shortest runs, and then the first in order. It gives ABBAAB/ABxAA/ABBAAB for 9 to 7, ABBAAB/BBxAB/ABBAAB for 7 to 9 and ABBAAB/BAA/ABBAAB for 8 to 7, and the search stops at 36 units.

Note that the rows are common-centroid together, not one by one. In ABBAAB the A centroid lies a third of a pitch from B's, in ABxAA four thirds, and the two outer rows cancel the middle one. The middle row holds odd counts of both devices, and three rows that are each balanced on their own need a middle row of 11 places for 9 to 7, which would give back most of the shorter lines.

## Common-gate pair

A common-gate pair holds two devices of equal unit counts on one gate G, each with its own drain and source (DA and SA, DB and SB) and one body. The comparator's input stage is such a pair: PC is a diode from the cathode, and PA has its source on the anode. Because the two devices share no diffusion net, an inner dummy stands wherever A and B would meet. The default row splits B about a block of A, BxAAxB for 2 units a side (BBxAAAAxBB for 4), so every A unit has an A and a dummy beside it, and every B unit a dummy on each side. The gates of both devices and all dummies sit at one pitch. A count that is not even needs a pattern.

With diode = "B" (the default) or "A", that device's drain is G. Its drain line below the row is then a G line, and a Metal3 riser on the left joins it to the gate line above, as in the mirror. Below the row run the two drain lines, then SA and SB, and a second tie lies below them. For the PMOS the row and both ties sit in one NWell with N+ ties, which carries the body pin B.

| Parameter | Meaning | Limit |
|---|---|---|
| model, unit_width, unit_length | as for the pair | as for the pair |
| units | units of each device | a whole number of at least 1, even for the default pattern, and no more than keep the row within 1000 um |
| pattern | one row over A, B and x | units of each as given, an x wherever A and B would meet, no x at an end or beside another x, common-centroid unless common_centroid=False |
| diode | the device whose drain is G | None, "A" or "B" ("B" by default) |

| Terminal | Layer | Where |
|---|---|---|
| G | Metal3 with a diode, else Metal2 | the riser, or the gate line |
| DA, DB, SA, SB | Metal2 | the lines below the row (the diode's drain is G and has no pin of its own) |
| B | Metal1 | the left body vertical |

Unlike the ratio row, the pair takes no lines or line_space. Its lines below the row are always the drain of A, the drain of B, SA and SB, from the row down at Mn.e. We gave the ratio row those options because its drain lines in the comparator are the sense node and the gate node, which coupled over the whole 197.52 um of the sink row. The pair's first two lines are the same two nodes (DA is the sense node and the diode's drain is the gate node), but they run side by side for only 11.34 um. Both lengths are those of the Activ that `ratio.draw_ratio` and `cgpair.draw_common_gate` draw at the comparator's sizes, where the lines end.

## Drawing from the schematic

A layout script draws a row from the LVS netlist of its schematic, which `make build` writes to build/netlist/CELL.spice. Two calls read it:

- `ratio.from_netlist(path, cell_name, first, second, pattern=None, into=None, **options)`
- `cgpair.from_netlist(path, cell_name, first, second, pattern=None, diode="B", into=None, **options)`

first is drawn as A and second as B, named as the netlist spells them (the schematic's M1 is MM1). Each unit is one finger, so the unit width is W/ng of first and each device gets as many units as its ng. Without a pattern the row is `ratio.default_pattern(ng of first, ng of second)` or `cgpair.default_pattern(ng)`. The other options (labels, common_centroid, tech, and lines and line_space for the ratio row) go to the drawing function. Both calls return the layout, the cell and the drawn row, whose terminals carry the row's own net names (DA, DB, G, S, SA, SB and B). A netlist that the row cannot draw raises NetlistError, a ValueError:

| Check | Ratio row | Common-gate pair |
|---|---|---|
| devices | one model, L and unit width, any ng | the same model, W, L and ng |
| nets | one gate, one source and one body, two different drains, no diode | one gate and one body, the diode as diode gives it and no other |
| instances | two different ones, each with m=1 | two different ones, each with m=1 |

For example, layout/ratio_nhv.py is `ratio.from_netlist(sys.argv[1], "ratio_nhv", "MM1", "MM2", pattern="AAAABBBBxBAABBAAA")` followed by `draw.write`. Its pattern is the default row for 9 to 7 and is given only to fix it. layout/pair_phv_cg.py does the same with `cgpair.from_netlist(..., "pair_phv_cg", "MM1", "MM2", pattern="BxAAxB", diode="B")`. To place a row in a larger cell, pass a new child cell as into and labels=False, and map the row's terminals to the netlist's nets through the instances' own terminals, as layout/comparator.py does (its sink row's DA is the drain of MMSA, the sense node).

### Dummies in the schematic

LVS finds a device at every dummy gate, so the schematic must hold the dummies too. Each dummy has its gate and body on B, and its source and drain on the nets of the two diffusion columns beside it. LVS merges parallel fingers, so the dummies on one pair of nets become one instance, with ng the number of them, W that many unit widths and m=1.

The nets of the columns follow from the pattern. Number the columns from c0 outside the left end dummy, so gate i (0 for the left end dummy) lies between columns i and i + 1. Sources and drains alternate. The columns where A meets B are sources, and in a row where they never meet (every common-gate pair) the odd columns are. Each column takes its net from the unit on its left, or from the unit on its right when the left one is a dummy, and the two outermost columns take the other role of the unit next to them. So an end dummy always spans the drain and the source of the end unit.

In the 9 to 7 row AAAABBBBxBAABBAAA both end units are A with their drains facing the end dummies, so the two end dummies sit on DA and S, and the inner dummy between two B units sits on S and DB. That gives the schematic's MM3 (DA, B, S, B, 2 um, ng=2) and MM4 (DB, B, S, B, 1 um, ng=1). In BxAAxB with B the diode, the end dummies sit on G (the drain of B) and SB, and the inner dummies on G and SA, which gives MM3 and MM4 of pair_phv_cg. cells/comparator_schematic.py adds the comparator's four dummy instances in the same way, with the comparator's nets in place of the row's.

The row that was drawn holds the roles of its columns in `half.columns`, one (role, letter) for each column from c0, so a script can list the dummies rather than count them by hand. Run from the repository root after `make build`:

```python
from collections import Counter

from aldlay import matched, ratio

layout, cell, drawn = ratio.from_netlist("build/netlist/ratio_nhv.spice", "ratio_nhv", "MM1", "MM2")
roles = {letter: dict(zip("GDS", nets)) for letter, nets in ratio.ROLES.items()}
columns = [roles[letter][role] for role, letter in drawn.half.columns]
gates = [None] + list(drawn.pattern) + [None]
dummies = Counter(tuple(columns[index:index + 2]) for index, unit in enumerate(gates) if unit in (None, matched.DUMMY))
print(drawn.pattern, dict(dummies))
```

It prints `AAAABBBBxBAABBAAA {('DA', 'S'): 2, ('S', 'DB'): 1}`, the nets on the left and the right of each dummy with their count. These are the two fingers of MM3 and the one of MM4, since LVS does not tell a MOS source from its drain. For the common-gate pair, take `cgpair.roles(diode)` in place of `ratio.ROLES`.

## Test cells

The test cells are drawn from their schematics by layout/pair_nhv_cc.py, layout/mirror_phv.py, layout/ratio_nhv.py, layout/ratio_nhv_fold.py and layout/pair_phv_cg.py, which read W, L and ng of MM1 and MM2 and give the pattern. Because LVS merges parallel fingers, each schematic holds one device for each set of terminals, with m=1:

| Cell | Instance | D | G | S | B | W (um) | L (um) | ng |
|---|---|---|---|---|---|---|---|---|
| pair_nhv_cc | M1 | D1 | G1 | S | B | 8 | 2 | 4 |
| pair_nhv_cc | M2 | D2 | G2 | S | B | 8 | 2 | 4 |
| pair_nhv_cc | M3 (dummies beside D1) | D1 | B | S | B | 4 | 2 | 2 |
| pair_nhv_cc | M4 (dummies beside D2) | D2 | B | S | B | 4 | 2 | 2 |
| mirror_phv | M1 (input, diode) | IN | IN | S | B | 8 | 2 | 2 |
| mirror_phv | M2 (output) | OUT | IN | S | B | 8 | 2 | 2 |
| mirror_phv | M3 (dummies beside IN) | IN | B | S | B | 8 | 2 | 2 |
| ratio_nhv | M1 (A) | DA | G | S | B | 9 | 10 | 9 |
| ratio_nhv | M2 (B) | DB | G | S | B | 7 | 10 | 7 |
| ratio_nhv | M3 (end dummies, beside DA) | DA | B | S | B | 2 | 10 | 2 |
| ratio_nhv | M4 (inner dummy, beside DB) | DB | B | S | B | 1 | 10 | 1 |
| ratio_nhv_fold | M1 (A) | DA | G | S | B | 9 | 10 | 9 |
| ratio_nhv_fold | M2 (B) | DB | G | S | B | 7 | 10 | 7 |
| ratio_nhv_fold | M3 (end dummies beside DA) | DA | B | S | B | 4 | 10 | 4 |
| ratio_nhv_fold | M4 (end dummies and the inner dummy, beside DB) | DB | B | S | B | 3 | 10 | 3 |
| pair_phv_cg | M1 (A) | DA | G | SA | B | 20 | 1 | 2 |
| pair_phv_cg | M2 (B, diode) | G | G | SB | B | 20 | 1 | 2 |
| pair_phv_cg | M3 (end dummies) | G | B | SB | B | 20 | 1 | 2 |
| pair_phv_cg | M4 (inner dummies) | G | B | SA | B | 20 | 1 | 2 |

In ABBA the outer units are A, so both dummies of the upper row sit beside D1 and both of the lower row beside D2. The dummies are off (their gates sit on the body), so they carry no current and play no part in the mismatch below.

ratio_nhv and pair_phv_cg are drawn at the sizes of the comparator's sinks (SA and SC, 9 and 7 units of 1/10 um NMOS) and input pair (PA and PC, 20/1 um PMOS in 2 fingers each). ratio_nhv is the row AAAABBBBxBAABBAAA, whose inner dummy sits between two B units. pair_phv_cg is BxAAxB with B as the diode, and each inner dummy lies between the diode's drain (G) and SA. In the comparator the body is the cathode, so every dummy has its gate on the cathode. The end dummies have one side on the cathode too, and the inner dummies join PC's gate node to the anode. They all stay off while the anode is less than a PMOS threshold above the cathode, as in the settled rectifier, where the anode rises above the cathode only by the drop across MS (about 0.1 V). In a start the anode runs a few hundred millivolts above the cathode, and the inner dummies conduct (Comparator design notes, Layout).

ratio_nhv_fold holds the same devices folded as ABBAAB/ABxAA/ABBAAB. Each outer row has an end dummy beside DA and one beside DB, the middle row has both end dummies beside DA, and its inner dummy lies between DB and S. So the fold has four dummies on DA and three on DB, where the one-row cell has two and one.

`signoff run signoff/primitives.toml --only drc,lvs,pex` passes drc, lvs and pex for all five cells. pair_nhv_cc is 219.99 um2, mirror_phv 156.69 um2, ratio_nhv 1084 um2 (199.26 by 5.44 um), ratio_nhv_fold 1271.8 um2 (86.52 by 14.70 um) and pair_phv_cg 220.06 um2 (signoff figure area_um2). The extracted pair holds twelve devices of W 2 um and L 2 um, and its wiring capacitances come in equal twins: 0.85 fF from D1 and from D2 to B, 5.29 fF from G1 and from G2 to B, 3.32 fF from D1 and from D2 to S, and 0.99 fF from each gate to its own drain.

The fold trades 17 % more area for shorter drain lines. The lengths below are those of the lines and risers that `draw_folded` and `draw_ratio` return for the two test cells, and the wiring is the sum of the capacitors on DA in the extracted netlists of the same signoff run (build/signoff/primitives/netlists).

| Cell | DA line | DB line | Wiring on DA | Of which to DB |
|---|---|---|---|---|
| ratio_nhv | 197.52 um of Metal2 | 197.52 um | 49.9 fF | 38.7 fF |
| ratio_nhv_fold | 2 x 84.40 um of Metal2 and 8.59 um of Metal3 | the same | 22.8 fF | 0.27 fF |

The lines are only 10 % shorter, because each of the three rows holds both devices, so DA has a line beside two of them. Most of the gain in wiring is the line order, since ratio_nhv keeps DA beside DB at Mn.e and the fold puts S between them at 0.72 um. The comparator draws its one-row sinks with that order already (DA, S, DB at 1 um), so its sense node will gain less than these two cells suggest.

## Gate centroids

`python -m aldlay.centroid GDS NET NET [--cell NAME] [--limit NM]` extracts the connectivity of a layout with klayout.db and prints, for each of two labelled nets, the area and centroid of its gate channels and then their distance. The nets are named by the labels on the Metal1 to Metal5 text layers. A gate channel is GatPoly over Activ, and it belongs to a net when the diffusion beside it (Activ outside GatPoly and the ties, touching the channel) is on that net. The centroid of a net is the area-weighted mean of its channels' centroids.

A channel whose gate is on a body tie's net is a dummy and is left out. The body ties are the P+ taps (Activ under pSD outside NWell) and the N+ taps (Activ not under pSD inside NWell). A diode-connected device has its gate on its own drain, which is no tie net, so its channels count. So the pair is measured on D1 and D2, the mirror on IN and OUT (their gates are both on IN), the ratio rows on DA and DB and the common-gate pair on SA and SB. `make test` runs it on all five test cells with a limit of 5 nm, and all five give 0.000 nm. The tests draw the fold as BAABBA/ABxAA/BAABBA with common_centroid=False, and the tool must measure the 32/63 of a pitch (5272 nm) that `folded_offset` predicts in either order of the nets. On the same units, AABB over AABB gives 4760 nm, with the D1 centroid to the left of D2's. The tests draw the 9 to 7 row as AAAAAAAAABBBBBBB and the common-gate pair as AAxBB, and the tool must fail both at 5 nm and measure 8 and 3 unit pitches (83040 nm at L = 10 um and 4140 nm at L = 1 um) in either order of the nets, the distances that the generators' own centroid arithmetic predicts.

## Mismatch

### Testbenches

The `pair` testbench (benches/pair/pair.sch) sinks a 2 uA tail from S to ground, holds B at ground and G2 at 1.0 V, and feeds D1 and D2 from the supply through two 0 V sources that serve as ammeters. A behavioural source drives G1 to v(g2) - 1e8 * (i(Vd1) - i(Vd2)), so the operating point is the one where both drain currents are equal, and the bench prints `offset_mv` as 1000 * (v(g1) - v(g2)), sign kept. With gm near 18.5 uS the loop gain is about 1850, which leaves a residual of about 7 pA between the two drains (0.4 uV of offset). The servo must subtract. With a plus sign the operating point runs away to G1 at -200 V with M1 off. Note that at |VDS| near 3 V each device sends about 7.5 nA of impact-ionisation current into the body, so the drain pins balance at about 1.0075 uA a side rather than exactly 1 uA.

The `mirror` testbench (benches/mirror/mirror.sch) ties S and B to the supply, pulls 1 uA out of IN to ground and holds OUT at 1.0 V with a voltage source. The mirror drives its current into that source, so ngspice reports it as positive, and the bench prints `error_pct` as 100 * (i(Vout) / 1 uA - 1), sign kept.

Both benches take the supply from the `vdd` parameter that signoff defines in every deck (3.3 V at every corner).

### Nominal figures

| Corner | offset_mv | error_pct |
|---|---|---|
| typical | 0.000 | 0.740 |
| slow | 0.000 | 0.696 |
| fast | 0.000 | 0.786 |

The schematic pair is exactly symmetric, so its nominal offset is zero. The mirror output is about 0.7 % high because the output sees |VDS| 2.3 V against 0.75 V on the diode, and channel-length modulation adds the difference. The mirror_error row (at most 1 % either way) is met at every corner.

### Mismatch samples

signoff draws each sample with a fixed seed (1 to 40) from the kit's mismatch libraries at the chosen corner. Sigma is the sample standard deviation (n - 1), and the rows judge the mean plus and minus 3 sigma. The worst sample is the one of greatest magnitude.

| Figure | Corner | Mean | Sigma | 3 sigma | Worst sample | Mean - 3 sigma | Mean + 3 sigma | Limit |
|---|---|---|---|---|---|---|---|---|
| offset_mv | typical | -0.497 | 1.847 | 5.541 | -3.665 | -6.038 | 5.043 | ±8 |
| offset_mv | slow | -0.496 | 1.848 | 5.543 | -3.665 | -6.040 | 5.047 | ±8 |
| offset_mv | fast | -0.498 | 1.846 | 5.538 | -3.665 | -6.036 | 5.040 | ±8 |
| error_pct | typical | 0.410 | 1.466 | 4.399 | 3.325 | -3.989 | 4.809 | ±7 |
| error_pct | slow | 0.373 | 1.439 | 4.316 | 3.231 | -3.943 | 4.690 | ±7 |
| error_pct | fast | 0.450 | 1.493 | 4.480 | 3.421 | -4.031 | 4.930 | ±7 |

The pair_offset and mirror_mismatch rows are met on the schematic at every corner. The spread hardly moves with the corner, because the kit's mismatch parameters do not depend on it.

Note that seeds 1 to 40 come out low. A run of 200 samples at the typical corner gives a pair sigma of 2.373 mV (mean -0.171 mV, worst sample 6.768 mV, mean - 3 sigma at -7.289 mV) and a mirror sigma of 1.882 % (mean 0.634 %, worst sample 6.419 %, mean + 3 sigma at 6.280 %). Both rows still hold, with 0.7 mV left to the pair limit. Both benches draw the same random numbers in the same order for a given seed, so their samples are correlated (0.994 over the 40 seeds), and the two 40-sample sigmas are low together rather than by two separate chances.

### Hand estimate

The kit sets these mismatch parameters for the sg13_hv devices, and its mismatch model applies the threshold and mobility terms scaled by 1/sqrt(m·W·L) (W·L in um²), and the width and length terms as absolute changes of each instance:

| Parameter | sg13_hv_nmos | sg13_hv_pmos | Applied as |
|---|---|---|---|
| delvto_mm | 0.007 | 0.0045 | threshold shift in V, over sqrt(W·L) |
| factuo_mm | 0.005 | 0.004 | relative mobility change, over sqrt(W·L) |
| dw_mm | 3 nm | 3 nm | change of the instance width |
| dl_mm | 3 nm | 3 nm | change of the instance length |

In ngspice, agauss(nominal, abs_variation, sigma) returns the nominal value plus a Gaussian draw with a standard deviation of abs_variation divided by sigma (ngspice User's Manual, chapter Statistical Circuit Analysis, section Using random param(eters)), and the kit passes sigma = 1, so every value above is one standard deviation.

For one device of area W·L, the threshold spreads by delvto_mm/sqrt(W·L) and the current by factuo_mm/sqrt(W·L), dw_mm/W and dl_mm/L. A threshold shift moves the current by gm/Id times itself, and a current change is referred to the input by dividing it by gm/Id. The two matched devices (M1 and M2 of each cell) vary independently, so each variance counts twice:

- pair offset: sigma² = 2 · (σVT² + (σβ² + σW² + σL²) / (gm/Id)²)
- mirror error: sigma² = 2 · ((gm/Id · σVT)² + σβ² + σW² + σL²)

For example, M1 of the pair has W·L = 16 um², so its threshold spreads by 7 mV / 4 = 1.75 mV, and the pair by sqrt(2) · 1.75 = 2.47 mV.

We take gm/Id from an ngspice op run of both cells at their testbench bias at the typical corner without mismatch (benches/review/matching/op.cir). It gives 18.54 /V for M1 of the pair at 1.000 uA, and 12.11 /V for the output device M2 of the mirror at 1.007 uA.

| Term | Pair offset sigma (mV) | Mirror error sigma (%) |
|---|---|---|
| Threshold (delvto) | 2.475 | 1.927 |
| Mobility (factuo) | 0.095 | 0.141 |
| Width (dw) | 0.029 | 0.053 |
| Length (dl) | 0.114 | 0.212 |
| Together | 2.480 | 1.944 |
| 3 sigma | 7.44 | 5.83 |

The threshold term sets both figures. The estimate leaves out the threshold roll-off that a length change brings, which is small at L 2 um.

| Figure | Estimate sigma | Sigma of 40 samples | Estimate over samples | Sigma of 200 samples | Estimate over samples |
|---|---|---|---|---|---|
| offset_mv | 2.480 mV | 1.847 mV | 1.34 | 2.373 mV | 1.05 |
| error_pct | 1.944 % | 1.466 % | 1.33 | 1.882 % | 1.03 |

The estimate agrees with the 40 samples within the factor of 1.5 that we allow, and with 200 samples within 5 %. A sigma from 40 samples is itself uncertain by about 11 % (one standard deviation), so the 40-sample ratios of 1.33 and 1.34 are mostly the low draw described above.

benches/review/matching/run builds the two cell netlists, runs op.cir in its own run folder with the kit's .spiceinit, and prints the estimate next to the statistics of the 40 recorded samples (benches/review/matching/samples.csv). It exits non-zero when the ratio leaves the factor of 1.5 or any input is missing or garbled. Its tests are in the pytest suite.

### Runs

| Figures | Command |
|---|---|
| Nominal figures | `signoff sim signoff/primitives.toml BENCH --corner CORNER --schematic --samples 0 -j 2` |
| 40 samples at each corner | `signoff sim signoff/primitives.toml BENCH --corner CORNER --schematic -j 2` |
| 40 samples at typical, recorded in samples.csv | `signoff sim signoff/primitives.toml BENCH --corner typical --schematic --samples 40 -j 2`, then `matching.py collect build/signoff/primitives.sim.BENCH/spec/BENCH BENCH` |
| 200 samples at typical | `signoff sim signoff/primitives.toml BENCH --corner typical --schematic --samples 200 -j 2` |
| gm/Id and the estimate | `benches/review/matching/run` |

Without `--samples`, signoff runs the 40 samples of the sampled rows at the given corner, and a nominal run for mirror_error, which has no samples. The typical figures of that run and of the `--samples 40` run are the same.

### After extraction

`signoff run signoff/primitives.toml` simulates the extracted cells (wiring capacitance, no wire resistance) and holds the rows to them. The samples use the same seeds, but the extracted pair has twelve device instances where the schematic has four, so each seed draws different numbers:

| Figure | Corner | Mean | Sigma | Worst sample | Mean - 3 sigma | Mean + 3 sigma | Limit | Estimate over sigma |
|---|---|---|---|---|---|---|---|---|
| offset_mv | typical, 40 samples | -0.086 | 2.569 | -5.668 | -7.794 | 7.622 | ±8 | 0.97 |
| error_pct | typical, 40 samples | 0.367 | 1.907 | 4.381 | -5.355 | 6.089 | ±7 | 1.02 |

The nominal mirror error is 0.740, 0.696 and 0.786 % at the typical, slow and fast corners, as on the schematic, and the nominal extracted pair offset is 0 mV at all three (`signoff sim signoff/primitives.toml pair --corner CORNER --samples 0`). All three rows are met after extraction. Note that the pair_offset row is met with 0.21 mV to spare. That margin is set by the device area that the specification gives (16 um2 a side), whose 3-sigma offset the estimate puts at 7.44 mV, and a new set of draws (another device count or order in the extracted netlist) can land on either side of 8 mV.

No temperature other than 27 C has been run.
