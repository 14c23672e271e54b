# Slice generator

A slice is built in two levels, at the width that the column plan gives it. The
CDL is split into channel-connected groups, and each group is ordered in its own
slots by a small CP-SAT problem that offers several local results. One global
CP-SAT problem then picks a local result for every group, orients it and orders
the groups along the slice. A router wires the placed slice on a grid of poly,
Metal1 and Metal2, and klayout.db draws the result from the rule table. The
independent checker reads the GDS back, and the LEF is written from the GDS.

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
| Metal2 levels | 720, 1200, 1680, 2160, 2640, 3120 | track centres clear of the rails by Mn.b |
| gate contacts | any row of the routing grid where the contact keeps Cnt.e and its pad Gat.d from the Activ as placed | Cnt.e, Gat.d |

The VDD side is the mirror image. The PMOS implant reaches 75 nm past the cell
sides, so that it encloses a PMOS finger in the first or last slot by pSD.c
(180 nm less the 105 nm from the cell edge to the Activ). The ptap implant
reaches pSD.c1 (30 nm) past the sides.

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

Two neighbouring fingers of one row share the diffusion column between them.
Their widths may differ. The shared column is then contacted within the
narrower finger, and the wider finger's Activ steps back to Gat.d from the
narrower finger's poly where that poly has no Activ under it.

## Groups and basic cells

Fingers are joined where they share a source or drain net other than a supply.
Each connected set is a channel-connected group: a static gate, a clocked
inverter, or a transmission gate with the node it drives. A group with more
than four fingers in a row (a compute section) is cut at its transmission
gates, which become groups of their own, so the devices on either side of a
gate fall apart. Two such gates that share one output and take swapped
controls (the toggle select of `isopitch_tffr_1`, T and tn) stay together as
one group of two fingers a row, because only then can each control keep one
column in both rows. A group that is still larger spans neighbouring basic
cells that share a diffusion, and is ordered as one local problem.

## Local results

The fingers of each group are placed in the group's own slots by a CP-SAT
decision problem:

- fingers of one row differ in slot, and neighbours in a row share their
  diffusion net;
- the two fingers of an uncontacted stack node are neighbours;
- an NMOS and a PMOS in one slot share the gate net, or the slot is split
  (NMOS gate contact on the lower row, PMOS gate contact on the upper), which
  needs PMOS of at most 810 nm in the slot and both neighbours;
- both edge slots hold a finger, so every gap belongs to the global problem.

The width starts at the longer row and rises until a result exists. Results are
then collected under exclusion cuts of the ones before and of their mirror
images, up to the count at that width and up to the count again one slot wider,
where an inner gap lets a net cross the row. At each width a bound on the split
slots starts at none and rises by one while the problem is INFEASIBLE, so the
results with the fewest split slots come first. A split slot's two gate
contacts leave no Metal1 or poly line across its column in the gap.

## Global problem

One CP-SAT decision problem picks a local result and an orientation for every
group and orders the groups as a path (AddCircuit). Two groups that follow each
other either abut, sharing the diffusion column between them, which needs equal
facing nets in each row where both have a finger and no split gate beside a wide
PMOS, or leave a gap slot. The group widths plus one slot for each junction that
does not abut must fit the slots of the width. No group covers a slot whose
gate or diffusion column falls in the band of a free track.

The orders are offered to it one at a time, cheapest first, from an exact
enumeration:

- The cost of an order is its split slots first, then the floor of its sum of
  net spans. The floor counts, column step by column step, the nets with a pin
  on both sides, with free tracks set aside, so no placement of the order goes
  below it.
- A dynamic programme over the set of groups placed from the left (ending in one
  group with one local result) gives the least cost of every prefix, and a
  best-first walk back from the full set yields whole orders in cost order. A
  suffix that leaves too few slots for the groups still to come is dropped, and
  an order that the free tracks keep out of the slice is passed over before any
  solve.
