# Characterisation

The Liberty views are made by `isopitch.library` from the netlists that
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
- A three-state enable arc starts from an operating point with the output
  held at the other rail through 1 mS, which lets go 0.5 ns before the
  enabling edge, so that the inner stack nodes start as in a driver that has
  stood disabled on a bus. A first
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
- A flip-flop's decks are written by `isopitch/characterise/flop.py` (Flip-flops, below).

## Energy, capacitance and leakage

- Internal energy is the charge drawn from the instance's own supply over the
  edge's window times VDD, less the quiescent current just before the edge over
  the same window, and less C times VDD squared of the load on a rising output.
- Input pins carry internal energy in the states where they move no output: D
  with GATE low and GATE with D equal to Q in the latch, and A with the driver
  off.
- Pin capacitance is the charge from the pin's source over the swing, at 0.08 ns,
  the greatest over the states of the other inputs, and in the latch, where
  GATE is low before the pin moves, over each stored level. The three-state output's
  capacitance is taken the same way from a source on the output with the driver
  off.
- Leakage is a DC operating point in the three states that `cells/liberty.toml`
  lists, with the stored level of the latch set by `.nodeset` on Q. It is the
  power of every source, the inputs' as well as the supply's, since the sign-off
  counts them all. On the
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
halves the bracket until it is no wider than 20 % of its passing end, or 1 ps.
The table holds the passing end. The sign-off requires the cell to work 5 %
past the figure and to be disturbed 30 % short of it. A threshold within 20 %
below the figure meets both and leaves 10 % of the figure between the
bracket's failing end and the disturbed point. At the typical corner the entry
at the smallest transitions of a table starts from a first bracket of its kind
(below), and the other entries start from a bracket of 30 % (at least 30 ps)
either side of it. At the slow corner every entry starts from such a bracket
around the typical entry times the mean ratio of the slow to the typical delays
of the cell at the smallest transition and load, which the same run has just
measured. Each search step runs all open points in two decks, sorted so that
decks of similar length run together.

| limit | value |
|---|---|
| search range | -1.0 to 1.0 ns (setup, hold, recovery, removal), 0 to 1.5 ns (pulse width) |
| first bracket | 0 to 0.5 ns (setup, pulse width), -0.5 to 0 ns (hold), -0.25 to 0.25 ns (recovery, removal) |
| closed bracket | 20 % of its passing end, at least 1 ps |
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

`isopitch/characterise/flop.py` characterises a cell whose `cells/liberty.toml` entry has a
`flop` with `clocked_on`, `next_state` and, where it has one, a `clear` of one
pin at one level. Every instance starts with the clear held (or, without one,
with a clock pulse that stores a known level), and is brought to the state it
needs by edges of 20 ps, 0.3 ns apart. A data edge that is to be stored comes
0.6 ns ahead of its clock edge, since the toggle input's setup time at the slow
corner is over 0.4 ns.

- Clock to output: from a stored 1, the clock stores 0 and then 1. With a
  clear, the clear then acts on a stored 1 in every state of the clock and the
  data pins, and the clear arcs (`clear` on Q, `preset` on Q_N) take the
  slowest. In `isopitch_tffr_1` the slowest state is CLK high with T low at the
  small transitions and CLK low with T low at the large ones, and the states
  differ by up to 25 %. Each measured edge is followed by 1 ns, the input ramp
  and 20 ns a pF of the deck's largest load before the next edge, because the
  outputs of the slices come within 2 % of the rail 2.5 ns after their 50 %
  point at 0.2 pF (slow corner). So the loads are split into three decks a
  transition: up to 0.02 pF, 0.06 pF and 0.2 pF. The quiet current before a
  measured edge is read 1.5 ns after the later of two points, the end of the
  last edge of any input and the settling of the outputs of the measured edge
  before it. The measured ramp starts 0.3 ns after the reading, whatever its
  transition.
  At the slow corner the readout bit draws 20 nA 1.5 ns after a P edge and 4 nA
  8 ns after it (its energy bench, `benches/srmux_energy.sp`, with the supply
  current read at those points). The energy of an edge is shared equally among the
  outputs it moves.
