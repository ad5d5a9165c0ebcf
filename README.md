# Twiline

Twiline is a 256-bit SRAM macro, 16 words of 16 bits, on IHP SG13G2 sg13_lv
devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). It holds the defect-pixel
table and register bank of an image sensor. The storage cell is the
single-ended seven-transistor cell, whose latch loop is cut by a transmission
gate while the cell is written, so the bitline only has to pull the stored node
past the first inverter's trip point. Writes lift the selected wordline above
VDD from a MIM pump, reads sense each bitline against a filtered reference with
one StrongARM latch a column, and a SystemVerilog controller runs every access
in four cycles of a 400 MHz clock.

## 1 Block diagram

```
   A[3:0]  WLEN  WE                DIN[15:0]  WE  LO  PRE_N  SAE      VREF
     |      |     |                    |       |   |    |     |         |
  +--v------v-----v--------+   +-------v-------v---v----v-----v---------v---+
  | twiline_rowdec         |   | 8 x twiline_column_pair                    |
  |  address latches, NAND |   |  precharge, write driver, StrongARM SA     |
  |  predecode, NOR2, WL   |   |  columns 14 and 15 sit in twiline_tile     |
  |  drivers, boost rail   |   +------^------------------------------|------+
  +----------|-------------+          | BL, LC, LC_N [15:0]          | OUT[15:0]
             | WL[15:0]    +----------+-------------------+          v
             +-----------> | twiline_array + twiline_tile |    twiline_ctrl
                           |  row 15, column 15 and the   |    (SystemVerilog,
                           |  4 x 4 tile as 7T cells,     |     d_cosim in the
                           |  other cells as loads        |     benches)
                           +------------------------------+
```

## 2 Results

The table gives every row of the sign-off run that `.ci/run` made on a clean
clone of revision 677342b pinned to two cores (`signoff run
signoff/twiline.toml`, fixed seeds), copied from its spec/table.md. Every
worst figure in it equals that of the run of revision 187e31b, the last
revision with a circuit or bench change. The cell, the precharge device,
the write driver, the SA, the column pairs and the 4 by 4 tile with the
periphery of columns 14 and 15 are simulated from their extracted layouts
(capacitance only). The decoder with its address latches, the boost, the line
drivers and the cells outside the tile are simulated from their schematics
with estimated wire, which is why signoff labels most rows "on the
schematic". The model rows compare the real-number model with the same
transistors. "Where" names the corner of the worst figure, and rows marked
missed are listed in signoff/pending with their attempts. doc/datasheet.rst
is built from the same run. The revision after it changes only the
documents.

