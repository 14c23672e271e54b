Design review
=============

isopitch is built to the fixed plan of its architecture. Before any design
work, three reviewers worked concrete cases through the first plan, each
hunting one kind of failure across the whole design. The kinds are ordinary
operation, limits (with errors and mode changes) and budgets. Every finding of
"Design review of the architecture" is kept in the table below with its
failing case, the change it made to the plan and the test or run that covers
it. A row stays open until the part that covers it is built, and the row names
that part.

Every slice of this cycle is one site tall (3.84 um). CI runs the sign-off as
``signoff run signoff/isopitch.toml``. Its checks include drc, abutment, lvs,
pex, lef and original, and the area goals of the locked limits. Note that the
lvs check also compares the LEF pin order with the CDL port order.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 6 9 8 30 27 20

   * - ID
     - Kind
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - ordinary
     - high
     - Column-net pins were full-height Metal1, so a slice shifted by a few
       sites in OpenROAD put a RESET_B pin end to end with a LOAD pin across
       the rail. A trial placement of dummy slices showed 3 such shorts, and
       ``check_placement`` reported none.
     - No Metal1 of a slice comes within 0.09 um of its top or bottom edge,
       and no Via1 within 0.11 um. Tap pads sit wholly inside the slice and
       never in the band of a track that the column plan keeps free. The
       tiler draws the links across the rails.
     - The edge-clearance and abutment-short checks in
       ``tests/test_checker.py`` and the sign-off abutment check. The routed
       part is open until the routed OpenROAD block is built, with its DRC
       and LVS.
   * - DR-2
     - ordinary
     - high
     - Joined by abutment alone, a slice on alternate rows meets its own
       mirror or its 180 degree turn, which shorts Q of one bit to Q of
       another. Nets such as LOAD were left open across rows that do not use
       them.
     - The tiler wires the column with Metal1 links on the column tracks and
       routed chain nets. The column CDL is written from the slices'
       subcircuits and never taken from the tiler.
     - Open. Sign-off lvs of ``isopitch_column16``, with the column, its
       tiler and router.
   * - DR-3
     - ordinary
     - high
     - A slice reserves tracks in column coordinates, but its x offset was
       known only after tiling. A column track needs a Metal1-free band of
       0.52 um, wider than the 0.51 um contacted gate pitch, so the placer
       must know the offset in advance.
     - The column plan (``cells/plan.toml``) fixes the rows, offsets, column
       tracks and tap positions before any slice is generated.
     - ``tests/test_plan.py`` and the free-track check in
       ``tests/test_checker.py``. Column LVS is open with
       ``isopitch_column16``.
   * - DR-4
     - ordinary
     - high
     - With slices of two to four rows, OpenROAD's detailed placement put 5
       of 32 two-row VSS-VDD-VSS cells on rows with the wrong rails, and
       ``check_placement`` said nothing.
     - Every slice is one site tall. A 16-track height, if the study picks
       it, is one site of two basic-cell rows.
     - Open. LVS of the routed OpenROAD block.
   * - DR-5
     - ordinary
     - medium
     - The first release could not close its own column. Rows need fill and
       a counter with a common clock needs an AND chain, and both were later
       cells.
     - ``isopitch_fill_1``, ``_2`` and ``_4`` join the first release.
       ``isopitch_column16`` is a ripple counter with T as a column net.
     - Sign-off of the fill slices. Column DRC and LVS and the routed block
       are open with the column and the block.
   * - DR-6
     - budgets
     - high
     - Built to the kit's device counts (22 and 23 NMOS), the toggle and
       readout flip-flops need two rows each at 30 tracks. The column then
       came to 3594 um2, against 2395 um2 for the same function in 44 kit
       rows of 3.78 um.
     - One-row slices with their own leaner transistor designs, and the goal
       ``isopitch_column16.area_um2`` of at most 2395 um2.
       sg13g2_dfrbpq_1 is reported as a second reference.
     - Open. Area goals of the locked limits, once the flip-flop slices are
       built.
   * - DR-7
     - ordinary
     - medium
     - The 3.84 um height is above the kit's 3.78 um and widths are whole
       tracks, so each slice must be at least one track narrower than its kit
       counterpart (9 tracks for the column driver, 16 for the hit latch).
       Every feedthrough costs a 0.52 um band on top of that.
     - Feedthroughs are placed over uncontacted series nodes. The study
       weighs heights of 7, 8 and 16 tracks.
     - Area goals of the locked limits, for ``isopitch_coldrv_2`` in this
       cycle. The study report is open with the study.
   * - DR-8
     - all
     - high
     - At 5 minutes a slice and corner, 11 Liberty slices take 110 minutes
       and the kit cells 80 more, against 60 minutes for all of CI. The kit's
       table shapes need about 1,200 runs a corner for one flip-flop, and one
       10 ns transient of sg13g2_dfrbp_1 took 2.3 s.
     - The characteriser is budgeted in runs (100 a corner for a sequential
       slice, 30 for a combinational one), with 5 by 5 tables and the loads
       as instances in one deck. Kit cells are characterised outside CI with
       a committed report, the rule-table fault rebuilds one slice, and the
       schedule is for 2 cores.
     - The CI log prints the time of each stage, characterisation among
       them. The characteriser stops when a cell passes its run budget;
       isopitch_coldrv_2 takes 13 runs a corner and isopitch_hitlatch_1 36
       (Characterisation, Runs and times).
   * - DR-9
     - limits, budgets
     - high
     - With an objective, CP-SAT returned FEASIBLE when its conflict limit
       ran out (a limit of 10,000 stopped at 18,867 conflicts with the bound
       at 0), so a time-out would pass. A search over row counts would also
       stop at the first INFEASIBLE.
     - Placement and routing are decision problems with no objective, and
       the width rises one track at a time. INFEASIBLE moves on and UNKNOWN
       stops the build. Each solve has one worker, a fixed seed and a
       conflict limit, and OR-Tools is pinned.
     - ``test_fits_only_at_a_wider_width`` and
       ``test_exhausted_limit_stops_the_build`` in ``tests/test_solver.py``.
   * - DR-10
     - limits
     - high
     - The BiNMOS verdict tested only VCC against BVCEO. With the base at
       VDD, Z high was 0.59 to 0.71 V into 50 fF, a 1 pF load drew a peak
       collector current of 4.97 mA against 3.5 mA, and with the driver off
       on a bus held at 1.2 V the emitter-base junction saw 1.2 V reverse
       against a BVEBO of 1.0 V.
     - Four ``[[spec]]`` rows at both corners for VCC, Z high, peak collector
       current and reverse emitter-base voltage.
     - Open. BiNMOS benches, with the BiNMOS driver.
   * - DR-11
     - limits
     - medium
     - The npn13G2 must be used as drawn, and npnG2.d keeps NWell and N+
       Activ 1.21 um from its 4.90 by 5.31 um TRANS region. The keep-out of
       about 7.3 by 7.7 um does not fit a 3.84 um slice, which would exceed
       56 um2 against 18.14 um2.
     - The BiNMOS driver is a listed miss on height and area from the start,
       and its study decides whether it is built.
     - Open. Pending row and BiNMOS study, with the BiNMOS driver.
   * - DR-12
     - limits
     - medium
     - The hit-OR pull-up must beat the leakage of every pull-down that is
       off. At ff, 1.32 V and 125 C a 1 um sg13_lv_nmos leaks 7.1 nA, so 256
       of them leak 1.8 uA, against 45 nA at the slow corner of the library.
     - The hit-OR bench states 256 pixels and its pull-up, and runs at ff,
       1.32 V and 125 C in its own configuration.
     - Open. Hit-OR bench.
   * - DR-13
     - ordinary
     - medium
     - The slow corner was at 1.08 V, but the specification compares at
       1.2 V. CLK to Q of sg13g2_dfrbp_1 (ss, 125 C, 10 fF) was 265 ps at
       1.20 V and 331 ps at 1.08 V.
     - Both corners are at 1.20 V. The 1.08 V corner is added later as the
       library grows.
     - Corners of the locked limits, tt and ss both at 1.20 V.
   * - DR-14
     - ordinary, budgets
     - medium
     - The study was to run before any slice but took its net loads from the
       routed block, which needs every slice.
     - The study runs in two passes. The second runs after routing and fails
       if it would change the chosen defaults.
     - Open. Study tests and its CI step, with the study.
   * - DR-15
     - ordinary
     - medium
     - A ``row = false`` cell without Verilog fails the logic check, and the
       lvs check compares the LEF pin order with the CDL port order. A strict
       parser fails on the real copy of Table 1, which has a stray colon in
       one cell.
     - The column gets a Verilog model with a short ``vectors`` list, and
       LEF pins follow the CDL port order. The Table 1 parser repairs only
       the artefacts it lists, reports each repair and fails on anything
       else.
     - LEF pin order by ``tests/test_lef.py`` and the sign-off lvs of each
       slice. Logic and lvs of the column are open with the column, and the
       parser tests with the study.
   * - DR-16
     - ordinary
     - medium
     - With Metal2 rails, vertical Metal2 cannot cross a row, the kit's flow
       lays Metal2 tracks on another pitch and OpenROAD does not route on
       Metal1, so the feedthroughs do nothing in a block.
     - Metal4 crosses the rows of the block, the block scripts set their own
       tracks, and the feedthroughs serve the column.
     - Open. DRC and LVS of the routed OpenROAD block.

