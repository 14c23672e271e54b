# Slice generator

A slice is built in four steps: the CDL is read into a device graph, CP-SAT
places the fingers in two rows of gate slots, CP-SAT routes the nets on a grid
of the same columns, and klayout.db draws the result from the rule table. The
independent checker then reads the GDS back, and the LEF is written from the
GDS.

## Cross-section

Every vertical position comes from the kit's rule values, read at run time,
and from two parameters: the height (8 tracks) and the widest NMOS finger
(`nmos_width`, 740 nm), which places the NWell edge. Heights are from the VSS
edge.

| shape | extent (nm) | set by |
|---|---|---|
| rail, Metal2 | within 305 of the edge | V1.b/2 + V1.a + Mn.c |
| tap Via1 | 110 to 300 | V1.b/2 from the edge |
| tap Cont | 90 to 250 | M1.b/2 from the edge |
| tap pad, Metal1 | 90 to 390, 300 wide | M1.d |
| tap strip, Activ | within 320 of the edge | Cnt.c |
| ptap pSD | within 350 of the edge | pSD.c1 |
| NMOS Activ | 650 to 650 + w | pSD.j from the ptap implant |
| NWell and PMOS pSD | from 1700 | NW.d above the widest NMOS |
| PMOS Activ | 3190 - w to 3190 | pSD.i under the pSD edge, which keeps pSD.d1 from the ntap |
| Metal2 tracks | 720, 1200, 1680, 2160, 2640, 3120 | track centres clear of the rails by Mn.b |
| gate contacts | 1680, and 2160 where the PMOS around is at most 810 wide | Cnt.e and Gat.d from the Activ |

The VDD side is the mirror image. It follows the cross-section of the probe
inverter that passed the sign-off when the plan was made, with the PMOS moved
60 nm up to the top of its range so that a second row of gate contacts fits
under fingers of up to 0.81 um.

Every NMOS source on VSS and every PMOS source on VDD is strapped to its rail
in its own column, through a tap pad with a Cont to the tap strip and a Via1 to
the rail. Fill slices carry a tap pad on each track that the column plan does
not keep free. No tap pad lies in the band of a free track.

## Column grid

Columns are half a contacted gate pitch apart (Gat.a/2 + Cnt.f + Cnt.a/2 =
255 nm), starting at Act.b/2 + Cnt.c + Cnt.a/2 from the left edge. Even
columns hold diffusion contacts, odd columns hold gates. An empty gate slot
between two diffusions leaves exactly Act.b between them. The slice is the
smallest whole number of tracks that holds the slots.

## Placement

One CP-SAT decision problem for each width, with these constraints:

- every finger has a slot and an orientation, and fingers of one row differ
  in slot;
- neighbours in a row share their diffusion net and have equal widths,
  because a narrower finger's gate would pass the wider diffusion closer than
  Gat.d;
- the two fingers of a stack node are neighbours, and the node stays
  uncontacted;
- an NMOS and a PMOS in one slot share the gate net, or the slot is split:
  NMOS gate contact on the lower row, PMOS gate contact on the upper, which
  needs PMOS of at most 810 nm in the slot and both neighbours;
- no finger touches the Metal1-free band of a free track.

## Routing

The routing grid has the same columns and the six Metal2 tracks as levels.

| layer | where | rule behind it |
|---|---|---|
| Metal1 | pins, vertical runs in diffusion columns, and a jog from a gate contact to the next diffusion column | pads of neighbouring columns at one level overlap, so they must be one net (M1.b) |
| Via1 | diffusion columns only | |
| Metal2 | diffusion columns only, along a level or up a column | one contacted gate pitch clears Mn.b between nets |
| Metal2 riser ends | | two nets one level apart in one column would be 190 nm apart (Mn.b), and one net's are joined |
| Metal2 pieces | at least one step | Mn.d |

Connectivity is a single-commodity flow from one pin of each net to its other
pins, and each port also sinks one unit at a Metal2 run of one step without a
riser at either end, which becomes its pin on a track. Wires that carry no
flow are not drawn.

Each placement is routed first with every net held within two columns of its
outermost pins, which keeps the wire short. If that is INFEASIBLE or runs out
of its limit, the placement is routed again without the bound, and that second
answer is the verdict for the placement.

Inside a slice Metal2 runs in both directions. The plan had horizontal Metal2
only, but the row of gate contacts in the middle of the slice blocks vertical
Metal1 next to every gate, so nets between the NMOS and PMOS rows cross it on
Metal2.

## Solver policy

| limit | value |
|---|---|
| workers | 1 |
| seed | 1 |
| conflicts, placement | 20,000 |
| conflicts, routing | 100,000 |
| placements tried at one width | 200 |

The width starts at the slot count of the longer row and rises one track at a
time. At each width the placement is solved; a placement that does not route
is excluded and the placement is solved again at the same width. The width
rises only when placement with its exclusions is INFEASIBLE. A solve that runs
out of conflicts, or 200 placements that do not route, stop the build with the
cell name and the status. No objective is set, so routes are not the shortest.

## Results

From `make all` and `signoff run signoff/isopitch.toml` on this tree.

| cell | tracks | area (um2) | goal (um2) | placements tried | wiring (fF) |
|---|---|---|---|---|---|
| `isopitch_coldrv_2` | 12 | 22.118 | 18.144 | 2 | 9.73 |
| `isopitch_fill_1` | 1 | 1.843 | | | 0.10 |
| `isopitch_fill_2` | 2 | 3.686 | | | 0.13 |
| `isopitch_fill_4` | 4 | 7.373 | | | 0.19 |

The first placement of `isopitch_coldrv_2` at 12 tracks did not route, and
the second did, which is the case of an unroutable placement from the second
review in a real cell.

The width of `isopitch_coldrv_2` is spent as follows:

- 8 PMOS fingers: 3 stack fingers of TE_B and A_N (0.75 um each) and the two
  input inverters. Fingers of 0.75 um let the TE_B gates share slots with the
  NMOS enable gates. With the kit's two fingers of 1.12 um these slots could
  not be split, and the enable gates would need slots of their own.
- 1 slot of diffusion break, because the inverters' PMOS chain (EN to VDD to
  A_N) cannot join the stack chain (VDD to Z).
- 1 slot for the free track at the left edge, which the column plan gives to
  a column net (one feedthrough per basic cell).
- 0.51 um of edge clearance, half of Act.b and the contact enclosure on each
  side, and rounding up to whole tracks.

Without the free track the slice is 11 tracks (20.28 um2), still over the goal
of 18.144 um2, which allows 9 tracks at this height.

## Known limits

- Routes are bounded in reach but not minimised, so `isopitch_coldrv_2` carries
  9.7 fF of wiring. TE_B alone reaches five gates across the slice.
- Diffusion is shared only between fingers of equal width.
- Metal1 does not run horizontally except in the jogs from gate contacts.
- A two-input AND at the sizes of sg13g2_and2_1 needs 6 tracks here
  (`tests/cases/case3_and2.cdl`), which puts its area of 11.06 um2 over the
  9.072 um2 limit of the enable gate.
