# lustick

lustick draws dynamic current-mode logic cells for IHP SG13G2. Each cell is an Hdl21 netlist plus a stick diagram.
The stick compiler takes every dimension from rule values parsed out of the kit's own KLayout DRC deck, places the
device columns as tightly as those rules allow, routes each net on the track that the stick diagram gives it, and
writes GDS and LEF. The circuits are the DyCML and H-DyCML gates of "Hybrid Dynamic Current Mode Logic (H-DyCML)
with complementary pass-transistor logic".

## 1. Set-up

Two commands build and check everything, run from the repository root.

| command | does |
| --- | --- |
| `make` | checks the rule table against the kit deck, then builds every view of every cell: schematic SPICE, GDS, LEF, the site LEF and the committed copies in `lef/` |
| `make test` | runs the unit tests, characterises the cells (Liberty in `build/lib/`, Verilog in `build/verilog/`), places and routes the chain block, checks its levels, then runs `signoff run signoff/lustick.toml`, the tests of `tests/extracted`, the block's OpenSTA period and the bench's agreement with it (section 7) |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`; `make` and `.ci/run` stop when it is unset. The block's platform takes OpenRCX's rule file and the GDS layer map of OpenROAD-flow-scripts' ihp-sg13g2 platform from `$FLOW_HOME`, which `.ci/run` sets to `/opt/orfs/flow` when it is unset. `openroad`, `sta` and `ngspice` must be on `PATH`. `make` checks
the rule table against the deck under the `PDK_ROOT` it is given, again whenever that folder or its deck changes, and
stops when the deck is missing. `make` also
expects two Python environments, which `.ci/run` creates on a clean clone and which can be made by hand:

```
python3 -m venv .venv          && .venv/bin/pip install -r requirements.txt
python3.11 -m venv .venv-hdl21 && .venv-hdl21/bin/pip install -r requirements-hdl21.txt
```

`.venv` holds lustick's own Python (`klayout` from PyPI, `gdstk`, `pytest`, and `matplotlib` for the datasheet's
plots) and needs Python 3.11 or newer.
`.venv-hdl21` holds Hdl21 and ihp-hdl21 7.0.0, kept apart because Hdl21 pins its own dependencies. ihp-hdl21
7.0.0 installs only on Python 3.10, 3.11 or 3.12, so where `python3` is 3.13 the Hdl21 venv is made with
`python3.12`, `python3.11` or `python3.10`. `.ci/run` takes `python3` when it is one of these and otherwise the
first of the three on `PATH`, and stops with a message that names the need when there is none. When `klayout.db` does not import, the GDS is
written through `gdstk` and the LEF writer needs neither, so `python -m lustick.compile` still serves.

The three commands below are what the Makefile runs for each cell.

| command | does |
| --- | --- |
| `python -m lustick.netlist cells/NAME/NAME.py -o build/netlist/NAME.spice` | runs the Hdl21 source in `.venv-hdl21` (or `$LUSTICK_HDL21_PYTHON`) and writes the LVS schematic |
| `python -m lustick.rules check rules/sg13g2.json` | compares every value, key and source line of the table with the deck; exits 1 on a difference |
| `python -m lustick.rules write -o rules/sg13g2.json` | regenerates the table from the deck (`make rules`) |
| `python -m lustick.compile STK SPICE --gds G [--lef L] [--gaps T] [--access P] [--rules R] [--writer auto\|klayout\|gdstk]` | draws the cell |

The compiler writes its GDS, LEF, gap record and access record as one set. A compile that fails removes them all,
so that no output of an earlier run survives it. Each output must have its own file name, differ from the stick
file, the netlist and the rule table (compared as files, so `./x` and a symlink to `x` count as `x`), and not be a
folder. A refusal of that kind, or of an unknown `--writer` or of `--writer klayout` where `klayout.db` does not
import, exits 2 with one line that names the option, the path and the reason, and removes the earlier outputs that
were named, never an input. Each gap record line gives the
rule that placed a column, the rule value, the distance drawn, and `min` where the two are equal. The access record
(`build/access/NAME.txt`) lists every signal pin's Via1 access points and every horizontal Metal2 run that remains,
with its net and reason.

The compiler runs in stages, each a function over the cell's shapes in a module of its own: the template
(`lustick/template.py`) frames every row cell with its rails, NWell and pSD, routing (`lustick/route.py`) draws the
tracks and joins the terminals, `lustick/notch.py` and `lustick/area.py` close same-net notches and grow short metal
to its area rule, and `lustick/place.py` sets each column's x. All of them read the rule names from the layer tables
in `lustick/tables.py`, so a further track layer is added there.

Every signal pin must offer at least two access points. A point is a Via1 on a Metal2 routing track
(x = 0.24 + k x 0.48 um, at a Metal1 track or half-track in y) whose Metal1 enclosure lies inside the pin and whose
Metal2, run up or down the track to the cell edge, keeps M2.b from the cell's own Metal2. A cell with a pin of fewer
points is refused, naming the pin. Pin Metal1 is drawn 0.21 um wide so that a Via1 lands on it, and a column that
holds a pin strip or in-cell Metal2 is placed on a Metal2 track. The LEF gives each input its `ANTENNAGATEAREA` and
each output its `ANTENNADIFFAREA`, measured on the drawn gate and diffusion shapes.

A rule table is refused when a value is missing, not a number, zero or negative, or not a whole number of nm. The
compiler also refuses, naming the stick file, line, device and rule with both values, a finger narrower than
Cnt.a + 2 x Cnt.c (0.30 um), an N finger wider than the row (0.72 um), a P finger wider than the row over an N
device, a P finger wider than the tall limit (1.07 um, the P row's top down to NW.c above the NWell edge), a gate
shorter than Gat.a (0.13 um), a width or length off the 5 nm grid, and `m` other than 1 (fingers are given as `ng`).

## 2. Sign-off

The project needs the `signoff` command, which judges what lustick builds: DRC and LVS in the kit's decks,
extraction, LEF, abutment, originality, the Verilog and Liberty models against fresh ngspice runs, and the
specification rows. The last line of its
output decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending
list, `signoff/pending`, which holds every row, cell and fault of the specification not built yet, each with its
reason. No release is cut while that list holds a row. `signoff/lustick.limits.toml` is the locked specification
and is never edited here.

## 3. Cells

The cells built so far are listed below.

| cell | what | state |
| --- | --- | --- |
| `lustick_tap` | n+ tie of the NWell to VDD, p+ tie of the substrate to VSS, 0.96 x 3.36 um, with a pSD strip along its VDD edge so that staggered taps in neighbouring rows meet edge to edge | drawn, clean in DRC and LVS |
| `lustick_fill_1`, `lustick_fill_2`, `lustick_fill_4` | rails, NWell and pSD across a gap of one, two or four sites, 0.48, 0.96 and 1.92 x 3.36 um | drawn, clean in LVS and LEF, and in the routed block; signoff's DRC places each between two buffers, whose far ends then lie more than 20 um from a tap (LU.a, LU.b), as listed in `signoff/pending` |
| `lustick_dycml_buf_1` | DyCML buffer with a completion output `CLKO` sensed from Y and Y_N and gated by CLK, 32.16 x 3.36 um (108.1 um2) | drawn, clean in DRC and LVS; characterised at four corners (logic, liberty and arcs pass); benches run after extraction, rows open as listed in `signoff/pending` |

Every row cell is 3.36 um high on the 0.48 um `lustick_site`, with Metal1 rails centred on its top and bottom edges
and NWell and pSD edges at the same height in every logic cell. Near each side an edge band of 0.11 um holds only
the rails, NWell and pSD, so that any two cells abut alike. A logic cell's NWell reaches 0.20 um past its sides, so a
gap of one or two sites between two cells would leave an NWell space under NW.b (0.62 um). A fill cell closes such a
gap.

## 4. Stick diagrams

A stick file (`cells/NAME/NAME.stk`) names the cell, then lists the P row and the N row left to right by the Hdl21
instance names, one word per gate finger. The example below is an inverter.

```
cell inv
p   mp
n   mn
```

Neighbouring devices in a row share diffusion, `|` breaks the diffusion and `.` leaves a gate position empty. Devices
in the same position of both rows sit in one column, and their gates are joined when they carry the same net.
A P finger wider than the row is drawn tall. Its active runs from the top of the P row down across the channel,
so the N slot below it must be `.`, and its gate pad sits below the active, on the net's Metal1 track where that
keeps Gat.d to the active and on track 3 otherwise. The NWell and pSD edges do not move.
`track NET metal1 K` puts a net on the horizontal Metal1 track at y = K x 0.42 um. K runs from 1 to 7, the inner
tracks between the rails, and each net has at most one track line. A cell with a `CLK` port must put it on
`metal1` track 4. Tracks of one layer may share an index only where their column spans do not overlap, and a track
that crosses the Metal1 of another net, such as the source and drain of a tall finger, is refused. Metal2 runs
vertically in the kit's tech LEF, so a horizontal Metal2 track must give its reason, as in
`track dc metal2 7 because ...`, and the reason is copied to the access record. A layer other than `metal1` and
`metal2` is refused. Each terminal reaches its track on Metal1 where that crosses no other net, else through a
vertical Metal2 jumper. A jumper may start in a via turned across the column and may end at a Metal1 track in a
turned Metal2 landing, which keeps it clear of a Metal2 track on the next index, and it stops flush with a Metal2
track that it joins. Gate pads of one net at one height in neighbouring gate columns (the fingers of C1, for
example) are joined on Metal1 where nothing lies between, and reach the track once. A gate alone in its column, or two gates of one net, puts its contact pad on the net's Metal1
track when that lies between the rows' pads (tracks 3 to 5). The file must be UTF-8 without a byte-order mark, and
`#` starts a comment.