| row | limit | worst | where | status |
|---|---|---|---|---|
| checkerboard and inverse, 32 word reads, every transistor bit correct | at least 32 words | 32 words | tt | met on the schematic |
| checkerboard and inverse written and read back, every corner | at most 0 bits | 0 bits | tt | met on the schematic |
| read static noise margin, mean minus 3 sigma of 40 mismatch runs, worst process, 1.08 V, 125 C | at least 60 mV | 105.68 mV | fs temp=125 vdd=1.08, 3sigma of 40 samples | met |
| sense-amplifier input offset sigma of 40 mismatch runs, untrimmed, worst corner | at most 6 mV | 4.531 mV | ff, sigma of 40 samples | met on the schematic |
| wordline edge to valid sense-amplifier output, slow, 1.08 V, -40 C and 125 C | at most 4.5 ns | 2.7638 ns | ss temp=125 vdd=1.08 | met on the schematic |
| hold leakage per bit, bitlines precharged, fast, 1.32 V, 125 C | at most 40 nA | 21.637 nA | ff | met on the schematic |
| analog power, logic excluded, alternating reads and writes at 100 MHz | at most 300 uW | 332.44 uW | tt | missed on the schematic |
| real-number model against transistors on read access, each corner | at most 15 % | 3.392 % | ss | met on the schematic |
| read_snm_stretch | at least 90 mV | 105.68 mV | fs temp=125 vdd=1.08, 3sigma of 40 samples | met (stretch) |
| hold_leakage_stretch | at most 20 nA | 21.637 nA | ff | missed on the schematic (stretch) |
| self-checking controller bench around the model | at most 0 checks | 0 checks | tt | met |
| reset test in Icarus, any unknown output fails | at most 0 outputs | 0 outputs | tt | met |
| routed controller, setup slack at the slow corner, 5% derate | at least 0 ns | 0.0521 ns | tt | met |
| routed controller, hold slack at the slow corner, 5% derate | at least 0 ns | 0.1363 ns | tt | met |
| routed controller, setup slack at the fast corner, 5% derate | at least 0 ns | 0.1059 ns | tt | met |
| routed controller, hold slack at the fast corner, 5% derate | at least 0 ns | 0.0854 ns | tt | met |
| routed controller, detailed-route violations | at most 0 violations | 0 violations | tt | met |
| transistor bits compared in the pattern run, so that a sequence that stops early fails | at least 86, at most 86 bits | 86 bits | tt | met on the schematic |
| reset in the first cycle of a write to word 15, eight other words read back | at most 0 bits | 0 bits | tt | met on the schematic |
| transistor bits read back after the reset, so that a sequence that stops early fails | at least 20, at most 20 bits | 20 bits | tt | met on the schematic |
| bitline signal at the sae edge, read of 0 on cell (15,15) with 16 SAs on the shared VREF | at least 400 mV | 984.15 mV | ss temp=125 vdd=1.08 | met on the schematic |
| write of 1, Q at the loop-closing edge minus the P2/N3 trip point, mean - 3 sigma of 40 runs | at least 30 mV | 107.49 mV | ss temp=-40 vdd=1.08, 3sigma of 40 samples | met on the schematic |
| sigma of the write-1 margin over 40 runs | at most 30 mV | 28.064 mV | ss temp=-40 vdd=1.08, sigma of 40 samples | met on the schematic |
| QB at the loop-closing edge of a write of 1, every one of 40 runs | at most 100 mV | 12.559 mV | ss temp=-40 vdd=1.08 sample 14 | met on the schematic |
| write of 0 with the loop closed, P2/N3 trip point minus Q at the loop-closing edge, mean - 3 sigma of 40 runs, cold | at least 30 mV | 473.56 mV | ss temp=-40 vdd=1.08, 3sigma of 40 samples | met on the schematic |
| write of 0 with the loop closed, P2/N3 trip point minus Q at the loop-closing edge, mean - 3 sigma of 40 runs, hot | at least 30 mV | 405.65 mV | fs temp=125 vdd=1.08, 3sigma of 40 samples | met on the schematic |
| sigma of the write-0 margin over 40 runs, cold | at most 30 mV | 9.3457 mV | ss temp=-40 vdd=1.08, sigma of 40 samples | met on the schematic |
| sigma of the write-0 margin over 40 runs, hot | at most 30 mV | 9.3093 mV | sf temp=125 vdd=1.08, sigma of 40 samples | met on the schematic |
| Q after the wordline falls and the precharge returns, write of 0, every one of 40 runs, cold | at most 100 mV | 0.00010888 mV | ss temp=-40 vdd=1.08 sample 11 | met on the schematic |
| Q after the wordline falls and the precharge returns, write of 0, every one of 40 runs, hot | at most 100 mV | 0.009892 mV | fs temp=125 vdd=1.08 sample 13 | met on the schematic |
| peak of the boosted wordline rail during a write, 1.32 V, both temperature ends | at most 1.65 V | 1.6014 V | ss temp=-40 vdd=1.32 | met on the schematic |
| peak of the selected wordline during a write, 1.32 V, both temperature ends | at most 1.65 V | 1.6001 V | ss temp=-40 vdd=1.32 | met on the schematic |
| settled boosted wordline on a write, 1.08 V, -40 C | at least 1.25 V | 1.2981 V | ss temp=-40 vdd=1.08 | met on the schematic |
| WLEN at the decoder input (50 ps edge) to the far end of WL15 | at most 0.4 ns | 0.29405 ns | ss temp=-40 vdd=1.08 | met on the schematic |
| SAE to valid SA output, smallest budgeted signals: BL at VDD - 50 mV against VREF 36 mV high, BL at VDD - 400 mV against VREF 36 mV low | at most 0.3 ns | 0.44503 ns | ss temp=-40 vdd=1.08 | missed on the schematic |
| SA energy per decision, its supply over decision and reset and its sae gate charge | at most 65 fJ | 185.72 fJ | tt | missed on the schematic (stretch) |
| write driver, bitline from 0 V to within 10% of VDD against a cell storing 0 | at most 0.3 ns | 0.27837 ns | ss temp=-40 vdd=1.08 | met (stretch) |
| largest move of LC or LC_N through a write of 0, so that the loop gate stays closed | at most 100 mV | 15.714 mV | ss temp=-40 vdd=1.08 | met |
| first read, a 0, with VREF 36 mV lower and 16 SAs on the shared VREF, every one of 40 mismatch runs | at most 0 errors | 0 errors | ss sample 1 | met on the schematic |
| read of 1 straight after the read of 0, VREF 36 mV higher, 15 zeros leaking, every one of 40 mismatch runs | at most 0 errors | 0 errors | ss sample 1 | met on the schematic |
| bitline signal at the sae edge, read of 0, mean - 3 sigma of 40 mismatch runs | at least 400 mV | 925.76 mV | ss, 3sigma of 40 samples | met on the schematic |
| lowest Q of the cell read as 1 during its read, minus its P2/N3 trip point, mean - 3 sigma of 40 mismatch runs | at least 0 mV | 554.09 mV | ss, 3sigma of 40 samples | met on the schematic |
| Q of the cell read as 1 after its wordline falls, at least 90% of the lowest supply, every one of 40 mismatch runs | at least 972 mV | 1079.9 mV | ss sample 18 | met on the schematic |
| input offset sigma of 40 mismatch runs, upper amplifier of its own column pair, untrimmed, worst corner | at most 6 mV | 3.9301 mV | ff, sigma of 40 samples | met on the schematic |
| mean SA input offset of 40 mismatch runs, lower amplifier of its own column pair, which sizes the reference MIM | at least -15, at most 15 mV | 11.375 mV | ss, mean of 40 samples | met on the schematic (stretch) |
| real-number model against transistors on the wordline delay, bitline discharge and sense path, each corner | at most 15 % | 12.268 % | ff | met on the schematic |

