# Kit rules measured by our own script

Two of the kit's rules shape how the large arrays and the rectifier are drawn, so we measure them ourselves on every built layout and keep the margin as a number: the latch-up rule LU.b and the spacing beside wide metal lines. `python -m aldlay.rules GDS...` prints one line for each cell and rule, with the measured value, the rule value and the margin, and `make kitrules` runs it on every layout that `make build` made. The kit's deck still runs both rules in sign-off. The rule values are read from the kit's rule table, and `tests/test_rules.py` holds them to these:

| Rule | Measured | Limit |
|---|---|---|
| LU.b | Largest distance from any point of the N+ area outside NWell to a contacted P+ substrate tie | at most 20 um |
| M1.e | Least space beside a Metal1 line wider than 0.3 um along a run above 1 um | at least 0.22 um |
| M1.f | The same for width and run both above 10 um | at least 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 lines wider than 0.39 um, run above 1 um | at least 0.24 um |
| M2.f to M5.f | Width and run both above 10 um | at least 0.6 um |
| TM2.bR | TopMetal2 lines wider than 5 um, run above 50 um | at least 5 um |

The script fails (exit 1) on a violation, and with exit 2 on a missing or unreadable GDS, a file without exactly one top cell (unless `--cell` names one), a top cell without shapes (labels alone do not count), a database unit other than 1 nm, a layer that the kit's layer map does not name, or a kit that cannot be read. A cell with no N+ area outside NWell, or no line wide enough for a rule, says so on that rule's line.

## LU.b

The N+ area is Activ not under pSD and outside NWell. A tie is Activ under pSD outside NWell that holds at least one contact. A tie without a contact does not count, and the N+ area of a cell that has no contacted tie is a violation. As in the kit's deck, Activ under nSD.block is not N+, and PWell.block is no substrate, so neither N+ nor a tie lies under it.

The farthest point of an area can lie in the middle of an edge between two ties, or inside it. A device inside a closed ring has every point of its edge close to the ring while its centre is not, so the script searches the whole area rather than its vertices and edges. We cut the area into trapezoids with horizontal top and bottom edges and bound the distance to the ties' edges on each piece:

- The distance at the four corners and the centre of a piece is a value that a real point reaches, and the largest of these over all pieces is the current figure.
- The distance to one edge is convex, so over a piece it is largest at a corner. The smallest over the tie edges of that corner maximum bounds the piece from above, and so does the distance at the centre plus the centre's distance to the farthest corner. The tighter of the two is kept.

A piece whose upper bound is within 1 nm of the current figure is dropped. Every other piece is cut in two both ways, along its height and along its width, and we keep the cut whose halves have the lower bounds. Between two parallel ties only a cut along them tightens the bound, so pieces stay long there and a 400 um row costs no more than a short one. The printed point is a point of the area at the printed distance, and no point of the area lies more than 1 nm farther. Where a piece could still hold a point beyond 20 um while the figure is not, the search goes on until the piece is within 0.01 nm of its centre, so the verdict is good to 0.01 nm. Each group of nearby pieces is measured only against the tie edges that can be nearest to it.

The search stops with an error after 4,000,000 pieces rather than print a figure it has not bounded. Every built cell takes well under a second. Outside CI, 24 rows of 400 by 10 um N+ between shared tie rails (400 by 308 um) took 0.1 s, and a 300 by 300 um N+ area holding 900 ties took 88 s. Many equal worst points, each refined to 1 nm, are the costly case.

The kit's deck grows the ties by 20 um in 0.5 um octagon steps and flags an N+ area that the grown ties do not touch. An area with any part within 20 um of a tie passes it, so our script is the only check that every part of the area is within 20 um. The deck also counts a P+ tie without contacts, which our script does not.

## Wide lines

The wide part of a metal is found as the deck finds it: the drawn metal is shrunk and grown again by half the width limit, so a line of exactly the limit drops out. The least space is then the Euclidean separation between the drawn metal and the wide part, over edge pairs whose projection on each other is at least the run limit plus 1 nm. TopMetal2 under the inductor layer IND is left out of the wide part, as in the deck, which checks TM2.bR only in its recommended-rules mode. Spaces are searched up to twice the rule value, and a cell with a wide line but no space under that prints "no space under" with a margin above the difference.

The deck's separation check is shielded, and a shielded check between the metal and its wide part finds no pair where the shape across the space is wide too. Two wide lines facing each other and a notch inside one wide polygon are therefore never flagged by the deck (m1e_two_wide below). We run the check unshielded, which finds them. A neighbour that only shows a short part of its edge through a gap in a third shape still counts over its whole run, which can only make our figure smaller. Like the deck, we do not join a run that a 5 nm jog splits, or two neighbours each under 1 um that together pass it.

## Planted tests

`tests/test_rules.py` draws each case with tests/cases/kit_rule_layouts.py, so the answer is known by construction:

| Case | Expected |
|---|---|
| N+ far edge 20.01 um and 19.99 um from its tie | fails, passes |
| Ringed squares of 39.02 um and 38.98 um sides, ring at 0.5 um | centre 20.01 um (fails), 19.99 um (passes) |
| Three ties 15 um from a point inside the N+ area, edge within about 14.3 um | 15.000 um at the centre |
| N+ strip 38.02 um long between two ties at 1 um | 20.01 um halfway, fails |
| Two N+ areas at 12 um and 17 um, both orders | 17 um |
| N+ triangle with 45 degree sides, ties 1 um beyond its base corners | 11 um on the line halfway |
| Ringed squares with centres exactly 20 um and 20.0005 um from the ring | passes, fails |
| Two ties whose halfway line is 20.0005 um away, searched at a 500 nm tolerance | figure under 20 um, verdict over it |
| The 15 um strip placed rotated and mirrored in a top cell | 15 um |
| Activ under nSD.block; the near tie under PWell.block | not N+; the far tie counts |
| An uncontacted tie alone, then with a contacted tie 12 um further | fails, then 17 um |
| N+ and P+ inside NWell only | no N+ area |
| Metal1 0.31 um wide, gaps 0.215 um and 0.225 um | fails, passes |
| Metal1 runs of 0.99 um and 1.01 um at 0.215 um; 1.000 um and 1.001 um | passes, fails |
| Two wide Metal1 lines at 0.215 um and 0.225 um; a 0.235 um notch in one Metal3 polygon | fails, passes; fails |
| Metal1 0.302 um wide at 0.215 um | fails |
| Metal1 10.01 um width and run at 0.59 um and 0.6 um; width or run 9.99 um | fails, passes; not judged by M1.f |
| Metal2 to Metal5 0.40 um wide at 0.235 um and 0.245 um; 0.39 um wide | fails, passes; no wide line |
| TopMetal2 5.01 um wide at 4.99 um over 50.01 um and 49.99 um; under IND | fails, passes; no wide line |
| Two gaps of 0.23 um and 0.25 um, both orders | 0.23 um |
| Missing, truncated and cellless GDS, empty or labels-only top cell, layer 1023/7, database unit 0.01 um or 0.0005 um, no kit, a search cut short | exit 2 with the reason |

A second computation takes the distance to the nearest tie rectangle at every point of a 40 nm grid that lies in the area, for the ringed square, the three-tie case, the strip between two ties and an L-shaped area in an L-shaped tie. It shares no code with the script. The grid comes within 28.3 nm of every point of the area, and the script's figure is held within that of the grid's largest value and never more than 1 nm below it. For the built switch array switch_nhv_400 the figure is a hand calculation too: its upper row of N+ (12.86 to 22.86 um) has its only tie below it, at 11.98 to 12.28 um, so its top edge is 22.86 - 12.28 = 10.58 um away, the value that the script prints.

## Against the kit's deck

`python tests/cases/kit_rule_layouts.py FOLDER` writes seven of the cases as a scratch sign-off project. With a copy of signoff/primitives.limits.toml beside its configuration, `signoff run signoff/primitives.toml --only drc -v` in that folder gave, for this version (signoff 1.6c):

| Cell | Case | Kit's deck | Our script |
|---|---|---|---|
| lub_far | N+ far edge 20.01 um from the tie, near edge 0.6 um | passes | 20.010 um, fails |
| lub_near | far edge 19.99 um | passes | 19.990 um, passes |
| lub_ring_far | ringed square, centre 20.01 um from the ring | passes | 20.010 um, fails |
| lub_apart | N+ from 20.01 um to 22.01 um from the tie | LU.b at (21.01, 2) | 22.010 um, fails |
| m1e_narrow | Metal1 0.31 um wide, gap 0.215 um | M1.e at (1.023, -0.108) | 0.215 um, fails |
| m1e_wide | gap 0.225 um | passes | 0.225 um, passes |
| m1e_two_wide | two Metal1 lines 0.31 um and 0.4 um wide, gap 0.215 um | passes | 0.215 um, fails |

The two agree on a wide line beside a narrow one and on an area wholly beyond 20 um. They differ on lub_far and lub_ring_far, where part of the area lies within reach of the tie, as expected from the deck's rule, and on m1e_two_wide, which the deck's shielded check does not see. The deck ran in the machine's klayout and our script in the pinned klayout 0.30.14 of `.venv`. This probe is not part of CI, and its lock check was not run.

## Built cells

`make kitrules` on the layouts of this version gave:

| Cell | LU.b worst point (um) | LU.b margin (um) | Least wide-line space (um) | Margin (um) |
|---|---|---|---|---|
| mos_nhv_nf4 | 3.080 | 16.920 | none under 0.48 beside Metal2 | over 0.24 |
| mos_phv_nf8 | no N+ area | | none under 0.48 beside Metal2 | over 0.24 |
| switch_nhv_400 | 10.580 | 9.420 | 0.245 (M1.e), 0.285 (M2.e), 0.240 (M3.e) | 0.025, 0.045, 0.000 |
| switch_phv_400 | no N+ area | | 0.245 (M1.e), 0.285 (M2.e), 0.240 (M3.e) | 0.025, 0.045, 0.000 |
| pair_nhv_cc | 3.700 | 16.300 | no wide line | |
| mirror_phv | no N+ area | | no wide line | |
| ring_p_nmos | 2.335 | 17.665 | none under 0.44 (M1.e) and 0.48 (M2.e) | over 0.22, over 0.24 |
| ring_nw_nmos | 2.335 | 17.665 | none under 0.44 (M1.e) and 0.48 (M2.e) | over 0.22, over 0.24 |

No cell has a line wide enough for M1.f, Mn.f or TM2.bR. The Metal3 straps of the switch arrays are 2.14 um wide and drawn at Mn.e, 0.24 um apart, so their margin is zero by design. Both straps are wide, so this is the case that the deck's shielded check passes without measuring. In both ring cells the worst point, (2.036, 1.755), lies inside the device's Activ, not on its edge.