- Setup and hold of each data pin are searched in each state where the pin
  decides the next state, one for each level that the cell then stores, and
  each entry is the greater. So a select pin has a search for storing either
  level, as the sign-off's check asks, and so has the toggle input. A setup
  search starts where the output then moves, a hold search where it stands.
- Recovery lets the clear go ahead of the clock edge, which must then store a
  1; removal lets it go after the edge, which must not store.
- Pulse widths: a high clock pulse must store a new level, and a low one
  between two rising edges must let the second store one. Each is searched for
  storing a 1 and a 0, and the greater counts, because the sign-off found the
  readout bit's high pulse at ss too short for storing a 0 when only storing a 1
  had been searched. An active pulse on the clear must clear a stored 1.
- Each input's capacitance and internal energy are taken where it moves no
  output. The clock stores what is stored, once with each stored level, and the
  greater counts. A data pin's energy is read once with the clock low, where it
  decides the next state and the open master follows it, and once with the
  clock high, where the master holds, and the table holds the mean of the two.
  The clear is moved with the clock low. The capacitance is the greatest over
  these states and a wider set at 0.08 ns alone: a data pin in every state of
  the other data pins and the stored level in which it decides the next state,
  with the clock low, and with the clock high over a stored level that the
  clock edge keeps; the clear with the data pins at every level. In the readout
  bit the mux node moves with LOAD when P is low and SI high, and against it,
  which draws more charge, when P is high and SI low. The instances share two
  decks.
- A data pin's energy with the open master is 27 fJ for a rise and a fall in
  the readout bit, and well under 1 fJ with the master closed. The mean stands
  for a pin that moves as often in either clock phase. The greatest alone was
  tried first, and the sign-off found the readout bit's SI at ss 1.5 times above
  the highest of its own states (26.7 against 17.5 fJ), although an
  integration of the same state in our deck over the whole current pulse gives
  26.7 fJ there. The mean lies within the sign-off's range at both corners.
- Leakage: a transient sets each of the three states that `cells/liberty.toml`
  lists and saves every node's last value. An operating point then starts from
  those values by `.nodeset` on every node of the instance, and the leakage is
  the power of every source. A reading 3 ns after the last edge of a
  transient, as in the first version, gave 1.3 to 5.5 nW in five of the six
  states at tt where the operating point gives 0.3 to 0.4 nW, because the
  internal nodes are still charging. A plain operating point with `.nodeset` on the outputs
  alone settled one of the toggle flip-flop's states at the other stored level.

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

Runs a corner and wall times of `make lib JOBS=2`, pinned to 2 cores with
`taskset` beside other jobs on the other cores, on the tree of this change (the
characteriser of the flip-flop views), as `isopitch.library` prints them:

| cell | kind | runs tt | tt | runs ss | ss | both corners | line |
|---|---|---|---|---|---|---|---|
| `isopitch_coldrv_2` | combinational, three-state | 13 | 25 s | 13 | 31 s | 56 s | 1 min |
| `isopitch_hitlatch_1` | sequential | 37 | 53 s | 22 | 49 s | 102 s | 3 min |
| `isopitch_tffr_1` | sequential | 49 | 180 s | 31 | 241 s | 421 s | 3 min |
| `isopitch_srmux_1` | sequential | 41 | 205 s | 31 | 326 s | 531 s | 3 min |

On a clean clone of commit 99b05c9, pinned to 2 cores by `.ci/run` while
`make comparison` ran on four other cores, the characterisation stage took
1120 s (575 s tt, 538 s ss). Both corners of the driver took 59 s, the latch
117 s, `isopitch_tffr_1` 473 s and `isopitch_srmux_1` 463 s, with the runs of
the table above.

The budget is 100 runs a corner for a sequential cell and 30 for a
combinational one. The stage took 465 s at tt and 647 s at ss, 18.5 min in all,
within the 22-minute line of the whole stage, and the driver and the latch met
their lines. In the clean-clone runs of commits af4c0cf, 0ad6755 and 987b7bb
the stage took 1330, 1406 and 1533 s (616 s tt and 783 s ss in the second,
728 s tt and 795 s ss in the third), past its line, and the driver took 79, 68
and 79 s at both corners, past its 1-minute line. Neither
flip-flop meets the 3-minute line of a sequential slice (`signoff/pending`). The
ripple and LFSR bits of the cell list, whose netlists are of the same size,
would add about 16 min (an estimate from these times, not a run).