A file that names a device the netlist lacks, omits one, or joins two nets is refused with its file, line and name.
A net with terminals in several columns and no track is drawn open and reported, so that LVS shows it. An open
signal port usually leaves its pin without access points, and is then refused.

A fill cell has no rows and no tracks. Its stick file gives the cell's width in sites instead, as in `width 2` for a
cell 0.96 um wide, and the compiler draws the rails, NWell and pSD across that width and nothing else, under the LEF
class CORE SPACER. A `width` line that is repeated, is not a whole number above zero, or stands beside a row or track
line is refused with its file and line.

## 5. Testbenches

The buffer's benches are plain ngspice decks in `benches/`, which signoff runs on the extracted cell at every corner.
Each deck includes `build/loads/NAME.sp`, which `make` writes from the cell's `MAX_CAPACITANCE_FF` with
`python -m lustick.loads`, so the load limit is given once, in the cell's source. A deck that writes waveforms with
`wrdata` is reduced to its figures by `python3 -m lustick.measure BENCH`, which runs under signoff's `post` key and
needs only the standard library. A reduction that cannot take a figure prints the others, names the missing one
and its reason on one line, and exits 1, which voids that bench's run.

The signoff benches are listed below.

| bench | does | prints |
| --- | --- | --- |
| `buf` | six cycles at 500 MHz (A = 1 0 0 1 1 0) with the inputs at the DyCML levels and every output at its `max_capacitance`, beside the kit's `sg13g2_inv_1` at the same load | `swing_frac`, `high_drop_v`, `discharge_all`, `fall_spread_pct`, `rise_spread_pct`, `clko_rail_frac`, `kit_delay_ps`, `ratio_kit` |
| `buf_completion` | the run of `buf`, reduced to CLKO's delays alone, so that a CLKO that never rises voids only the rows `buf_t_c` and `buf_t_r` | `t_c_ps`, `t_r_ps` |
| `buf_cascade` | a driver buffer, the buffer under test and three loads, each clocked by the `CLKO` of the stage before | `cascade_ok`, `cascade_right`, `cascade_cycles` |