Analog power is 332.4 uW at tt, 3.2 uW more than before the decoder's address
latches (design notes 2.7), and stays missed and pending with its split and
attempts. X1 and X2 reset through the cross pair took it to 320.5 uW with the
latches, and the SA to 163.4 fJ a decision, but the sign-off run of revision
f47299f with that SA read 2 bits wrongly in the pattern bench at tt and 4 at
ff, so the change was taken back (design notes 4.17 and 4.18).

The power bench writes and reads words 15 and 0 in turn (15 AAAA, 0 AAAA,
15 5555, 0 5555, each write followed by a read), and both words are
transistor cells in its netlist. `make power-split` gives its split by block
(design notes 8.13).

Every sign-off run prints the whole list of rows, with the stretch rows, and
the items still open are kept in signoff/pending. The drawn blocks have a
configuration of their own, signoff/tile.toml, which holds DRC, LVS and a
short bench on each drawn block alone. The areas below are signoff's bounding
boxes from the same run.

| block | area (um2) |
|---|---|
| twiline_cell (3.32 x 3.75 um pitch) | 15.3 |
| twiline_tile_cells (4 x 4 cells) | 222.6 |
| twiline_precharge | 7.2 |
| twiline_wdrv | 62.2 |
| twiline_sa | 317.7 |
| twiline_column_pair (two columns) | 794.3 |
| twiline_periphery_row (eight pairs abutted) | 5911.3 |
| twiline_tile (4 x 4 cells, columns 14 and 15) | 1846.2 |

## 3 Use

On a fresh clone, with the tools of section 4 on the machine, two commands do
all of the set-up themselves. The first writes a checkerboard and its inverse
into every word and reads both back at the typical corner, and the second runs
the tests and the whole sign-off:

    make pattern
    make check

Each target builds what it simulates (the netlists, the co-simulated
controller and the drawn layouts), and the first one also makes the Python
virtual environment in build/venv. Other corners are chosen by name, with the
supply and temperature inside the specified ranges of 1.08 to 1.32 V and -40
to 125 C. A value outside them is refused with a message.

    make pattern CORNER=fast VDD=1.32 TEMP=-40

The pattern deck sets reltol = 1e-3 with trapezoidal integration and KLU,
because it is a functional check and the sign-off tolerance of 1e-4 doubles
its run time. The access and power decks set reltol = 1e-3 on the extracted
netlists (design notes 6.6 and 6.7). One pattern run takes about 11 to 14
minutes of one core, and the bench allows 60 minutes.

