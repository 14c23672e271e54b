# Characterisation

The Liberty views are made by `isopitch.characterise` from the netlists that
`signoff extract` writes, so that the tables and the sign-off's own
re-simulation read the same devices and wiring capacitance. Each deck holds
many instances of one cell, each with its own supply and sources, and runs in
its own folder under `build/char/CORNER/CELL/` with one ngspice thread. `JOBS`
decks run at once. The corner header selects the kit's model sections from the
locked corner table (`mos_tt` or `mos_ss`, and `res`, `cap` and `hbt` at `typ`
or `wcs`).

## Tables and thresholds

| item | value |
|---|---|
| input transition (20 to 80 %) | 0.02, 0.08, 0.25, 0.6, 1.5 ns |
| output load | 0.001, 0.006, 0.02, 0.06, 0.2 pF |
| delay threshold | 50 % of VDD, input and output |
| transition thresholds | 20 and 80 %, `slew_derate_from_library` 1 |
| input edge | linear ramp from rail to rail, 1/0.6 times the transition |
| constraint tables | 2 by 2 at 0.02 and 0.6 ns (constrained and related pin transition) |
| pulse width table | 0.02 and 0.6 ns of the pin's own transition |

The Liberty header states the thresholds and the input ramp. The sign-off
re-simulates with the same thresholds and its default straight ramp.

## Arcs

- Combinational arcs are measured in every state of the other inputs that lets
  the pin move the output, and each table entry is the slowest of them. All
  five loads of one input transition are instances of one deck, and the input
  rises and falls once.
- A three-state enable arc starts with the output pulled to the other rail
  through 1 mS, which is let go 0.5 ns before the enabling edge. A first
  version that drove the output there through the cell itself came out up to
  15 % slower than the sign-off's runs at the enable arcs, because the inner
  stack nodes start elsewhere.
- A three-state disable arc holds the output at mid-rail with a source and
  times the enabling pin's 50 % point to the moment the driver's current falls
  to 10 % of its value. The figure does not depend on the load, and the
  transition table repeats it, as the kit's own Liberty does. `cell_rise` is the
  0 to Z edge and `cell_fall` the 1 to Z edge.
- The latch has its D to Q arc with GATE held high, and its GATE to Q arc
  (`rising_edge`) with Q at the other level before GATE opens.
- A flip-flop's decks are written by `isopitch/flop.py` (Flip-flops, below).

## Energy, capacitance and leakage

- Internal energy is the charge drawn from the instance's own supply over the
  edge's window times VDD, less the quiescent current just before the edge over
  the same window, and less C times VDD squared of the load on a rising output.
- Input pins carry internal energy in the states where they move no output: D
  with GATE low and GATE with D equal to Q in the latch, and A with the driver
  off.
- Pin capacitance is the charge from the pin's source over the swing, at 0.08 ns,
  the greatest over the states of the other inputs. The three-state output's
  capacitance is taken the same way from a source on the output with the driver
  off.
- Leakage is a DC operating point in the three states that `cells/liberty.toml`
  lists, with the stored level of the latch set by `.nodeset` on Q. On the
  first, 12-transistor drawing of the latch a transient measured 1 ns after the
  state was set gave 1.47 nW in the hold state against 0.17 nW at the operating
  point, because the stack nodes were still charging.

## Setup, hold and pulse width

The data edge is moved against the closing edge of GATE (for a flip-flop, the
rising clock edge), and a bisection for each table entry finds the offset at
which the cell stops working. For setup the new data must be stored, and the
output must settle within 10 % of its new rail. For hold the old data must
stay, and the output must settle at its old rail without moving half its swing
on the way, which is the sign-off's own criterion. With the final level alone
the hold search gave the mirror of the setup time, and the sign-off found the
output moving 51 % of its swing there. The minimum pulse width is the greater
of the widths that store a 1 and a 0.

A search first simulates both ends of its bracket. Where the threshold lies
outside, the bracket moves by twice its width, within the search range, and a
search that passes at the floor or fails at the ceiling stops the run. It then
halves the bracket until it is no wider than 10 % of its passing end, or 1 ps.
The table holds the passing end. The sign-off requires the cell to work 5 %
past the figure and to be disturbed 30 % short of it, and a threshold within
10 % below the figure meets both. The entry at the smallest transitions of a
table is searched over the whole range; the other entries start from a bracket
of 30 % (at least 30 ps) either side of it. Each search step runs all open
points in two decks, sorted so that decks of similar length run together.

| limit | value |
|---|---|
| search range | -1.0 to 1.0 ns (setup, hold, recovery, removal), 0 to 1.5 ns (pulse width) |
| closed bracket | 10 % of its passing end, at least 1 ps |
| first bracket of a seeded entry | 30 % of the seed, at least 30 ps, either side |
| verdict | 1 ns after the last edge |
| settled output | within 10 % of the rail |
| standing output | moves less than 50 % of the swing |
| runs | at most 100 a corner for a sequential cell, 30 for a combinational one |

The setup time of the latch must not depend on the load of Q, because the
Liberty states one figure a pair of transitions. The first drawing of the latch
drove Q from the inverter inside the loop, and its setup time grew from 69 ps
at 1 fF to 510 ps at 0.2 pF (tt, 20 ps edges, with the 1 ps search of commit
a0a3d08). With the loop inverter and the output inverter apart it moves from 92
to 87 ps over the same loads, and the Liberty states the figure at 1 fF.

## Flip-flops