One case of the review held. A transistor drawn with Cnt.f at 0.105 um, one
5 nm step under the rule, was flagged by ``signoff run --only drc``, because
the sign-off runs the kit's extra-rules deck that holds the rule. The
rule-table fault relies on this, and on the rebuilt geometry meeting the
shrunk value exactly. It is entered as a ``[[fault]]``
(``tests/faults/rule_table_cnt_f.patch``), and in the sign-off run of this
tree the kit's DRC reported 36 Cnt.f violations on the rebuilt
``isopitch_coldrv_2``.

Cases from the second review
----------------------------

A second review added four cases. Three of them wait for parts that come
later, and one changed the solver policy.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 35 20

   * - Case
     - Failing case
     - Status and fix
     - Covered by
   * - 1
     - If T falls while a carry ripples up the column, the count is
       corrupted.
     - Not built yet, because the column and the toggle flip-flop come later.
       The rule for the column is that its T reaches bit 0 only, bits 1 to
       15 have T tied high in the column netlist, and the setup and hold of T
       are stated against the clock of bit 0.
     - Open, with ``isopitch_column16`` and ``isopitch_tffr_1``.
   * - 2
     - A short vector list never toggles the upper bits of the column.
     - Not built yet.
     - Open. A column test will read the column CDL as a netlist of the
       slices' Verilog models and apply 65,536 hits in a logic simulator,
       comparing the count and the serial readout.
   * - 3
     - No two-input AND meets its area limit at a height of 8 tracks. Five
       tracks at 3.84 um give 9.216 um2 against the limit of 9.072 um2, and
       four tracks (1.92 um) cannot hold three contacted PMOS gates in one
       diffusion (1.83 um plus Act.b).
     - Held for this generator: an AND at the NAND sizes of sg13g2_and2_1 is
       UNKNOWN at 4 tracks and routes at 5 (9.216 um2) on the grid router,
       where the channel router needed 6 (11.06 um2). Open against
       ``isopitch_enable_1``. The height study must take every locked area
       limit as a constraint.
     - ``test_two_input_and_needs_five_tracks`` in ``tests/test_solver.py``
       measures it. The fix is open with the height study and
       ``isopitch_enable_1``.
   * - 4
     - One unroutable placement was taken as proof that a width is
       infeasible.
     - Fixed in the solver policy. When routing is INFEASIBLE, that placement
       is excluded and placement is solved again at the same width. The width
       rises only when placement with its exclusions is INFEASIBLE, and an
       exhausted limit is UNKNOWN.
     - ``test_unroutable_placement_is_excluded_at_the_same_width`` and
       ``test_placements_past_their_count_stop_the_build`` in
       ``tests/test_solver.py``. In the build of ``isopitch_coldrv_2`` the
       first placement at 12 tracks did not route and the second did.