The cell sizing fit sweeps the driver and load widths, fits the quadratic
surfaces and re-simulates the chosen pair (JOBS sets the ngspice runs at
once):

    make fit TEMP=125 JOBS=4

`make tile` draws the cell, the column pair, the periphery row and the tiles into
build/layout, `make tile-image` redraws doc/twiline_tile.png, and `make rules`
measures LU.b and the wide-metal spacing rules on the drawn tiles.

Two records are made outside CI. `make crossings` runs each block's shortest
bench at the crossings of the ranges (results/crossings.txt), and `make
slowclock` stretches the first cycle of a write and of a read at fs and ff,
125 C (results/slowclock.txt, STRETCH_WRITE and STRETCH_READ in seconds).
Their configuration is crossings/crossings.toml. The last slow-clock runs
were made on revision 1567dfa, with the write driver that opens the loop gate
only where a 1 is written and before the SA's latch was drawn in common
centroid. The crossings were run on revision b10bc54.

`make power-split` runs the power bench at tt and a copy of its run with each
block on a supply of its own, and prints the split (design notes 8.11).

The real-number model runs its block decks at a corner, derives its
parameters, runs the model and the transistor read access at the same corner,
and prints the parameters, the read access and the bitline-limited access of
both, their wordline delay, bitline discharge and sense path with the errors
of the model on each, the energy per read and per write and the hold leakage
per bit. CORNER,
VDD and TEMP are as for the pattern run. The parameters go to
model/params/CORNER, and the logic bench takes the typical set.

    make model
    make model CORNER=slow

The controller is checked around the model (`make logic`, the bench of the
rows ctrl_bench and ctrl_reset), by its own sequence bench (`make sequence`),
and through the kit's stock OpenROAD flow (`make flow`, logs in build/flow).

`make datasheet` types out doc/datasheet.rst from the last sign-off run's
tables in build/signoff (run `make check` or `signoff run` on both
configurations first), and `make plots` redraws the datasheet's plots from
fresh bench runs.

The tests (Python measurement, model bench, fit and rule tests, the
controller's sequence bench) and the whole sign-off run on every
configuration in signoff/:

    make check

## 4 Tools

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus
Verilog 12 or newer, KLayout's Python module, Python 3 with NumPy, pytest and
Matplotlib, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`,
and the IHP SG13G2 PDK in `$PDK_ROOT`. It also needs `signoff`, the sign-off
command installed on the project's machines. Only a run whose last line is
`SIGNOFF PASS` is signed off. Items that are not met or not built yet are
listed in signoff/pending, and CI prints that list. `.ci/run` installs make
and Python with its venv module from apt where they are missing, and stops
with a message when a tool that apt can't give is missing or too old. The
Makefile puts NumPy, pytest, klayout and Matplotlib into a virtual
environment under build/venv on first use.

The whole `.ci/run` of revision 187e31b on a clean clone with an empty HOME,
on all eight cores of this machine with nothing else running, took 22 min 19 s
and ended green. The whole run of revision 677342b on a clean clone with an
empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`, which signoff
follows), took 132 min 25 s and ended with exit 0, with the spec stage of
signoff/twiline.toml taking 129.8 minutes of it. That is above the budget of
about 80 minutes and the 120-minute stop of a two-core CI machine, so the
budget is not met and stays open. The two-core figure is the one that counts,
because the eight-core user time is inflated by jobs sharing cores. Design
notes 6.7, 6.8 and 6.11 give the share of each bench.

## 5 Layout of the repository

This table lists the folders.

| folder | contents |
|---|---|
| cells | hand-written SPICE blocks, and the tile, array and macro netlists typed out by scripts/gen_array.py |
| layout | the klayout.db script that draws the cell, the periphery and the tiles, and the drawn blocks' own benches |
| rtl | the controller |
| model | the real-number model, its block decks and its typical parameters |
| flow | the controller's OpenROAD settings, constraints and flow script |
| benches | ngspice decks, the co-simulation harness and the bench sequencers |
| twiline | SNM measurement, the sizing fit, the model bench and the LU.b and wide-metal rule script |
| tests | pytest cases, the logic benches, planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration and the script of the runs made outside CI |
| doc | datasheet, design review, design notes and the plots |
| results | recorded results of `make fit`, `make crossings` and `make slowclock` |
| scripts | netlist, clock and datasheet generators and the plot script |