- Each order is posed to the global problem with its sum of net spans bounded
  by its floor. While that is INFEASIBLE the bound rises by two columns (one
  slot), up to the span of the order's loosest placement. An order that does not
  route is set aside and the next one taken.

The enumeration takes the place of the channel era's exclusion cuts: with the
bound as a constraint, the global problem alone could not prove a bound below
its optimum within its conflicts (`isopitch_srmux_1` at 30 tracks, UNKNOWN at
every bound from 40 to 96 columns after 100,000 conflicts, feasible at 100), so
a rising bound there stopped every build.

The gap's capacity is a second bound. A net whose NMOS gates all stand on one
side of a column and its PMOS gates all on the other must cross that column,
and the crossings at a column may not exceed the lines that pass it: the six
Metal2 levels, Metal1 over the whole height inside the edge clearance, and poly
wherever neither Activ nor a gate with its end cap stands, from the fingers as
placed. Counted on poly and Metal1 in the gap alone, as the design first had
it, the bound would not be a proof, because the router also crosses on the two
Metal2 levels in the gap and on Metal1 over the rows. No contact pad is taken
away either, since none is forced to a height. So counted, a column holds 17 to
27 lines, and the flip-flops have 10 (`isopitch_tffr_1`, sg13g2_dfrbp_1,
sg13g2_dfrbpq_1) or 11 (`isopitch_srmux_1`) nets with gates in both rows. The
bound is posed (a cumulative over the columns) only where it can bind, which is
in none of these cells.

The channel router's placement rules (at most six nets across a column, and an
empty slot for each gate-less net that crosses the rows past two) went with it.
They were rules of that router, not proofs, so they could cut away placements
that the grid router wires.

## Router

### Routing grid

Columns are the half-pitch columns above, diffusion and gate columns in turn.
Rows lie every quarter track (0.12 um), so the six Metal2 levels and both
gate-contact heights of a split slot (1.68 and 2.16 um) are rows. The grid has
nodes on three layers, and elements join them:

| element | drawn shapes | where |
|---|---|---|
| poly wire | GatPoly 0.13 um wide | along a column or a row |
| Metal1 wire | Metal1 0.16 um wide | along a column or a row, its edge 0.48 um or more from the slice's top and bottom edges |
| Metal2 wire | Metal2 0.20 um wide | along a level, or up a column from level to level |
| gate contact | Cont, GatPoly pad 0.30 um square (Cnt.d), Metal1 0.26 by 0.16 um (M1.c1) | any node where poly and Metal1 meet |
| diffusion contact | Cont, Metal1 0.16 by 0.26 um | any row of a pin's column whose Cont keeps Cnt.c inside the pin's Activ |
| Via1 | Via1, Metal1 0.29 by 0.21 um, Metal2 0.29 by 0.20 um (V1.c, V1.c1, Mn.c, Mn.c1) | any column on a level |

A gate's poly over its finger, with its endcaps, is fixed, and so are the
Activ, the supply straps with their taps, the rails and the Metal1-free band of
each free track. A diffusion pin is the Activ of its column, which the router
joins by one or more diffusion contacts, so Metal1 can cross a diffusion row
between contacts. Supply sources keep their straps to the rails.

### Rules on the grid

Every element is checked once against the fixed shapes. It is allowed for no
net, for every net, or only for the net that owns the fixed shape it touches,
such as poly that carries a gate straight on in its column. Poly keeps Gat.d
from Activ and Cnt.f from every diffusion Cont, a gate contact keeps Cnt.e from
Activ, and Metal1 stays out of the free-track bands.

Two elements conflict when any of their shapes on one layer stand closer than
the layer's space (Gat.b, M1.b, Mn.b, Cnt.b, V1.b), or a diffusion Cont stands
closer than Cnt.f to poly or Cnt.b to another Cont. Distances are measured on
the shapes, corner to corner. The cut rules hold within one net too, the wire
rules only between nets. The table is built once for a slice through a bucket
index of the shapes, so no pair far apart is ever tested.