Review of the generator revision
--------------------------------

The first generator built ``isopitch_coldrv_2`` and no larger cell, so the plan
was revised to a two-level generator on the basic cell. A second review of the
revision added DR-17 to DR-21. The generator built for them is described in the
design notes of the slice generator.

.. list-table:: Findings of the generator revision
   :header-rows: 1
   :widths: 6 9 8 27 27 23

   * - ID
     - Kind
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-17
     - ordinary
     - high
     - Cut only at the supplies, the probe flip-flop had one channel-connected
       group of 7 NMOS and 7 PMOS, a local problem larger than the
       sg13g2_mux2_1 that the first generator could not lay out.
     - A group with more than four fingers in a row is cut at its
       transmission gates, which become groups of their own. A group that is
       still larger spans neighbouring basic cells that share a diffusion.
     - ``test_group_just_past_four_fingers_spans_two_basic_cells``,
       ``test_large_group_is_cut_at_its_transmission_gate`` and
       ``test_small_group_keeps_its_transmission_gate`` in
       ``tests/test_generator.py``. In the generator benchmark sg13g2_dfrbp_1
       falls into ten groups, none over four fingers a row, and gets no
       layout (see the benchmark table). Open: the CDLs of
       ``isopitch_tffr_1`` and ``isopitch_srmux_1`` fall into ten and eight
       groups, none over four fingers a row, and have no layout yet; they are
       laid out on the grid router in the issue that follows it (design notes
       of the slice generator, Results).
   * - DR-18
     - ordinary, limits
     - high
     - With one local result a basic cell, a latch core whose clock pair
       leaves two columns in opposite orders is INFEASIBLE at every width.
     - Up to four local results a group under exclusion cuts of the earlier
       ones and their mirror images. An order that does not route is
       excluded and the next one tried; 20 orders that do not route stop the
       build as UNKNOWN. Since the router revision a slice is built at the
       plan's width and the grid router has no trunks, so the channel's
       vertical-constraint cycle is gone with it.
     - ``test_cell_routes_only_with_its_second_local_result``,
       ``test_order_that_does_not_route_is_never_a_proof``,
       ``test_orders_past_their_count_stop_the_build`` and
       ``test_exhausted_limit_stops_the_build`` in
       ``tests/test_generator.py``.
   * - DR-19
     - ordinary
     - medium
     - The flanking gate contacts of an uncontacted series node stand inside
       the 0.52 um band of a free track, so the track is never free. Gate
       contacts and free tracks block horizontal Metal1 between the rows.
     - A free track takes the slots whose gate or diffusion columns fall in
       its band, and the area goals count it. Since the router revision the
       band is a Metal1 obstacle of the routing grid, and Metal1 runs in both
       directions wherever it keeps M1.b from other nets.
     - The free-track checks in ``tests/test_checker.py``, and
       ``isopitch_coldrv_2`` at 12 tracks, one of them the free track at the
       left edge (results in the design notes of the slice generator).
   * - DR-20
     - budgets
     - high
     - The first release at both corners is 660 characterisation runs,
       about 12.7 min on 2 cores, against a 12-minute line.
     - One five-load deck of the extracted toggle flip-flop is timed at the
       slow corner when the characteriser is built, and the runs a cell gets
       are set from it.
     - Open. One five-load clock deck of the extracted ``isopitch_tffr_1``
       at ss takes 27.4 s on one core (``make deck-timing`` at commit
       2d24b58), so the 3-minute line of a sequential slice holds about 13
       such decks. The
       run budget stays at 100 runs a corner for a sequential cell and 30 for
       a combinational one, above what each slice takes (13 to 49). The
       characterisation stage of ``.ci/run`` on a clean clone of commit
       99b05c9 took 18.7 min at 2 cores, the two flip-flops 7.9 and 7.7 min
       of it, so the later flip-flop bits would take it past its 22-minute
       line. On a clean clone of commit 0ad6755 the stage took 23.4 min,
       past that line (characterisation notes, Runs and times).
   * - DR-21
     - budgets
     - medium
     - The enable gate's 9.072 um2 allows 4 tracks at 3.84 um, but a
       two-input AND needs 6 tracks (11.06 um2).
     - A planned miss at the default height. The study weighs the 7-track
       height.
     - ``test_two_input_and_needs_five_tracks`` in ``tests/test_solver.py``
       measures it again with the grid router (UNKNOWN at 4 tracks, laid out
       at 5 tracks, 9.216 um2). The pending row of ``isopitch_enable_1``
       stays, and the study is open.

