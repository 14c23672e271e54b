# Slice generator

A slice is built in two levels. The CDL is split into channel-connected groups,
and each group is ordered in its own slots by a small CP-SAT problem that offers
several local results. One global CP-SAT problem then picks a local result for
every group, orients it and orders the groups along the slice. A channel router
places the gaps between the groups and routes every net on trunks and risers,
and klayout.db draws the result from the rule table. The independent checker
reads the GDS back, and the LEF is written from the GDS.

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
| gate contacts | 1680, and 2160 where the PMOS around is at most 810 wide | Cnt.e and Gat.d from the Activ |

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
gate fall apart. A group that is still larger spans neighbouring basic cells
that share a diffusion, and is ordered as one local problem.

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
where an inner gap lets a net cross the row.

## Global problem

One CP-SAT decision problem picks a local result and an orientation for every
group and orders the groups as a path (AddCircuit). Two groups that follow each
other either abut, sharing the diffusion column between them, which needs equal
facing nets in each row where both have a finger and no split gate beside a wide
PMOS, or leave a gap slot. The group widths plus one slot for each junction that
does not abut must fit the slots of the width. No group covers a slot whose
gate or diffusion column falls in the band of a free track. At no column do
more nets pass between their outermost pins than there are Metal2 levels.

A net that joins an NMOS and a PMOS diffusion and drives no gate (an output such
as Z or Q) crosses the row of gate contacts at an empty gate column or at an end
of the row, because every gate contact holds the contact row in its own column
or a neighbouring one. The formulation therefore keeps one empty slot for every
such net beyond two. This is a rule of the formulation, not a proof: a crossing
beside a gate contact on the upper row is not counted.

Before the global problem at a width, the same problem without the Metal2
levels is solved: only the order, the local results and the abutments. It is
smaller, and where the groups cannot even be ordered in the slots it proves
INFEASIBLE much sooner than the whole problem. A width with no order has no
layout, so the width rises. A first drawing of the toggle flip-flop stopped
when the whole problem ran out of 100,000 conflicts at 19 tracks (117 s). For
the drawing with its toggle pass gates on inner nodes (Results, Flip-flops) the
order alone proved 18 and 19 slots INFEASIBLE, 19 slots in 26 to 51 s. The
order-only solve has the same conflict limit, and when it runs out the build
stops as UNKNOWN.

## Channel

The channel router takes the order and the local results and decides the gaps
between the groups together with the routing, so its verdict holds for every
gap arrangement of that order. An edge pin has one version for an open edge and
one for an abutted edge, where the shared column takes the narrower finger and
a gate contact sees its neighbour's PMOS.

Every routed net (more than one pin, or a port) has a trunk on one Metal2 level
and may have a second trunk on a higher level, joined to the first by a riser in
any column (a dogleg). Each pin joins one trunk through a Via1 and a riser in its
via column. A gate contact beside a diffusion contact of its own net, in its own
group, may instead jog into that column and join the contact in Metal1, with no
via of its own.

| layer | use | rule behind it |
|---|---|---|
| Metal1 | contacts, runs up or down a contact's own column, jogs of a gate contact into a neighbouring diffusion column and runs up or down that column | pads of neighbouring columns at one level overlap, so they must be one net (M1.b) |
| Metal1 near a contact bar | | a bar whose cuts sit off the levels reaches within M1.b of the next level's pad, so that level is blocked unless the contact's own net runs through it |
| Via1 | on any grid point, on a diffusion contact or stacked on a gate contact | cuts in neighbouring columns never share a level (V1.b) |
| Metal2 | trunks along levels, risers and doglegs up columns | two nets in one column or neighbouring columns never share a level (Mn.b) |
| Metal2 riser ends | | the top of a riser under the foot of another one level up, in the same or a neighbouring column, is 190 nm apart (Mn.b) |
| Metal2 trunks | at least two columns long | Mn.d |