Each route is legal on its own before it is offered: its own cuts keep their
spacing, every piece of poly, Metal1 and Metal2, merged with the net's fixed
shapes, holds Gat.e, M1.d or Mn.d (a short piece grows wire by wire along its
layer, clear of the other nets' present routes), and the net's pieces, closed
where they stand closer than the space, keep the least width and leave no
notch. A port gets a Metal2 pin on a level, centred on a track, long enough for
a Via1 landing and with no riser of its own net beside it; a stub clear of
other routes is taken before a shorter one that is not.

### Candidates and the choice

Each round routes the nets one at a time as Steiner trees, joining the nearest
pin to the tree by Dijkstra on the grid. An element costs 0.3, a wire its length
on top (poly 1.6, Metal1 1.0 and Metal2 1.3 a quarter track), a contact 4 and a
Via1 5, plus the element's history, all times one plus the pressure for each
other net whose route stands in conflict with it. Pressure starts at 0.5 and rises by 1.6 a round, and the
elements of every clash gain one unit of history. After the first round only
the nets in a clash are routed again, and each also offers a tree that keeps
clear of every other route where one exists. Every tree is kept as a candidate.

Every fourth round, and when the negotiation stalls, one CP-SAT decision
problem picks one candidate a net with no two in conflict. It has no objective.
Its search takes each net's candidates shortest first, with presolve off so that
the order holds.

### Windows

When the negotiation stalls with one or two clashes left, the columns around
the clash, three past it on each side, are routed exactly. The nets of the clash
and the nets that run most inside the window, three in all, are routed afresh on
the window's nodes and elements, with one net an element and the conflicts as
clauses. The parts of those nets outside the window and every other net are
held. Each net is connected as a flow: every pin and every held piece that
meets the window is a hub joined both ways to its nodes, so flow may also pass
from one node of a held piece to another. Where a held piece of a net outside
the window ends on a node that another net holds, that net joins the window
once.

An answer is cut down to a tree for each net on the elements it chose, with
every net of the window standing on its answer while the trees are made, so
that a port's stub and a piece grown for its least area keep clear of the
others. An answer that breaks a net's own rules (a notch, a neck, a short piece
or two cuts too close) is cut away where it breaks them, and the window is
solved again, up to four times. A window that is INFEASIBLE grows by four
columns once. A slice whose rounds and windows run out is UNKNOWN, and the build
stops with the cell's name and the nets still in conflict.

## Solver policy

| limit | value |
|---|---|
| workers | 1 |
| seed | 1 |
| local results a group | 4 at the least width and 4 one slot wider, mirror images not counted |
| conflicts, each local and global solve and each choice | 100,000 |
| conflicts, each window | 5,000 |
| orders taken from the enumeration at one width | 2,000 |
| orders routed at one width | 20 |
| step of the span bound | 2 columns |
| rounds | 40, or 10 without fewer clashes |
| windows | 2, each grown once, with at most 3 nets and the nets that hold its edge, and 4 answers cut away |

Every step is a decision problem with no objective. The global problem is
first solved at the plan's width with no bound on the spans. INFEASIBLE there
fails the build with a message to widen the plan, and it is called a proof only
when no group's enumeration reached its count; otherwise the build says that
the local results reached their count and stops as UNKNOWN. The orders are then
taken from the enumeration, each with its rising span bound. A local or global
solve that runs out of conflicts stops the build. A choice or window that runs
out of its count gives nothing and is never taken as a route. Orders that run
out, or every order that exists failing to route, stop the build as UNKNOWN
with the nets still in conflict. The build prints its groups, basic cells,
solves, rounds, candidates, choices, conflict pairs, windows, the span sum of
the order that routed, the steps by which the span bounds rose over all orders
tried, and the conflicts.

`make narrow` tries each width below the plan's for every slice, down to the
width that the narrowest local results need side by side, and prints the status
of each. The plan is narrowed only to a width that was laid out.

