# Router

`aldlay.route.Router` wires the nets of a cell that is assembled from primitives, such as the comparator. The primitives keep their own wiring on Metal1 and Metal2 (a riser may be on Metal3), so the router has Metal3 and Metal4 almost to itself. Each net gets one horizontal Metal3 trunk in a channel band, and a vertical Metal4 branch runs from the trunk to every terminal of the net, where a stack of vias lands on the terminal's metal. Because the branches are on Metal4, they may pass over any device.

Unlike the drawing functions, which take micrometres, the router works in whole nanometres, the database unit of every aldlay layout. `aldlay.tech.nm` converts, so a band from 10 to 12 um is `(nm(10), nm(12))`. A terminal box can be taken straight from the `terminals` of a drawn primitive, which are in nm too.

## Operation

The band is divided into slots from its bottom up. Slot k holds a trunk centred at y = bottom + k (300 + spacing) + 150 nm, and a slot exists only when its trunk fits below the top of the band. The trunk is 300 nm wide, as is every branch.

For each terminal the router tries landing places at a 50 nm step along the terminal's longer side, in the middle of its shorter side. Places inside the terminal come first, and among them the nearest to an aim. For a terminal at least as wide as it is tall the aim is the x given as prefer. By default that is the lower median of the middles of the net's terminals up to 10 um wide (of all its terminals when none is that narrow), on the grid. For a terminal taller than wide the aim is the trunk's y. When no place inside fits, the router tries places on an extension of the terminal's own metal, up to reach beyond either end. A place is taken when every shape that it adds keeps its space to the shapes of other nets and joins the shapes of its own net without a gap or a notch under the space. The added shapes are the via stack from the terminal's metal up to Metal4, a 300 by 480 nm pad on each metal between (the Mn.d area), the enclosure of the lowest via on the terminal's metal, any extension, and the branch. Once every terminal has landed, the trunk is drawn from the leftmost branch to the rightmost and must itself be clear.

The spaces held are M1.b (0.18 um) on Metal1 and Mn.b (0.21 um) on Metal2 to Metal4, or the spacing given. Every added shape is narrower than the wide-line width, and every pad is shorter than the parallel run of M1.e and Mn.e, so the plain spaces hold. Two branches of one net either share one via on the trunk or keep Vn.a plus Vn.b apart.

The shapes that are in the cell when the router is made (its own and those of its child cells) belong to no net. On the terminal's own metal, such a shape counts as the terminal's when it touches the terminal box, and every other one must be kept at the space. Shapes drawn later through the router carry their net.

## Classes and methods

Every coordinate, length and box below is in nm. A box is (left, bottom, right, top).

| Call | Parameter | Meaning | Limit |
|---|---|---|---|
| `Router(cell, tech, band, spacing=None)` | cell | the klayout.db.Cell to draw into | a Cell of a layout with a 1 nm database unit, as `draw.new_layout()` gives |
| | tech | the kit's rules | `aldlay.tech.technology()` |
| | band | (bottom, top) of the channel for the trunks | whole numbers on the 5 nm grid, at least 300 nm apart |
| | spacing | the space held on Metal2 to Metal4 | None for Mn.b, or a whole number on the grid from Mn.b to 1000 um |
| `route(net, terminals, slot, prefer=None)` | net | the net to route, once | a string that is not empty, not routed before |
| | terminals | where the net is to be reached | a list of at least one Terminal, each on net |
| | slot | the trunk's slot, counted from the bottom of the band | a whole number from 0 to the last slot that fits |
| | prefer | the x that terminals at least as wide as tall land nearest | None or a whole number |
| `Terminal(net, metal, box, reach=0, name="")` | net | the net that the terminal is on | a string that is not empty |
| | metal | the terminal's layer | Metal1, Metal2, Metal3 or Metal4 |
| | box | the terminal's metal | whole numbers on the grid, not empty |
| | reach | how far the router may extend the metal along its longer side | a whole number from 0 to 1000 um |
| | name | the name in messages | a string |
| `land(terminal, trunk_y, prefer=None, taken=())` | terminal, prefer | as above | as above |
| | trunk_y | the centre of the trunk | a whole number on the grid |
| | taken | the x of the net's branches so far | a list of whole numbers |
| `clear(metal, box, net, own=None)` | metal, box, net | a shape that is asked about | Metal1 to Metal4, a box that is not empty, a net name |
| | own | the terminal box, whose unnamed shapes count as net | None or a box |
| `add(metal, box, net)` | metal, box, net | a shape to draw and keep as net | as for clear, and the box on the grid |
| `reserve(metal, box, net)` | metal, box, net | a shape to keep as net without drawing it | as for clear |

Every coordinate must also lie within 2144483.647 um of the origin, 3000 um inside KLayout's 32-bit range, because the router grows shapes by up to the reach, the spacing and a pad. An argument outside its limit raises RouteError, a ValueError, which names the argument. Most values given in um by mistake are caught, because a float is refused even when it is whole (10000.0) and a band such as (10, 12) is too narrow for a trunk.

`route` returns a Landing for each terminal, in the order given, with the landing's x and y and the shapes it drew as (layer, box). `land` finds a Landing without drawing it, `clear` answers True when a shape would fit, and `add` and `reserve` make a shape known to the router. After `route`, `router.length[net]` holds the net's routed length, the trunk plus the vertical run of each branch.

## Example

Two Metal2 buses 15 um apart are joined through a trunk in slot 0 of a band from 10 to 12 um:

```python
from aldlay import draw
from aldlay.route import Router, Terminal
from aldlay.tech import nm, technology

tech = technology()
layout = draw.new_layout()
cell = layout.create_cell("routed")
left = draw.rect(cell, tech, "Metal2", (0, 0, nm(5), nm(0.5)))
right = draw.rect(cell, tech, "Metal2", (nm(20), 0, nm(25), nm(0.5)))

router = Router(cell, tech, (nm(10), nm(12)))
landings = router.route("a", [Terminal("a", "Metal2", left, name="left"), Terminal("a", "Metal2", right, name="right")], 0)
print([(landing.x, landing.y) for landing in landings], router.length["a"])
```

It prints `[(2500, 250), (20150, 250)] 37740`. The prefer x defaults to 2500 nm, the lower median of the two middles, so the left bus lands at its middle and the right one at its left end. The trunk runs at y 10150 nm from 2355 to 20295 nm (17940 nm), and the two branches add 9900 nm each.

In the comparator, layout/comparator.py makes one Router over the channel between the NMOS and PMOS rows and gives each of its thirteen nets its own slot at the default spacing. The nets are routed in a set order, and each terminal of a primitive is given a reach of 3 um.

## Limits

- The order of the calls matters. An earlier net takes the best places, and a later one may find no room, so the nets with the fewest choices (the out pin and the small switches in the comparator) are routed first.
- A net is routed once, with all of its terminals. A second call for the same net is refused, because its two trunks would not be joined.
- A RouteError from `route` for want of room leaves the branches of the terminals that landed before it in the cell, so the cell must be drawn again.
- Shapes drawn into the cell after the router is made, other than through `add`, are not seen. They must be given to `reserve`.
- The router holds the plain spaces and the Mn.d area of what it draws. It does not check the wide-line spaces of shapes that are not its own, the antenna rules, the density or the resistance of its wires, and it does not check that a terminal box lies on metal of the terminal's net. DRC and LVS on the finished cell do.
- A spacing well above the rule is held between the shapes of one net too, where two shapes closer than it count as a notch. With a spacing of 1000 um, two buses 15 um apart cannot both land.