Pieces of one net that stand closer than Mn.b are closed up when drawn. A port's
Metal2 pin is a track centre on its lower trunk with no riser of the port within
a via landing of it. Trunks reach at most four columns past their net's
outermost pins.

Two rules shape most layouts. Every gate contact holds Metal2 at its contact row
in one of three columns, so in a row with a gate in every slot no other net can
cross the gate row between two gates. A net from an NMOS drain to a PMOS drain
therefore crosses at a gate of its own, at a gap, or at the end of the row.

## Solver policy

| limit | value |
|---|---|
| workers | 1 |
| seed | 1 |
| local results a group | 4 at the least width and 4 one slot wider, mirror images not counted |
| conflicts, each local and global solve | 100,000 |
| conflicts, each channel solve | 100,000 |
| placements (orders with their local results) tried at one width | 100 |

Every step is a decision problem with no objective. The width starts at the
sum of the groups' least widths and rises one track at a time. At each width
the order-only problem and then the global problem are solved, and an order
whose channel does not route is
excluded and the global problem solved again. The width rises only when the
global problem is INFEASIBLE with every local result that the count allows. A
solve that runs out of conflicts, or 100 orders that do not route, stop the
build with the cell name and the status. The build prints the groups, basic
cells, solves and conflicts it used.

## Results

From `make all` and `signoff run signoff/isopitch.toml` on commit 5ae7c73 (8 cores),
and for `isopitch_hitlatch_1` on commit a0a3d08.
The sign-off passes drc, abutment, lvs, pex, lef, original, rebuilt and faults.

| cell | tracks | area (um2) | goal (um2) | groups | orders tried | wiring (fF) |
|---|---|---|---|---|---|---|
| `isopitch_coldrv_2` | 12 | 22.118 | 18.144 | 3 | 2 | 8.89 |
| `isopitch_hitlatch_1` | 11 | 20.275 | 30.8448 | 4 | 3 | 9.50 |
| `isopitch_fill_1` | 1 | 1.843 | | | | 0.10 |
| `isopitch_fill_2` | 2 | 3.686 | | | | 0.13 |
| `isopitch_fill_4` | 4 | 7.373 | | | | 0.19 |

`isopitch_coldrv_2` is 12 tracks, as with the first generator, and builds in
about 6 s against 99 s. Its PMOS row holds eight fingers (three TE_B and A_N
stacks of 0.75 um and the two input inverters). Three stacks leave Z at one end
of the stack group, so only one inverter can abut it, and the row needs one
break. The free track at the left edge takes slot 0. That is ten slots, and 11
tracks hold nine. Two other drawings were tried at 11 tracks with the same drive:

- the same netlist with 16 local results at each width: the global problem is
  INFEASIBLE at 11 tracks;
- two PMOS stacks of 1.12 um with the NMOS stacks offset by one slot, so that
  no slot is split and both ends of the PMOS row are VDD: with 16 local results
  at each width the global problem offers 128 orders at 11 tracks, none routes,
  and 11 tracks is INFEASIBLE. Z has no gate of its own, and every diffusion
  column of the row lies between two gate contacts.

`isopitch_hitlatch_1` is 11 tracks and builds in about 25 s. It has 14
transistors against the 18 of sg13g2_dlhq_1: a GATE inverter, a clocked
inverter from D and one from the loop node y onto the storage node x, the loop
inverter and the output inverter, both on x. The kit cell also buffers D and
inverts GATE twice. Every device is one finger of 0.74 um (NMOS) or 0.75 um
(PMOS). The four groups give seven fingers a row, and the third order tried at
11 tracks routes. In the driver row the latch sits at track 19, so the plan
moves RCLK from track 21 to 19. Other drawings of the same function, built on
commit cd877dc with a trial plan:

| drawing | tracks | orders tried | build (s) |
|---|---|---|---|
| 12 transistors, Q inverter inside the loop | 10 | 8 | 78 |
| 14 transistors, both clocked stacks with D or y at the rails | 11 | 77 | 583 to 592 |
| the same with Q's PMOS at 1.12 um | UNKNOWN at 11 | 100 | about 640 |
| feedback stack with its clocked devices at the rails, Q's PMOS at 1.12 um | 11 | 36 | 253 |
| input stack with its clocked devices at the rails | 11 | 5 | 43 |
| both stacks with their clocked devices at the rails | UNKNOWN at 11 | 100 | not timed |
| the chosen drawing | 11 | 3 | 25 |

The 12-transistor latch is the smallest, but its setup time follows the load
on Q (Characterisation, Setup, hold and pulse width). The 1.12 um output PMOS
would have cost 4 minutes of the 4-minute budget for building every slice.

With the order-only step (commit d1f2b04) both slices come out byte for byte as
before. Built one at a time on a core of their own while other jobs ran,
`isopitch_coldrv_2` took 14.6 s and `isopitch_hitlatch_1` 18.6 s, against 15.7
and 18.2 s for the generator of commit dc20925 in the same run.

### Flip-flops

Neither flip-flop slice has a layout. Their CDLs are in `cells/`, and the
generator finds no order of either that the channel routes. With the generator
of commit d1f2b04, one build a core:

| drawing | transistors | groups | result |
|---|---|---|---|
| `isopitch_tffr_1`: toggle select by pass gates from qi and s | 36 | 10 | order alone INFEASIBLE at 18 and 19 slots; at 20 slots (23 tracks) 100 orders do not route, UNKNOWN after about 1,950 s |
| the same with the toggle select by three-state inverters | 40 | 9 | order alone INFEASIBLE at 20 slots, and UNKNOWN at 21 slots (24 tracks), also with every clocked device at the rails |
| `isopitch_srmux_1`: select of P or SI by three-state inverters | 34 | 8 | order alone INFEASIBLE at 17 and 18 slots; at 19 slots (22 tracks) 100 orders do not route, UNKNOWN after about 1,100 s |
| the same with every clocked and enabling device at the rails | 34 | 8 | order alone INFEASIBLE at 17 and 18 slots; at 22 tracks 100 orders do not route |

Drawings tried on earlier states of the generator in this issue:

- A toggle flip-flop of 30 transistors with pass-gate latches and Q inside the
  slave loop: the whole global problem ran out of conflicts at 19 tracks.
- A toggle flip-flop that took its toggle select from the outputs Q and Q_N:
  in a run of the characteriser on its schematic netlist (ss), a clock edge
  after the prepared state met a Q still rising into 0.2 pF, and the cell
  toggled from half a swing. The drawing in `cells/` takes the select from
  inner nodes.
- A readout bit with pass gates from P and SI onto the master (28
  transistors): more than 60 orders at 16 slots do not route, and three other
  orientations of its clocked stacks do not route in 25 orders each.
- A plain D flip-flop (28 transistors) with its four clock nets each on one
  row of gates, under the run experiment below: 57 orders at 16 slots, none
  routed (stopped there).
- An experiment that, after each order that did not route, routed every run of
  two or three neighbouring groups on its own and excluded the runs that
  failed: sg13g2_mux2_1 routed after 17 orders (37 without), but the latch's
  build grew from 22 to 126 s, sg13g2_ebufn_2 and sg13g2_dlhq_1 stopped one
  track wider, and no flip-flop routed. It was not kept.
- An experiment that gave every junction between groups a gap: no flip-flop
  routed in its first orders either.

In the plain D flip-flop, runs of two neighbouring groups already fail on their
own, for example the inverter on s beside the slave stage, where s leaves the
middle of the stage in both rows, between a gate column and a split slot. That
pair routes with three more slots of room, or, as an experiment, with either
the Metal1 or the Metal2 rule for neighbouring columns left out. The
flip-flops have several nets that join an NMOS and a PMOS diffusion beside
split gate slots, and each needs a way across both gate-contact rows. One trunk
and one dogleg a net, with risers only in the pins' own columns, do not give
enough of them (Known limits).