## Results

From `make all` and `signoff run signoff/isopitch.toml --only
drc,lvs,pex,lef,original,abutment` on the tree of commit 2a5b658 (8 cores), with
the LEF copied over the committed one. Every slice passes drc, abutment, lvs,
pex, lef and original, and the checker. Build times are single runs of the
generator on that tree, one build a core beside the benchmark.

| cell | tracks | area (um2) | goal (um2) | groups | order routed | build (s) | span sum | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| `isopitch_coldrv_2` | 12 | 22.118 | 18.144 | 3 | 2 | 72 | 44 | 6.73 |
| `isopitch_hitlatch_1` | 11 | 20.275 | 30.8448 | 4 | 1 | 3.2 | 29 | 6.28 |
| `isopitch_tffr_1` | 30 | 55.296 | 67.1328 | 9 | 4 | 99 | 159 | 20.05 |
| `isopitch_srmux_1` | 27 | 49.766 | 70.7616 | 8 | 1 | 9.5 | 107 | 13.61 |
| `isopitch_fill_1` | 1 | 1.843 | | | | | | 0.15 |
| `isopitch_fill_2` | 2 | 3.686 | | | | | | 0.22 |
| `isopitch_fill_4` | 4 | 7.373 | | | | | | 0.21 |

Both flip-flops meet their goals. Against sg13g2_dfrbp_1 alone (52.6176 um2)
the toggle flip-flop is 2.68 um2 larger and the readout bit 2.85 um2 smaller.
The readout bit's row is from the build of commit 4cbc4cf at its narrowest width
(below), where the same checks were run again on every slice. The driver's
first order now fails and its second routes after one window, which costs most
of its 72 s (3.8 s at commit 0040b2d, where the CP-SAT order came first). The
fill slices changed with the plan's new free tracks.

`isopitch_coldrv_2` stays at 12 tracks. At 11 tracks with its free track the
global problem finds no order of the groups, even with 16 local results a
group, and one group reached that count, so 11 tracks is UNKNOWN and not a
proof. Its PMOS row holds eight fingers (three TE_B and A_N stacks of 0.75 um
and the two input inverters), and three stacks leave Z at one end of the stack
group, so only one inverter can abut it. With the free track in slot 0 that is
ten slots, and 11 tracks hold nine.

`isopitch_hitlatch_1` drives Q from a 1.12 um PMOS, as sg13g2_dlhq_1 does. The
latch has 14 transistors against the 18 of the kit cell: a GATE inverter, a
clocked inverter from D and one from the loop node y onto the storage node x,
the loop inverter and the output inverter, both on x.

### Flip-flops

Both flip-flops keep 0.74/0.75 um for the clock inverter and the output
inverters, and `isopitch_srmux_1` also for its slave stage. Every other device
is at 0.42 um: the select, the master with its keeper, the feedback gate on m
(the reset NAND in `isopitch_tffr_1`), the slave keeper and the inverter from s
to qi, and in `isopitch_tffr_1` also the slave stage. Three changes made them
route at 30 tracks, each measured on the toggle flip-flop:

- With the first sizes (the slave stage and the inverter from s to qi still at
  0.74/0.75 um) and the CP-SAT order, `isopitch_srmux_1` routed its third order
  (54 s) and `isopitch_tffr_1` none of 20 (UNKNOWN, 392 s), most nets still in
  conflict.
- Local results with the fewest split slots first, and the toggle select as one
  group, left three to nine clashes at the end of an order's negotiation
  instead of ten to twelve. The select's first result now has T and tn each in
  one column of both rows, with qi and s crossing between the rows.
- The slave stage at 0.42 um gave the narrow fingers that the last clashes
  needed: the fourth order routed. With only the inverter from s to qi at
  0.42 um, four orders failed. Raising the router's rounds, windows, history
  or pressure routed none of the first three orders.