`isopitch/flop.py` characterises a cell whose `cells/liberty.toml` entry has a
`flop` with `clocked_on`, `next_state` and, where it has one, a `clear` of one
pin at one level. Every instance starts with the clear held (or, without one,
with a clock pulse that stores a known level), and is brought to the state it
needs by edges of 20 ps, 0.3 ns apart, before the measured edge.

- Clock to output: from a stored 1, the clock stores 0 and then 1; with a
  clear, the clear acts once with the clock low and, after a third clock edge,
  once with the clock high. The clear arcs (`clear` on Q, `preset` on Q_N)
  take the slower of the two. Each measured edge is followed by 1 ns, the
  input ramp and 20 ns a pF of the deck's largest load before the next edge:
  the outputs of the slices come within 2 % of the rail 2.5 ns after their
  50 % point at 0.2 pF (slow corner). So the loads are split into two decks a
  transition, up to 0.02 pF and the two larger ones. The energy of an edge is
  shared equally among the outputs it moves.
- Setup and hold of each data pin are searched in each state where the pin
  decides the next state, one for each level that the cell then stores, and
  each entry is the greater. So a select pin has a search for storing either
  level, as the sign-off's check asks, and so has the toggle input. A setup
  search starts where the output then moves, a hold search where it stands.
- Recovery lets the clear go ahead of the clock edge, which must then store a
  1; removal lets it go after the edge, which must not store.
- Pulse widths: a high clock pulse must store a new level, a low one between
  two rising edges must let the second store one, and an active pulse on the
  clear must clear a stored 1.
- Each input's capacitance and internal energy are taken where it moves no
  output: the clock storing what is stored, once with each stored level, and
  the other pins with the clock low. Leakage is read at the end of the pins
  deck, 3 ns after the last edge of its state, in the three states that
  `cells/liberty.toml` lists.

The functions are tested on ideal flip-flops that stand in for ngspice in
`tests/test_flop.py`: one that stores a data edge by given setup, hold,
recovery, removal and pulse widths, and one whose outputs ramp a given time
after each clock and clear edge.

As a second reference, the flip-flop code was run once, outside CI, on the
kit's sg13g2_dfrbp_1 as `signoff extract` writes it (tt, `next_state` D,
`clear` !RESET_B; 47 runs, 234 CPU-seconds). Its tables were read beside the
kit's own typical Liberty at 0.08 ns and 6 fF and at 0.6 ns and 60 fF (delays)
and at 0.02 and 0.6 ns (constraints):

| figure | ours against the kit's Liberty |
|---|---|
| CLK to Q and Q_N, delay | 0.85 to 0.98 |
| CLK to Q, transition | 0.93 to 0.99 |
| RESET_B to Q (clear) and Q_N (preset) | 0.92 and 0.95 |
| setup of D | 0.97 to 1.16 |
| recovery and removal of RESET_B | 0.98 to 1.11 |
| hold of D | -102 to -208 ps against -32 to -144 ps |

The hold times are 45 to 86 ps more negative than the kit's. Ours count a hold
as met while the output moves less than half its swing, the sign-off's
criterion. The kit's figures are stricter, and its Liberty does not say how
they were taken.

## Runs and times

Runs a corner, and wall times of `make lib JOBS=2` pinned to 2 cores with
`taskset`, with the characteriser of commit 00fa5a0, as the Makefile prints them:

| cell | kind | runs | budget |
|---|---|---|---|
| `isopitch_coldrv_2` | combinational, three-state | 13 | 30 |
| `isopitch_hitlatch_1` | sequential | 44 | 100 |

The latch's runs are 5 decks of D to Q, 5 of GATE to Q, 32 search decks (16
steps of two decks) and one deck each for the pins and the leakage. Both
corners took 84 s (tt) and 96 s (ss), 3.0 min in all. On commit a0a3d08, with a
3 by 3 table searched to 1 ps over the whole range at every entry, the same
two slices took 271 and 272 s, and the characterisation stage of `.ci/run` on
four clean clones took 558 to 703 s. On a clean clone of commit aa4b993,
pinned to 2 cores, the stage took 206 s (115 s tt, 87 s ss). On a clean clone
of commit 087b5a7, with the slices of the grid router and the latch's 1.12 um
output PMOS, it took 192 s (101 s tt, 88 s ss). On a clean clone of commit
5b4f1e4, with the slices of the placement for routing, it took 243 s (114 s tt,
124 s ss).

The flip-flop slices are laid out now, but they are not characterised yet, so
they have no time of their own here (`part:deck-timing` in `signoff/pending`). Runs of the
characteriser on their hand-written CDL, with no wiring, gave 50 runs a corner
for `isopitch_tffr_1` and 42 at tt for `isopitch_srmux_1`. One run of both at
ss, pinned to 2 cores with `JOBS=2` beside generator jobs on other cores, took
443 s (51 and 41 runs); 586 of its 748 CPU-seconds went to the constraint
searches. That is 7.4 min at the slow corner alone, before the wiring of an
extracted netlist, beside 1.6 min for the two slices that are built. Their
typical corner was not timed alone, but with it and the wiring the first
release is likely to pass the 12-minute line (an estimate, not a run), so the
searches should get shorter again before the flip-flops have layouts.

`signoff run signoff/isopitch.toml` on the tree of commit d1f2b04 passes
liberty (48 items), logic (9) and arcs (108) at both corners, and rebuilt compares the committed
Liberty and Verilog with the ones just built. The sign-off does not simulate
three_state_disable arcs, and it compares no capacitance of a three-state
output. Both figures are checked against second simulations in
`tests/test_characterise.py`.