Review of the router revision
-----------------------------

The channel router crossed between the rows only at gates of a net's own, at
gaps and at row ends, and no flip-flop got a layout. The plan was revised to a
router on a grid of poly, Metal1 and Metal2 with candidates chosen by CP-SAT and
exact windows, slices built at the plan's width, and a new schedule. A third
review added DR-22 to DR-26. The router is described in the design notes of
the slice generator.

.. list-table:: Findings of the router revision
   :header-rows: 1
   :widths: 6 9 8 27 27 23

   * - ID
     - Kind
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - ordinary
     - high
     - Gap rows at the Metal1 pitch cannot contact both gates of a split
       slot, because their poly pads need Gat.b between them.
     - The grid's rows lie every 0.12 um, so the Metal2 levels and both
       gate-contact heights (1.68 and 2.16 um) are rows. A gate contact may
       stand at any row of its poly where the contact keeps Cnt.e from the
       Activ as placed, and two pads 0.48 um apart in one column are no
       conflict.
     - ``test_split_slot_contacts_both_gates_in_its_column`` and
       ``test_split_slot_builds_and_passes_the_checker`` in
       ``tests/test_router.py``; ``isopitch_hitlatch_1`` rebuilt by the grid
       router and signed off.
   * - DR-23
     - ordinary
     - high
     - Staggering alone opens no crossing between full-width fingers, and the
       channel router's failing pair (the inverter on s beside the slave
       stage) has no Metal1 crossing left.
     - Every element of the grid is tested against the fingers as placed,
       so contact sites and crossings are taken column by column. A
       diffusion contact stands anywhere over its Activ, not as a strap over
       the whole finger, so Metal1 can cross a diffusion row between
       contacts. The flip-flop CDLs at the compute sizes come with their
       layouts.
     - Closed. The failing pair is ``tests/cases/place_slave_pair.cdl``,
       laid out at 9 tracks and clean in the checker
       (``test_slave_stage_with_its_inverter_builds_and_passes_the_checker``
       in ``tests/test_placement.py``). Local results come with the fewest
       split slots first (``test_clocked_inverter_takes_its_least_split_count_first``,
       ``test_toggle_select_is_one_group_without_a_split_slot``). Both
       flip-flops, with their keepers, clocked feedback and inner stages at
       0.42 um, are laid out at 30 tracks and pass drc, abutment, lvs, pex,
       lef and original (commit 2a5b658, see the slice generator's design
       notes, Flip-flops). The grid tests are
       ``test_gate_contact_keeps_cnt_e_from_activ`` and
       ``test_grid_conflicts_follow_each_spacing`` in
       ``tests/test_router.py``.
   * - DR-24
     - limits
     - high
     - A step with an objective that ran out of its count was taken as a
       solution, and an objective that does not close spends its whole count.
     - No step has an objective. The choice among candidates is a decision
       problem whose search tries each net's shorter candidates first, and a
       window is a decision problem whose routes are then cut down to trees.
       A choice or window that runs out of its count gives nothing and is
       never taken as a route; the build stops as UNKNOWN when rounds,
       windows and orders run out.
     - ``test_exhausted_limit_stops_the_build`` and
       ``test_exhausted_local_limit_stops_the_build`` in
       ``tests/test_generator.py``;
       ``test_choice_takes_the_shorter_of_two_paths``,
       ``test_window_route_holds_no_loop``,
       ``test_window_routes_again_what_has_a_route`` and
       ``test_build_stops_with_the_nets_still_in_conflict`` in
       ``tests/test_router.py``.
   * - DR-25
     - limits
     - medium
     - INFEASIBLE over capped local results was called a proof, also in the
       notes (the toggle flip-flop at 18 and 19 slots, sg13g2_dfrbp_1 at 21
       and 22 tracks).
     - INFEASIBLE at a width is a proof only when no group's enumeration
       reached its count; otherwise the build stops as UNKNOWN and says so.
       The claims in the design notes of the slice generator are corrected.
     - ``test_capped_enumeration_is_unknown_not_a_proof`` and
       ``test_plan_width_too_small_is_infeasible`` in
       ``tests/test_router.py``. In ``make bench`` on commit e667210 every
       width one track under a kit width that the groups could not fill is
       reported as UNKNOWN, "no proof", since a group reached its count; the
       slice generator's design notes mark the older INFEASIBLE results of
       the flip-flops as capped and no proof.
   * - DR-26
     - budgets
     - high
     - At the measured rate the four flip-flop bits of the cell list need
       about 30 min of characterisation against a 20-minute line.
     - Cheaper constraint searches, 3 min at both corners for a sequential
       slice and 1 min for a combinational one, and the schedule re-divided.
     - Open. The slow corner starts its searches from the typical tables,
       and a search closes at 20 % of its figure. Measured at 2 cores, the
       driver takes 59 s and the latch 117 s at both corners in the
       characterisation stage of a clean clone of commit 99b05c9, within
       their lines, and ``isopitch_tffr_1`` and ``isopitch_srmux_1`` take 473
       and 463 s against 3 min each (characterisation notes, Runs and times).