A short piece that could grow only over another net's route used to fail the
net in the first round, which dropped whole orders ("a piece short of its least
area"). It now grows over the route and leaves a clash for the negotiation.

`isopitch_srmux_1` routes at 30 tracks with the four column-net tracks kept
free (0, 1, 28 and 29, which ban slots 0, 1, 25 and 26), and at 27 tracks with
the two of them that it covers. It stands in the readout row at 27 tracks, with
a two-track and a one-track fill over tracks 28 and 29. `isopitch_tffr_1`
does not route with the four free tracks: 20 orders fail, UNKNOWN after 432 s. Two trials on
that case did not help either: the clock inverter at 0.42 um as well (20 orders
fail, 440 s), and windows started from the round with the fewest clashes
instead of the last round (two orders came down to one clash, and their windows
were INFEASIBLE; that change also slowed the driver to 155 s and was not kept).
So the plan has no counter row yet, and CI builds the toggle flip-flop at 30
tracks outside the plan (signoff/pending, generator:tffr-counter-row). The
column nets moved from tracks 0, 13, 17 and 19 to the edges, where four tracks
ban four slots instead of eight, and the driver row was rearranged around them,
each slice keeping its own free tracks.

### Narrow widths

`make narrow` on commit 5a093a4, each slice in a process of its own:

| slice | plan width | widths tried | result |
|---|---|---|---|
| `isopitch_srmux_1` | 27 | 26 to 20 | UNKNOWN at each: at 26 and 25 none of 2,000 orders fits the slots beside the free tracks, at 24 the walk over orders reaches its count, at 23 the global problem runs out of conflicts, and from 22 down the groups cannot be ordered with capped local results |
| `isopitch_tffr_1` | 30 (outside the plan) | 29 to 21 | UNKNOWN at 29 to 25 after 20 orders each (about 6 to 7 min a width), at 24 and 23 the walk over orders reaches its count, and at 22 and 21 the groups cannot be ordered with capped local results |
| `isopitch_hitlatch_1` | 11 | 10 and 9 | UNKNOWN, the groups cannot be ordered with capped local results |
| `isopitch_coldrv_2` | 12 | 11 and 10 | UNKNOWN, the same |

Before the readout bit was narrowed, single builds on commit 2a5b658 laid it
out at 29, 28 and 27 tracks in about 10 s each, so its plan width is 27. No
UNKNOWN in this table is a proof that the width is too small.

With the channel router (commit d1f2b04), one build a core:

| drawing | transistors | groups | result |
|---|---|---|---|
| `isopitch_tffr_1`: toggle select by pass gates from qi and s | 36 | 10 | order alone INFEASIBLE at 18 and 19 slots over capped local results; at 20 slots (23 tracks) 100 orders do not route, UNKNOWN after about 1,950 s |
| the same with the toggle select by three-state inverters | 40 | 9 | order alone INFEASIBLE at 20 slots over capped local results, and UNKNOWN at 21 slots (24 tracks), also with every clocked device at the rails |
| `isopitch_srmux_1`: select of P or SI by three-state inverters | 34 | 8 | order alone INFEASIBLE at 17 and 18 slots over capped local results; at 19 slots (22 tracks) 100 orders do not route, UNKNOWN after about 1,100 s |
| the same with every clocked and enabling device at the rails | 34 | 8 | order alone INFEASIBLE at 17 and 18 slots over capped local results; at 22 tracks 100 orders do not route |

Every INFEASIBLE in this table came from four local results a group, and each
group that reached that count may have had a fifth result that abuts better.
None of them is a proof that the width is too small; the generator of that
commit called them proofs, and this one would call them UNKNOWN.

In the channel router's plain D flip-flop, runs of two neighbouring groups
already failed on their own, for example the inverter on s beside the slave
stage, where s leaves the middle of the stage in both rows, between a gate
column and a split slot. The channel had one trunk and one dogleg a net, with
risers only in the pins' own columns, and no Metal1 or poly across the rows.

## Benchmark

`make bench` builds every kit netlist at its kit width and at one track less,
and one track wider where the kit width gives no layout. sg13g2_dfrbpq_1, a
flip-flop that the project does not have, is also built at the pitch of 30
tracks. It also routes the
kit's own placement of sg13g2_dfrbp_1 (device columns and orientations read
from the kit's layout at run time, centred in our slots) at 29 and 30 tracks,
so that a router fault can be told from a placer fault. Every layout goes
through the checker and the kit's DRC and LVS, and the report is written to
`build/bench/report.md`. Widths are in tracks of 0.48 um against the kit's
sites of 0.48 um, at a height of 3.84 um against the kit's 3.78 um.

Before the placement for routing: `make bench` on commit 6fb0889 (run of
2026-12-20 19:22 UTC, 8 cores, 3 builds at once, beside flip-flop trials). The
global problem ordered the groups by CP-SAT alone and excluded each order that
did not route.

| netlist | kit width | one track less | kit width | one track wider | checker, kit DRC, kit LVS | orders | rounds | windows | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 3 | UNKNOWN | 3 | | pass | 3 | 2 | 0 | 6.0 |
| sg13g2_nand2_1 | 4 | UNKNOWN | 4 | | pass | 1 | 6 | 0 | 1.8 |
| sg13g2_nor2_1 | 4 | UNKNOWN | 4 | | pass | 1 | 2 | 0 | 1.7 |
| sg13g2_a21oi_1 | 5 | UNKNOWN | UNKNOWN | 6 | pass | 1 | 4 | 0 | 2.0 |
| sg13g2_xor2_1 | 8 | UNKNOWN | 8 | | pass | 2 | 5 | 0 | 3.4 |
| sg13g2_ebufn_2 | 10 | UNKNOWN | UNKNOWN | 11 | pass | 1 | 11 | 0 | 4.0 |
| sg13g2_mux2_1 | 10 | UNKNOWN | 10 | | pass | 15 | 15 | 1 | 92.2 |
| sg13g2_dlhq_1 | 17 | 16 | 17 | | pass at both | 1 and 1 | 5 and 21 | 0 and 0 | 3.7 and 8.4 |
| sg13g2_dfrbp_1 | 29 | UNKNOWN | UNKNOWN | UNKNOWN | | 20 each | | | 420, 267, 479 |
| sg13g2_dfrbp_1, kit placement | 29 | | UNKNOWN | UNKNOWN at 30 | | | | | 14.8 and 18.9 |

After: `make bench` on commit e667210, whose generator is that of 2a5b658 (run
of 2026-12-20 20:49 UTC, 8 cores, 3 builds at once, beside the library's
rebuild and the narrow runs). sg13g2_dfrbpq_1 was added, at its kit width, one
track less, one track wider and the pitch of 30 tracks.

| netlist | kit width | one track less | kit width | one track wider | checker, kit DRC, kit LVS | orders | rounds | windows | span sum | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 3 | UNKNOWN | 3 | | pass | 1 | 2 | 0 | 0 | 1.7 |
| sg13g2_nand2_1 | 4 | UNKNOWN | 4 | | pass | 1 | 2 | 0 | 2 | 2.1 |
| sg13g2_nor2_1 | 4 | UNKNOWN | 4 | | pass | 1 | 4 | 0 | 2 | 1.6 |
| sg13g2_a21oi_1 | 5 | UNKNOWN | 5 | | pass | 1 | 7 | 0 | 6 | 2.6 |
| sg13g2_xor2_1 | 8 | UNKNOWN | 8 | | pass | 1 | 5 | 0 | 27 | 3.0 |
| sg13g2_ebufn_2 | 10 | UNKNOWN | 10 | | pass | 2 | 17 | 0 | 52 | 6.9 |
| sg13g2_mux2_1 | 10 | UNKNOWN | UNKNOWN | 11 | pass | 16 | 14 | 2 | 32 | 161.4 |
| sg13g2_dlhq_1 | 17 | 16 | 17 | | pass at both | 1 and 1 | 18 and 18 | 0 and 0 | 56 and 56 | 9.4 and 6.0 |
| sg13g2_dfrbp_1 | 29 | UNKNOWN | UNKNOWN | UNKNOWN | | 20 each | | | | 343, 333, 368 |
| sg13g2_dfrbpq_1 | 27 | UNKNOWN | UNKNOWN | UNKNOWN, and UNKNOWN at 30 | | 20 each | | | | 328, 364, 310, 412 |
| sg13g2_dfrbp_1, kit placement | 29 | | UNKNOWN | UNKNOWN at 30 | | | | | | 11.8 and 16.0 |

The figures of a routed row are those of its narrowest layout, and the wall
time of an UNKNOWN row is that of its build. Every layout passes the checker
and the kit's DRC and LVS. sg13g2_a21oi_1 and sg13g2_ebufn_2 now get a layout
at their kit widths, and sg13g2_dlhq_1 at one track under it as before.
sg13g2_mux2_1 lost its kit width: its first 20 orders by split slots and span
do not route at 10 tracks, where the CP-SAT order found one at the fifteenth.
The narrower widths stop within about 2 s, because the groups cannot be
ordered with the local results found; each of them is UNKNOWN, not a proof,
since a group reached its count.

Neither kit flip-flop gets a layout: sg13g2_dfrbp_1 at 28 to 30 tracks and
sg13g2_dfrbpq_1 at 26 to 28 and at 30 tracks are UNKNOWN after 20 orders each,
with D, Db, RESET_B, clkneg, clkpos, net2, net4 and net5 still in conflict in
sg13g2_dfrbp_1. Its CDL keeps 0.74 um NMOS and 1.0 to 1.12 um PMOS for the
clock inverters and the slave's transmission gate, where our toggle flip-flop
needed 0.42 um in its slave stage to route at 30 tracks.

sg13g2_dfrbp_1 gets no layout from the kit's own placement either. The
negotiation stalls with clashes between Db, RESET_B, net3, net4, net5, net6 and
net7 in the middle of the cell. In separate runs with larger windows (commit
0040b2d), an exact window over columns 12 to 27 with nine nets and one over
columns 8 to 31 with eleven nets were INFEASIBLE with the rest of the routes
held (signoff/pending, generator:kit-placement). The router is therefore at
fault before any placement.

## Known limits

- A window routes at most three nets afresh, and windows are tried only when
  the negotiation stalls with two clashes or fewer. The kit's placement of
  sg13g2_dfrbp_1 stalls with more.
- Rows lie every 0.12 um. A Metal1 wire three rows from a Via1 on a level is
  5 nm short of M1.b, so such a pair takes four rows. Two other row sets were
  tried on `isopitch_hitlatch_1` at 11 tracks, without windows: rows every
  0.06 um routed none of the first six orders, and rows added at M1.b from
  each level none of the first eight, where rows every 0.12 um route the
  eighth. Neither was kept.
- Metal1 rows stop 0.48 um from the top and bottom edges, above the tap pads'
  height, although the pads stand only in the supply columns. Rows down to
  half of M1.b from the edges were tried: the latch built its fourth order (in
  41 s beside a CI run, against its fifth in 21 s on a quieter machine), and
  the kit's placement of sg13g2_dfrbp_1 still stalled with two clashes or
  more. It was not kept.
- A diffusion pin is joined by the contacts that its route needs, often one,
  and the other cuts of the finger are not drawn.
- Groups take whole slots in both rows, so an NMOS-only finger of one group
  never shares a slot with a PMOS-only finger of another.
- A two-input AND at the sizes of sg13g2_and2_1 (`tests/cases/case3_and2.cdl`)
  is laid out at 5 tracks, where the channel router needed 6. Its area of
  9.216 um2 is still over the 9.072 um2 limit of the enable gate, and at 4
  tracks its groups cannot be ordered with the local results found (UNKNOWN).