The parameters of `buf` below hold the specification's levels and load. The cases of the plan's second review change
them with `signoff sim signoff/lustick.toml buf --at NAME=VALUE`, and the project's own rows `buf_light_swing` and
`buf_light_high` in `signoff/lustick.toml` run `buf` with `load_scale = 0.2`. The project's rows `buf_t_c` and
`buf_t_r` hold CLKO inside each 1 ns phase of the 500 MHz clock.

| parameter | value | meaning |
| --- | --- | --- |
| `low_frac` | 0.4 | low input over vdd |
| `high_drop` | 0.1 | V below vdd of the high input |
| `load_scale` | 1 | output loads over `max_capacitance` |

The project also runs decks of its own, through `lustick/charlib/ngspice.py`, on `build/extracted/NAME.spice`
(`make extract`, which runs `signoff extract` for the cells and the kit's `sg13g2_inv_1`). The runner puts the kit's
models for the corner in front of the same deck text that signoff takes, copies the kit's `.spiceinit` with
`PDK=ihp-sg13g2`, runs ngspice with one thread in a folder of its own under `build/own/`, and fails on a non-zero
exit, an error or warning line, a failed `.meas` or a value it was asked for and did not get. These decks are
listed below.

| deck | does | read by |
| --- | --- | --- |
| `buf_pins` | charge over swing into `A`, `A_N` (DyCML levels) and `CLK` (rail to rail), in fF | the source's `A_CAP_FF`, `A_N_CAP_FF` and `CLK_CAP_FF`, held at or above every corner and within 10% |
| `buf_check` | the first two cycles of `buf` at a 1 ps step, read by ngspice's own `.meas` | every figure of `buf` and `buf_completion`, each within half a picosecond or 5 mV a reading |
| `buf_caps` | charge of C1 and of Y's own capacitance against their voltages | the hand estimate of the swing by charge sharing, within 10% |

The reductions are tested in `tests/test_measure.py` on hand-built waveforms and in `tests/test_second_opinion.py`
on short records of the buffer at typ_1p20V_25C and slow_0p90V_125C, committed in `tests/cases/measure/` with their
`.meas` readings and the script that writes them. Each test of a second opinion also doubles, halves, and swaps the
edge or sense of each figure and expects the comparison to fail. The tests in `tests/extracted` repeat the comparison
on the buffer as now drawn, and compare the worst of the project's own `buf` runs over the four corners with the
figures in signoff's `build/signoff/lustick/report.json`. No test runs `signoff`.

## 6. Characterisation

`make models` characterises every logic cell at the four corners of the limits file and refreshes the committed
Liberty (`lib/lustick_CORNER.lib`) and Verilog (`verilog/NAME.v`), which signoff's rebuilt check holds to a fresh
build. `make test` builds the same files under `build/` and leaves the committed ones alone. The steps are
`python -m lustick.charlib characterise NAME -o build/charlib`, then `liberty` and `verilog` on what it wrote.

`lustick/charlib` writes one ngspice deck an arc and a corner and runs them in a pool of one worker a core (`nproc`,
or `LUSTICK_JOBS`), each ngspice on one thread in a run folder of its own under `build/charlib/NAME/`. Each delay
deck loops over 5 CLK slews (10 to 240 ps) and 5 loads, from 1 fF to the output's `max_capacitance` in the cell's
source, inside its control block, with a transient step of at most 1 ps, since `CLKO` at 1 fF rises from 50% to 90%
in about 14 ps. The outputs not swept carry 1 fF. Data inputs sit at the DyCML levels, 0.4 x VDD and VDD - 0.1 V.
The decks are listed below.

| deck | gives |
| --- | --- |
| `delay_Y`, `delay_Y_N` | CLK rise to the discharging output's fall and CLK fall to its precharge rise, their slews, and the energy from VDD of each CLK edge |
| `delay_CLKO` | CLK to `CLKO`, the slower of the two discharging states at each point |
| `pulse` | CLK to `CLKO` with every output at its `max_capacitance`, as in a chain, for the CLK pin's `min_pulse_width_high` |
| `setup_PIN`, `hold_PIN` | the least setup of a data fall before CLK rises and the least hold of its return after CLK falls, by a 7-step bisection inside the run, at 3 CLK slews |
| `leakage` | the power of every source at the DC point, CLK held low or high, in each data state |
| `pins` | `benches/buf_pins.sp`, the input capacitances as charge over swing |

Delays are taken at 70% of VDD and slews from 90% to 50%, because a DyCML output falls only to about 0.2 x VDD. A
setup or hold point passes while the discharging output still reaches 0.7 x VDD within 110% of its reference delay
and, as CLK falls after the 1 ns phase of the 500 MHz clock, the swing keeps 90% of its reference. The hold is taken
against CLK falling and is negative: a data input may return high that long before the stage's CLK falls, which is
what a driving stage does when it precharges. A point that never passes fails the run.

Liberty gives each DyCML gate a rising_edge arc from CLK to each data output's fall, a falling_edge arc to its
precharge rise, and a combinational positive-unate arc from CLK to `CLKO`, so that OpenSTA carries the clock through
a chain. The CLK pin's `min_pulse_width_high` is t_c of a stage whose outputs carry their `max_capacitance` and whose
CLK comes from a `CLKO` like its own. `lustick_tap` and the fill cells are physical-only cells, written into the
Liberty with their LEF area. The Verilog model's `specify` delays are the middle entries of the typical file's
tables, and the file says so.

`tests/test_charlib.py` tests the readers, the table builders, the Liberty reader and writers on hand-written inputs
in `tests/cases/charlib/`, and `tests/test_models.py` holds the committed Liberty to the cell's source.
`tests/extracted/test_second_simulation.py` compares the typical record's setup, hold, energy and leakage each at
one point with a second simulation of its own (decks in `tests/cases/charlib_second/`), reruns one point of the
delay deck at a 1 ps step, and reruns the `CLKO` deck at its 1 fF point at CLK slews of 10 and 60 ps, holding the
committed typical Liberty's four tables there to 5% or 2 ps. signoff's arcs check simulates the delays, slews,
capacitances, energies and leakage again, but not setup, hold or pulse width.

## 7. The routed block

`blocks/chain/` is the first block: four `lustick_dycml_buf_1` in a chain, the first clocked by the block's `CLK`
and each later one by the `CLKO` of the one before it, fed by its `Y` and `Y_N`. The tap and the fill cells are
placed by the flow. `make block` builds the platform in `build/platform/` and places and routes the block with
OpenROAD (`blocks/flow.tcl`) into `build/block/chain/`, where KLayout merges the cells' GDS into the block's
(`blocks/merge.py`). signoff's `routed` check judges that GDS in the kit's DRC and LVS decks.

The platform is made from the kit's tech LEF and lustick's own LEF and Liberty. Its parts are listed below.

| part | value |
| --- | --- |
| rows | `lustick_site`, 0.48 x 3.36 um, alternate rows flipped |
| tracks | Metal1 at y = k x 0.42 um, Metal2 at x = 0.24 + k x 0.48 um, Metal3 to Metal5 on 0.48 or 0.42 um (`blocks/platform/tracks.tcl`) |
| taps | `lustick_tap` every 19 um in the first and last rows and every 38 um, staggered, in the rows between (`tapcell -distance 19`) |
| fill | `lustick_fill_4`, `_2` and `_1` in every gap left after placement |
| power | Metal1 rails on the row edges, run on to a Metal3 and Metal4 ring outside the rows, which carries the supply pins |
| vias | the kit's long single-cut vias (`Via1_XY_s` and the like) only; the short ones are not DEFAULT in the platform's copy of the tech LEF |
| signal layers | Metal2 to Metal4 |
| parasitics | OpenRCX with the ihp-sg13g2 platform's `rcx_patterns.rules` |

The router left Metal2 and Metal3 islands under the kit's 0.144 um2 area rule (M2.d, M3.d) between two stacked
short vias, so the platform offers it only the long ones. Straps over the rows put via stacks on the rails whose
Metal2 came within M2.b of the buffer's Metal2 near its top edge, so the rails join the supply at the ring. The
32.16 um buffer does not fit between the first and last rows' taps, 19 um apart, and the flow stops when a cell
wider than 37 sites lands in either of those rows. The block is 90.24 x 33.60 um with six rows of 168 sites, and
place and route takes about 7 s.

`python -m lustick.erc NETLIST.v` checks the levels of section 5.2 on a block's structural Verilog. Each cell's
source gives its port levels in `PORT_LEVELS`, as below.

| level | ports |
| --- | --- |
| `in_dycml` | data inputs into a pull-down network, which take a DyCML or a full-swing signal |
| `in_cpl` | data inputs into a CPL network, full swing only |
| `in_full` | `CLK` and other full-swing inputs |
| `out_dycml` | `Y`, `Y_N` of a DyCML gate |
| `out_full` | `CLKO`, and the outputs of the self-timed buffer and of static cells |
| `supply` | `VDD`, `VSS` |

The check fails on a DyCML output that reaches a CPL or full-swing input, an undriven input, a net with two
drivers, an undriven block output and a port it cannot classify. A block input counts as a full-swing driver.
`make erc` runs it on `blocks/chain/chain.v` and on the routed netlist.

OpenSTA reads the routed netlist, its SPEF and the four Liberty files (`python -m lustick.period`). The clock is
propagated through every CLK to `CLKO` arc, and OpenSTA checks pulse width only where a clock tree ends, so the
script cuts each stage's arc in turn and reports that stage's check. The high pulse at a stage's CLK pin is half the
period less what the stages before it take from it, so each corner's least period follows from one report, and is
then checked at that period and 1 ps below it. `make sta` prints the periods.

`benches/chain.sp` runs the routed block, its wiring converted from the SPEF by `python -m lustick.spef`, for eight
cycles of a fixed pattern with full-swing inputs that change in the middle of each precharge. `chain.ok` is 1 when,
in every cycle, every stage's low output is at most 0.4 x VDD and its swing at least 0.6 x VDD at its own clock's
fall, and the last stage's `CLKO` reaches 0.9 x VDD while its clock is high. The high output's drop is printed as
`chain.high_drop_v`. signoff runs the bench through `python3 -m lustick.chain bench` at each corner's STA period
(row `chain_sta`) and at 500 MHz (row `chain_500`).

`make agreement` runs the same bench at each corner's STA period and then searches, in at most eight runs, for the
least period at which it is right: down to half the STA period when it is right there, up to twice it when it is
not. It fails when the bench is wrong at the STA period or when the two periods differ by more than 10%, unless a
row `brief:agreement:CORNER` in `signoff/pending` lists that corner's miss. A listed corner that agrees fails too,
so that its row is removed. The figures of the make test run of issue 28 are below.

| corner | STA period, ns | bench's least period, ns | difference |
| --- | --- | --- | --- |
| typ_1p20V_25C | 1.439 | 1.349 | -6.2% |
| slow_1p08V_125C | 2.623 | 2.295 | -12.5% (listed) |
| typ_1p00V_25C | 2.728 | 2.302 | -15.6% (listed) |
| slow_0p90V_125C | 5.284 | 4.128 | -21.9% (listed) |

Every stage is limited by the last one, whose pulse is the narrowest. At the block's own loads the STA period is the
longer at every corner, because the CLK pin's `min_pulse_width_high` is t_c with every output at its
`max_capacitance`, while the last stage drives one buffer's pins. OpenSTA takes each stage's CLK to `CLKO` delay from
tables with `Y` and `Y_N` at 1 fF, so in a chain, where `Y` drives the next stage and its wire, each `CLKO` rises
later than it has. With 5 fF of wire on each internal net and the last stage's outputs at their `max_capacitance`,
the chain fails at the STA period. `tests/extracted/test_block.py` compares the typical period with a hand
estimate from the Liberty tables, and plants a `CLKO` 50% later on a copy of the typical Liberty file, which moves
the STA period to 2.147 ns and makes the agreement fail.

## 8. Adding a cell

A new cell needs a folder `cells/NAME/` with `NAME.py`, an Hdl21 module of the same name with directed ports and
`VDD`, `VSS` as inouts, and `NAME.stk`. The Makefile and the tests take the cell list from `cells/*/`, so the cell
is built and checked against the edge band at once. It must also be added to `cells` in `signoff/lustick.toml`,
which a test holds equal to that list, and its row and fault entries in `signoff/pending` are removed as signoff
starts to pass them.

## 9. Repository

The repository is laid out as below.

| path | holds |
| --- | --- |
| `lustick/rules.py`, `rules/sg13g2.json` | the rule table, generated from the kit's DRC deck with each rule's source line |
| `lustick/stick.py`, `lustick/compile.py` | stick reader and compiler |
| `lustick/layout.py`, `lustick/lef.py`, `lustick/boxes.py` | GDS writer (`klayout.db`, with `gdstk` as fallback), LEF writer and its rectangle sets |
| `lustick/netlist.py` | runs a cell's Hdl21 source in `.venv-hdl21` and writes its LVS schematic |
| `lustick/loads.py` | reads `MAX_CAPACITANCE_FF` from a cell's source and writes it as ngspice parameters |
| `lustick/measure.py` | reduces the benches' `wrdata` tables to their figures, standard library only |
| `lustick/charlib/` | the project's own ngspice runs on the extracted cells, characterisation, and the Liberty and Verilog writers |
| `lib/`, `verilog/` | committed Liberty of each corner and Verilog model of each logic cell, generated by `make models` |
| `blocks/` | the platform's scripts, the OpenROAD flow, the GDS merge, and each block's Verilog, SDC and floorplan |
| `lustick/erc.py`, `lustick/period.py`, `lustick/spef.py`, `lustick/chain.py` | the block's level check, OpenSTA period, SPEF to SPICE, and chain bench with its agreement |
| `benches/` | ngspice decks for signoff's `[[bench]]` entries |
| `cells/NAME/` | Hdl21 source and stick diagram of each cell |
| `lef/` | committed LEF of every cell and of the site, held to the fresh build by signoff's rebuilt check |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` inputs written here (among them the reference edge band and the buffer's records), `tests/faults/` patches that plant a deliberate bug in a copy, `tests/extracted/` tests that run after signoff on the extracted cells |
| `doc/design_review.rst` | the faults found in the plan and how each is covered |
| `doc/datasheet.rst` | the cells' datasheet, with tables and plots written by `doc/figures.py` from a signoff run |
