# isopitch

isopitch generates pitch-matched slices for IHP SG13G2 counter columns. A
hand-written transistor netlist (CDL) is split into channel-connected groups,
each group is ordered in its own slots, and one global CP-SAT decision problem
orders the groups along a one-row slice at the width that the column plan gives
it, a whole number of 0.48 um tracks. A router wires the placed slice on a grid
of poly, Metal1 and Metal2: candidate routes from negotiated shortest paths,
one CP-SAT choice among them, and exact CP-SAT windows where the choice fails.
The slice is drawn with klayout.db from the kit's own rule values and shipped
with its LEF, Liberty and Verilog views. Slices keep free the Metal1 tracks that
the column plan gives to column nets, so they tile into a column of exactly the
pixel pitch.

## Fresh machine

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && make
make check
```

The first command builds the default library into `build/`: GDS and
constraint files in `build/gds`, abstracts in `build/lef`, extracted netlists
in `build/extracted`, Liberty at both corners in `build/lib` and Verilog models
in `build/verilog`. The second runs the tests, the independent layout checker,
a repeat build that must give the same GDS bytes, and the sign-off. `.ci/run`
runs both.

A slice is built at its `tracks` in `cells/plan.toml`, and a cell outside the
plan at a width given on the command line:

```
.venv/bin/python -m isopitch.build CELL --cdl F --plan cells/plan.toml --out DIR [--tracks N]
```

A width that is too small fails with a message to widen the plan, and a width
where no layout was found within the counts fails as UNKNOWN with the nets still
in conflict. `make narrow` tries each width below the plan's (below `--tracks`
for a cell outside the plan) and reports the status of each; the plan is
narrowed only to a width that was laid out.

`make bench` runs the generator on the kit's own netlists at their kit width
and one track less (and sg13g2_dfrbpq_1 also at the pitch), and routes the
kit's own placement of sg13g2_dfrbp_1, with the checker and the kit's DRC and
LVS on every layout, and writes `build/bench/report.md`. The run on commit
e667210 took 20 minutes with 3 builds at once. It is not part of CI. The kit
netlists and placements are benchmark inputs only, and no layout made from them
enters the library.

The machine must have the kit under `$PDK_ROOT/ihp-sg13g2`, and ngspice,
Icarus Verilog, Yosys and the sign-off command `signoff` on the PATH. The
project needs them and does not ship them. Only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which the check prints.

## Defaults

| parameter | value |
|---|---|
| pitch | 30 tracks (14.40 um) |
| height | 8 tracks (3.84 um), site `IsopitchSite` of 0.48 by 3.84 um |
| rails | Metal2, 0.61 um, centred on the row edges |
| taps | ntap and ptap under every rail of every slice |
| feedthroughs | 1 free Metal1 track per basic cell |

These are the plan's provisional values; the basic-cell study that confirms or
replaces them is not built yet.

## Cells

| cell | function | ports | tracks | area (um2) | goal (um2) |
|---|---|---|---|---|---|
| `isopitch_coldrv_2` | tri-state column driver, Z follows A while TE_B is low | A TE_B Z VDD VSS | 12 | 22.118 | 18.144 |
| `isopitch_hitlatch_1` | hit latch, Q follows D while GATE is high | D GATE Q VDD VSS | 11 | 20.275 | 30.8448 |
| `isopitch_tffr_1` | toggle flip-flop with active-low reset, Q toggles on the rising CLK edge while T is high | CLK T RESET_B Q Q_N VDD VSS | 30 | 55.296 | 67.1328 |
| `isopitch_srmux_1` | readout bit, a D flip-flop on the rising CLK edge whose D is P while LOAD is high, else SI | CLK LOAD P SI Q VDD VSS | 27 | 49.766 | 70.7616 |
| `isopitch_fill_1` | fill, no devices | VDD VSS | 1 | 1.843 | |
| `isopitch_fill_2` | fill, no devices | VDD VSS | 2 | 3.686 | |
| `isopitch_fill_4` | fill, no devices | VDD VSS | 4 | 7.373 | |

Areas are from `signoff run signoff/isopitch.toml` on the build of this tree.
The column driver misses its goal; see `signoff/pending`.

The two flip-flops have their LEF, Liberty at both corners and Verilog, like
the other slices. `isopitch_srmux_1` stands in the readout row of the column
plan. `isopitch_tffr_1` does not route at 30 tracks with the four
column-net tracks kept free, so it is built at the pitch outside the plan and
the counter row is missing (`doc/generator.md`, Flip-flops).

## Views

| view | committed | rebuilt by |
|---|---|---|
| LEF | `lef/CELL.lef` | `make lef` |
| Liberty, tt, 1.20 V, 25 C | `lib/isopitch_typ_1p20V_25C.lib` | `make lib` |
| Liberty, ss, 1.20 V, 125 C | `lib/isopitch_slow_1p20V_125C.lib` | `make lib` |
| Verilog with specify delays | `cells/CELL.v` | `make models`, from the committed typical Liberty |

`make views` copies the rebuilt views over the committed ones. The sign-off
compares each committed view with the one just built. The characteriser runs
ngspice on the netlists that `signoff extract` writes, one thread a run and
`JOBS` runs at once; `doc/characterisation.md` gives its method, run counts and
times. `make deck-timing` times one five-load clock deck of the toggle
flip-flop at ss, from which the run counts are judged.
`make comparison` characterises the kit cells of `benches/kit_cells.toml` the same
way and writes `doc/comparison.md`. The toggle flip-flop is set beside
sg13g2_dfrbp_1 with sg13g2_xor2_1 and beside sg13g2_dfrbp_1 alone, the readout
bit beside sg13g2_dfrbp_1 with sg13g2_mux2_1, and both beside sg13g2_dfrbpq_1.
It reads our committed Liberty. For a trial on other libraries, run
`.venv/bin/python -m isopitch.comparison --lib tt=PATH --lib ss=PATH --out FILE`,
with `--lib` repeated for each library of a corner. It is not part of CI.

## Layout

| folder | contents |
|---|---|
| `isopitch/generate/` | the slice generator: rule table, frame, netlist reader, groups, local results, global order, router, drawing |
| `isopitch/check/` | the independent checker and its GDS reader |
| `isopitch/characterise/` | ngspice decks, the characteriser of combinational, three-state, latch and flip-flop cells, and the tables they share |
| `isopitch/views/` | LEF, Liberty and Verilog writers |
| `isopitch/` | column plan, build command, Liberty command (`library.py`), kit comparison, benchmark, kit placement reader |
| `cells/` | CDL, generated Verilog, the Liberty functions (`liberty.toml`) and the column plan (`plan.toml`) |
| `lef/`, `lib/` | committed abstracts and Liberty, equal to what `make lef` and `make lib` rebuild |
| `benches/` | function entries of the kit cells that the comparison characterises, and own ngspice benches of the second simulations |
| `signoff/` | sign-off configuration, the locked limits, the open items, and the benchmark's own configuration (`bench.toml`, DRC and LVS only) |
| `doc/` | design notes (`generator.md`, `characterisation.md`), the kit comparison and the design-review table |
| `tests/` | pytest tests, `cases/`, `fixtures/`, `faults/` |
