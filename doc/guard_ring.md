# Guard rings

`aldlay.ring.draw_ring` draws a guard ring around a box: a P+ substrate ring (kind "p") or an N-well ring (kind "nwell"). The ring is a closed Activ annulus with contacts along all four sides and Metal1 over its whole width. The P+ ring has pSD over its Activ and sits in the substrate. The N-well ring is N+ Activ inside an NWell annulus of its own. The ring's pin is the Metal1 of its bottom side, labelled with its net (VSS and VDD by default).

```python
from aldlay import draw, mos, ring

layout = draw.new_layout()
cell = layout.create_cell("guarded")
device = mos.draw_mos(cell, "sg13_hv_nmos", width=10, length=0.45, fingers=4, labels=False)
inner = ring.body_ring(cell, device, net="VSS")
ring.draw_ring(cell, "nwell", inner, net="VDD")
```

| Parameter | Meaning | Limit |
|---|---|---|
| kind | "p" or "nwell" | anything else raises |
| around | the enclosed box in um (left, bottom, right, top), a klayout DBox, or a Ring drawn before | on the 5 nm grid, not empty, and the ring within 2147483.647 um of the origin (KLayout's 32-bit coordinates) |
| space | from the box, or from the enclosed ring's Activ, to this ring's Activ (um) | at least the clearance below, which is also the default |
| width | Activ width of the ring (um), 0.5 by default | 0.30 to 1.32 um |
| pitch | contact pitch along a side (um), 0.36 by default | 0.36 um (twice Cnt.b) up to the pitch that keeps every gap within the ring check's 1 um (1.16 um) |
| net | the label on the ring's Metal1 | a name, not empty |

The narrowest ring holds one contact with its Activ enclosure (Cnt.a plus twice Cnt.c). The widest holds four rows of contacts across, because Cnt.b1 asks for a larger space in an array of more than four rows and four columns, and a guard ring gains nothing from a wider one. A parameter outside its limit, or a string, NaN or infinity in place of a number, raises ValueError that names it and the limit. No ring is drawn wider or taller than 1000 um. A small box far from the origin passes that limit, so the ring is also held inside KLayout's coordinates, which would otherwise raise a TypeError.

## Clearance

The ring's Activ keeps a space from what it encloses. Around a plain box we cannot know what lies at its edge, so the ring keeps the widest clearance that any layer there could need. Around a ring of our own only that ring's layers count, which lets the N-well ring sit close to a P+ ring.

| Ring | Around | Least space | Rule that sets it |
|---|---|---|---|
| P+ | a box | 0.43 um | pSD.j1 (pSD to a thick-oxide NFET gate) plus the pSD enclosure of the ring (pSD.c1) |
| N-well | a box | 2.04 um | NW.b1 (NWell to an NWell on another net) plus NW.e |
| N-well | a P+ ring | 0.48 um | NW.f (NWell to a substrate tie) plus NW.e |
| P+ | an N-well ring | 0.48 um | NW.f plus NW.e |
| P+ | a P+ ring | 0.37 um | pSD.b between the two pSD annuli |
| N-well | an N-well ring | 2.28 um | NW.b1 between the two NWell annuli |

The other rules that the ring keeps (Act.b, TGO.b, M1.e, pSD.d, pSD.d1, NW.d1 and NW.f1) give smaller values.

## Contacts

Each corner holds a square block of contacts, as many rows and columns as fit across the width at Cnt.b. The bottom and top sides run the full length and own the corners, and the left and right sides fit between them. Along each side the contacts are placed at the given pitch and centred between the corner blocks, at least Cnt.b from them. The stretch next to a corner block is then at most Cnt.b plus half a pitch. The ring check takes a gap longer than the pitch for a lost contact, so the pitch starts at twice Cnt.b (0.36 um) rather than at Cnt.a plus Cnt.b (0.34 um), where that end stretch could reach 0.35 um.

The placement can be counted out on the P+ ring of ring_p_nmos, which is 0.5 um wide around an opening of 5.16 by 5.74 um. One contact row fits across the width, 0.17 um from each edge. The bottom side is 6.16 um long and its corner contacts end 0.33 um in from each end, so the run between them, 0.18 um clear of both, is 5.14 um long. It holds 14 contacts at 0.36 um (4.84 um), and the 0.30 um left over is split, which puts the first run contact 0.33 um from the corner contact. The left side's run is 5.72 um long and holds 16 contacts with 0.26 um next to each corner. The ring then has 2 x 16 + 2 x 16 = 64 contacts and a largest gap of 0.33 um on the bottom and top sides, under its 0.36 um pitch. The ring check reports the same figures for the built cell (64 contacts, 0.330 um on the bottom side). `tests/test_ring.py` holds the check to these numbers.

`ring.body_ring(cell, device)` draws a ring of the device's body type (P+ for an NMOS, N-well for a PMOS) around everything in the cell and joins the device's body tie to it. The joining is done by `ring.join(ring, box)`, which draws Metal1 straps from a box inside the ring straight to the nearest side. The straps are narrower than the wide-line width of M1.e (0.3 um), so the joined tie keeps the plain M1.b space to its neighbours. There is one strap at each end of the box and more where the box is longer than 5 um.

## Test cells

| Cell | Contents | Pins | Area |
|---|---|---|---|
| ring_p_nmos | mos_nhv_nf4 (10/0.45 um, four fingers) in a P+ ring, its body tie joined to the ring | D, G, S, VSS | 42.296 um2 |
| ring_nw_nmos | the same, and an N-well ring outside the P+ ring | D, G, S, VSS, VDD | 78.948 um2 |

The N-well ring of ring_nw_nmos is on its own pin VDD, which the schematic holds as a port with no device on it. Both cells are clean in drc, lvs and pex in `signoff run signoff/primitives.toml`, which gave the areas above.

## Ring check

`python -m aldlay.ringcheck GDS [--cell NAME] [--rings N] [--ring-pitch UM]` reads a layout and judges every tie in it, because neither extraction nor simulation can see a missing ring side. A body tie is one of two kinds:

| Tie | Layers |
|---|---|
| P+ | Activ and pSD, outside NWell |
| N+ | Activ in NWell, not under pSD |

A merged tie shape with one rectangular hole in a rectangular hull is a closed ring with four sides. A plain rectangle is a tie strip, as every primitive draws below its devices. Any other shape is an open ring and is reported as not closed.

Along each side of a ring, and along a strip, the largest stretch without a contact must stay within two limits. The first is the pitch that the side is drawn at, so that one lost contact is seen. The check takes that pitch from the drawing code and never from the contacts it finds, because the contacts left after a loss can still step evenly. The tie of mos_nhv_w05 shows why. It holds three contacts at 0.34 um, and without the middle one the two left step 0.68 um with 0.52 um between them, which a pitch read from the contacts would accept.

| Tie | Pitch | Where it comes from |
|---|---|---|
| strip | 0.34 um | Cnt.a plus Cnt.b, the step at which `draw.cuts` places the one row of contacts of every body tie of our primitives |
| ring side | 0.36 um | the default `pitch` of `draw_ring`, or `--ring-pitch UM` for rings drawn at another pitch |

The ring pitch must lie within the limits of `pitch` in the parameter table above, and anything else, including a value that is no number, stops the check with exit code 2. Every ring of a cell is held to the same pitch. The second limit is a fixed 1 um, which only matters for a ring drawn at a pitch over 1 um. The largest stretch counts the two ends of the side, a gap equal to a limit passes, and a side over both limits gives one finding, against the smaller limit (the fixed one when the two are equal). A tie without contacts is reported too. The contacts of a tie must also reach a labelled pin through Metal1 to Metal5 and their vias, since a tie whose metal is cut still passes DRC and LVS (the substrate is one net). `--rings N` gives the number of closed rings that the cell must hold. This catches two opposite sides missing, which leaves two strips that look like ties.

The check prints one line for each ring and strip, then a summary, and exits 1 on any finding and 2 when it cannot read its input:

```
ring N+ -2.250 -3.130 5.870 5.570 um: pin VDD, 86 contacts, largest gap 0.340 um on the left side, ring pitch 0.360 um: ok
ring P+ -1.270 -2.150 4.890 4.590 um: pin VSS, 64 contacts, largest gap 0.330 um on the bottom side, ring pitch 0.360 um: ok
strip P+ 0.000 -0.880 3.620 -0.580 um: pin VSS, 10 contacts, largest gap 0.200 um, tie pitch 0.340 um: ok
ringcheck ring_nw_nmos: 2 closed rings (2 expected), 0 open rings, 1 tie strip, 0 findings
```

These lines come from `python -m aldlay.ringcheck build/gds/ring_nw_nmos.gds --rings 2` after `make build`. A lost contact reads, for example, "largest gap 0.520 um on the strip over the 0.340 um tie pitch", which is what `tests/test_ringcheck.py` gets for the mos_nhv_w05 tie without its middle contact.

### Activ that is no tie

A body tie that loses its implant breaks no kit rule and no net. Without pSD a P+ strip becomes N+ diffusion on the body net, and with pSD an N+ strip in the NWell becomes P+. The tie lists above then simply lose it, and the cell passes while another tie or a ring remains, although the devices next to the strip have lost their close body tie. So the check also reports every merged Activ shape that holds no gate (no GatPoly over it) and is no tie of its region. That is Activ outside NWell and not under pSD, or Activ inside NWell and under pSD. The line gives the box of each such piece. Here pair_nhv_cc has lost the pSD of its lower tie, and the upper tie remains (`tests/test_ringcheck.py` cuts that pSD from its own copy of the layout):

```
activ N+ -1.590 -7.250 16.170 -6.950 um: Activ without a gate is N+ outside NWell
strip P+ -1.590 3.700 16.170 4.000 um: pin B, 52 contacts, largest gap 0.180 um, tie pitch 0.340 um: ok
ringcheck pair_nhv_cc: 0 closed rings, 0 open rings, 1 tie strip, 1 finding
```

A shape that straddles the NWell edge or is only partly implanted is cut into its pieces, and each wrong piece is reported. The check does not look at diffusion that holds a gate, so a transistor with the wrong implant, or a tie butted against a source, is left to LVS and to our LU.b measurement. It does not see a tie that has the right implant but sits too far from its devices either, which is LU.b's job too.

`make test` runs it (as `make rings`) on every primitive test cell and the comparator, with one closed ring expected in ring_p_nmos, two in ring_nw_nmos and the comparator, and none elsewhere. A cell whose rings are drawn at another pitch sets `RING_PITCH_cell` in the Makefile, which `make rings` passes on as `--ring-pitch`. No cell needs it today. The ring_side fault of the primitives sign-off removes the left side of every P+ ring in the generator, rebuilds ring_p_nmos and expects `make rings RING_CELLS=ring_p_nmos` to fail with "not closed".