## Benchmark

`make bench` builds the kit's netlists with the generator, runs the checker on
every layout and the kit's DRC and LVS through `signoff/bench.toml`, and writes
`build/bench/report.md`. Widths are in tracks of 0.48 um against the kit's sites
of 0.48 um, at a height of 3.84 um against the kit's 3.78 um.

Before, with the first generator (commit 3cdf1d4 in a copy of the tree, run of
2026-12-20 02:13 UTC, 8 cores, 3 builds at once):

| netlist | transistors | kit width | tracks | checker | kit DRC | kit LVS | placements | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 2 | 3 | 4 | pass | fail (pSD.c) | pass | 1 | 1.3 |
| sg13g2_nand2_1 | 4 | 4 | 5 | pass | fail (pSD.c) | pass | 1 | 1.6 |
| sg13g2_nor2_1 | 4 | 4 | 5 | pass | fail (pSD.c) | pass | 1 | 1.4 |
| sg13g2_a21oi_1 | 6 | 5 | 6 | pass | fail (pSD.c) | pass | 2 | 1.8 |
| sg13g2_xor2_1 | 10 | 8 | 9 | fail (1) | fail (pSD.c, M1.b) | pass | 1 | 8.8 |
| sg13g2_ebufn_2 | 8 | 10 | 11 | pass | fail (pSD.c) | pass | 194 | 88.7 |
| sg13g2_mux2_1 | 12 | 10 | UNKNOWN at 11 | | | | 200 | 64.6 |
| sg13g2_dlhq_1 | 18 | 17 | UNKNOWN at 15 | | | | 200 | 146.1 |
| sg13g2_dfrbp_1 | 34 | 29 | UNKNOWN at 21 (placement) | | | | | 5.0 |

After, with the two-level generator (commit 5ae7c73, run of 2026-12-20 02:31 UTC,
8 cores, 4 builds at once). Orders are those tried at the final width; the
solves and conflicts are over the whole build.

| netlist | kit width | tracks | checker | kit DRC | kit LVS | groups | orders | local, global, channel solves | conflicts | wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 3 | 4 | pass | pass | pass | 1 | 1 | 7, 6, 5 | 175 | 2.1 |
| sg13g2_nand2_1 | 4 | 4 | pass | pass | pass | 1 | 2 | 7, 2, 2 | 294 | 1.5 |
| sg13g2_nor2_1 | 4 | 4 | pass | pass | pass | 1 | 2 | 7, 2, 2 | 280 | 2.0 |
| sg13g2_a21oi_1 | 5 | 6 | pass | pass | pass | 1 | 1 | 7, 6, 5 | 1,160 | 4.1 |
| sg13g2_xor2_1 | 8 | 9 | pass | pass | pass | 2 | 1 | 14, 51, 49 | 19,659 | 35.1 |
| sg13g2_ebufn_2 | 10 | UNKNOWN at 11 | | | | | 100 | | | 201.0 |
| sg13g2_mux2_1 | 10 | 11 | pass | pass | pass | 3 | 37 | 24, 70, 69 | 36,022 | 91.6 |
| sg13g2_dlhq_1 | 17 | UNKNOWN at 14 | | | | | 100 | | | 101.8 |
| sg13g2_dfrbp_1 | 29 | UNKNOWN at 23 (global) | | | | | | | | 71.9 |

Every layout of the two-level generator passes the kit's DRC and LVS. The pSD.c
faults of the first generator came from PMOS fingers in the first slot, which
`isopitch_coldrv_2` never had because its free track keeps that slot empty. Three
netlists get no layout:

- sg13g2_ebufn_2, which the first generator laid out at 11 tracks. Its 1.12 um
  PMOS cannot share a slot with an NMOS of another gate, so the stacks are
  offset and Z, which has no gate, must cross at the one gap.
- sg13g2_dlhq_1. At 18 tracks none of 60 orders routes either. Where the latch
  core meets three inverters, every net from an NMOS drain to a PMOS drain
  needs a trunk on level 0 or 1, and only those two levels serve the NMOS side
  once the gate vias hold level 2.
- sg13g2_dfrbp_1. The global problem proves 21 and 22 tracks INFEASIBLE and
  runs out of conflicts at 23 tracks.

With the order-only step of the toggle flip-flop issue: `make bench` on commit
dc20925 (run of 2026-12-20 11:47 UTC, 8 cores, 4 builds at once, beside a
generator run) and on commit d1f2b04 (run of 13:58 UTC, 4 builds pinned to 4
cores, beside two generator runs on cores of their own). Both write
`build/bench/report.md`; the solves are the local, global and channel solves
of the whole build, and the global ones now count the order-only solves.

| netlist | kit width | dc20925: tracks | orders | solves | wall (s) | d1f2b04: tracks | orders | solves | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 3 | 4 | 1 | 7, 6, 5 | 3.8 | 4 | 1 | 7, 8, 5 | 3.4 |
| sg13g2_nand2_1 | 4 | 4 | 2 | 7, 2, 2 | 3.2 | 4 | 2 | 7, 3, 2 | 2.9 |
| sg13g2_nor2_1 | 4 | 4 | 2 | 7, 2, 2 | 3.1 | 4 | 2 | 7, 3, 2 | 3.6 |
| sg13g2_a21oi_1 | 5 | 6 | 1 | 7, 6, 5 | 9.4 | 6 | 1 | 7, 8, 5 | 9.9 |
| sg13g2_xor2_1 | 8 | 9 | 1 | 14, 51, 49 | 80.0 | 9 | 1 | 14, 53, 49 | 109.3 |
| sg13g2_ebufn_2 | 10 | UNKNOWN at 11 | 100 | | 435.3 | UNKNOWN at 11 | 100 | | 364.9 |
| sg13g2_mux2_1 | 10 | 11 | 37 | 24, 70, 69 | 195.7 | 11 | 37 | 24, 72, 69 | 218.1 |
| sg13g2_dlhq_1 | 17 | UNKNOWN at 14 | 100 | | 221.2 | UNKNOWN at 14 | 100 | | 228.9 |
| sg13g2_dfrbp_1 | 29 | UNKNOWN at 23 (global) | | | 180.5 | UNKNOWN at 23 (order only) | | | 51.0 |

Every layout that both runs made passes the checker and the kit's DRC and LVS
in both, at the same width and after the same orders. sg13g2_dfrbp_1 now stops
at 23 tracks on the order alone, in 51 s against 181 s. The other wall times
were taken under different loads and are no measure of the step; the slices of
the first release, each built on a core of its own in one run, took the same
time with and without it (Results).

## Known limits

- A net has at most two trunks, and a pin's riser stands in its own via
  column. The first generator's grid router could build a net from any number
  of horizontal pieces, and it laid out sg13g2_ebufn_2 at 11 tracks, where this
  channel finds no route in 300 orders with 16 local results a group.
- Groups take whole slots in both rows, so an NMOS-only finger of one group
  never shares a slot with a PMOS-only finger of another.
- Routes are bounded in reach but not minimised.
- Metal1 does not run horizontally except in the jogs from gate contacts.
- No flip-flop routes (Results, Flip-flops): two clocked stages with split gate
  slots and several nets across both rows need more crossings of the
  gate-contact rows than this channel gives.
- A two-input AND at the sizes of sg13g2_and2_1 needs 6 tracks here
  (`tests/cases/case3_and2.cdl`), which puts its area of 11.06 um2 over the
  9.072 um2 limit of the enable gate.