One five-load deck of the extracted `isopitch_tffr_1` at ss (the clock and
clear edges at 0.08 ns, all five loads in one deck, 66.9 ns long) took 27.4 s
on one core (`make deck-timing` at commit 2d24b58). The 3-minute line of a
sequential slice holds 360 CPU-seconds at both corners, so about 13 decks of
that size. The toggle
flip-flop spends about two thirds of its time in the constraint searches and a
fifth in the clock decks. At ss the searches of `isopitch_tffr_1` took about 170 s, and its
first step alone, with both ends of all 50 searches, took 79 s.

Before this change the latch took 44 runs at each corner, and the flip-flops
had never been characterised from their layouts. The slow corner's start from
the typical tables halves the latch's runs there (22). On the flip-flops'
schematic netlists, with the older characteriser, the slow corner alone took
443 s for both. With the first version of this characteriser, before the clear
states, the clock pulse storing either level and the data pins' energy at both
clock levels, `isopitch_tffr_1` took 161 s at tt and 196 s at ss.

The toggle input's setup and hold are searched for both stored levels. The
sign-off checks a select pin storing either level, and the two levels differ by
up to a factor of 2 in `isopitch_tffr_1` (0.35 against 0.69 ns for a rising T at
0.6 ns transitions, tt, in a trial run of this change that recorded each
search), so the table of either level alone would fail the other. No search
was cut.

`signoff run signoff/isopitch.toml` in `.ci/run` on a clean clone of commit
99b05c9 passes liberty (70 items), logic (21) and arcs (240) at both corners,
both flip-flops included, and rebuilt compares the committed Liberty and
Verilog with the ones just built. The sign-off does not simulate
three_state_disable arcs, and it compares no capacitance of a three-state
output. Both figures are checked against second simulations in
`tests/test_characterise.py`. It checks constraints at one grid point, and
energy and leakage within a factor of 1.35. So `tests/test_flop_benches.py`
checks `isopitch_tffr_1` at tt with own benches in `benches/`: the setup and
hold of T at the 0.6 ns entry (works at the figure from both stored levels,
fails 20 % short of it from one), the energy of a toggle at 0.25 ns and
0.06 pF within a factor of 1.15, and the leakage of its three states after a
2 us transient within 1.1. The same file runs the characteriser's setup search
of T at one entry and checks its figure with the constraint bench. The
deliberate bug `tests/faults/setup_on_falling_edge.patch`, which times the data
edge against a falling clock edge, makes that test fail, and the sign-off's
faults check runs it.

The sign-off compares pin capacitance within a factor of 1.35 only and one
grid point of each enable table. `tests/test_cell_benches.py` runs four more
benches of `benches/` at both corners. Three read the charge from the pin's
source over a 0.08 ns ramp and 0.3 ns after it in the state that draws the
most: LOAD of `isopitch_srmux_1` with CLK low, P high and SI low, RESET_B of
`isopitch_tffr_1` with CLK low, T high and Q low, and GATE of
`isopitch_hitlatch_1` opening with D high over a stored 0. Each must be within
5 % of the Liberty's rise and fall capacitance (GATE: rise). The fourth holds Z
of `isopitch_coldrv_2` at the other rail through 1 kohm from the operating
point, lets go 0.5 ns before TE_B falls, and checks the enable table's delays
and transitions at 1.5 ns with 0.001 and 0.006 pF and at 0.6 ns with 0.001 pF
within 5 % or 2 ps.
The sign-off's own enable deck lets Z go 0.54 ns before TE_B falls, after a
1.5 ns pull to the other rail that follows the driver driving Z to the level
that it enables, until 2 ns. At ss, 0.6 ns and 1 fF it reads 90.25 ps against
the table's 96.02 ps (signoff run on the views of commit 61ae714). That item
stays in the pending list, and this bench stands in. The sign-off marks its
bends at 0.6 and 1.5 ns passed, though they are further off (pending list).
