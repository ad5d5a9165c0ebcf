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
  |  NAND3/NAND2 predecode |   |  precharge, write driver, StrongARM SA     |
  |  NOR2, drivers on      |   |  columns 14 and 15 sit in twiline_tile     |
  |  twiline_wlboost rail  |   +------^------------------------------|------+
  +----------|-------------+          | BL, LC, LC_N [15:0]          | OUT[15:0]
             | WL[15:0]    +----------+-------------------+          v
             +-----------> | twiline_array + twiline_tile |    twiline_ctrl
                           |  row 15, column 15 and the   |    (SystemVerilog,
                           |  4 x 4 tile as 7T cells,     |     d_cosim in the
                           |  other cells as loads        |     benches)
                           +------------------------------+
```

## 2 Results

The table gives the figures of the sign-off run that `.ci/run` made on a
clean clone of revision 14c96b9 (`signoff run signoff/twiline.toml`, fixed
seeds), from its spec/table.md. The cell, the precharge device, the write
driver, the SA, the column pairs and the 4 by 4 tile with the periphery of
columns 14 and 15 are simulated from their extracted layouts (capacitance
only). The decoder, the boost, the line drivers and the cells outside the
tile are simulated from their schematics with estimated wire, which is why
signoff labels most rows "on the schematic". The model rows compare the
real-number model with the same transistors. "Where" names the corner of the
worst figure. doc/datasheet.rst is built from the same run.

| row | bench | limit | worst | where |
|---|---|---|---|---|
| read SNM, mean - 3 sigma of 40 runs, 1.08 V, 125 C, extracted cell | snm | >= 60 mV (stretch 90) | 105.7 mV | fs |
| SA offset sigma, 40 runs, lower SA of its extracted column pair | offset | <= 6 mV | 4.71 mV | ff |
| SA mean offset, 40 runs (stretch row) | offset | -15 to 15 mV | -12.1 mV | ff |
| read access, wordline edge to valid SA output, extracted tile | access | <= 4.5 ns | 2.69 ns | ss, -40 C |
| bitline signal at sae, read of 0 | access | >= 400 mV | 934 mV | ss, 125 C |
| read of 1 after a read of 0, 16 SAs, 40 runs, errors | margin | 0 | 0 | ss, ff, fs |
| checkerboard and inverse, bit errors | pattern | 0 | 0 | every corner |
| checkerboard and inverse, words correct | pattern | 32 | 32 | tt |
| write-1 margin, mean - 3 sigma of 40 runs | write1 | >= 30 mV | 109.6 mV | ss, -40 C |
| hold leakage per bit, whole macro | leakage | <= 40 nA (stretch 20) | 21.3 nA | ff |
| analog power, alternating reads and writes at 100 MHz | power | <= 300 uW | 346.9 uW (missed, pending) | tt |
| SA resolution with the smallest budgeted signal | sa | <= 0.3 ns | 0.416 ns (missed, pending) | ss, -40 C |
| model against transistors on read access | model | <= 15 % | 8.9 % | ff |
| reset in the first cycle of a write, bit errors in 8 other words | reset | 0 | 0 | tt |
| failures of the controller bench around the model | logic | 0 | 0 | |
| unknown controller outputs after reset | logic | 0 | 0 | |
| routed controller, setup slack, slow and fast corners, 5% derate | flow | >= 0 ns | 0.119 ns | slow |
| routed controller, hold slack, slow and fast corners, 5% derate | flow | >= 0 ns | 0.073 ns | fast |
| routed controller, detailed-route violations | flow | 0 | 0 | |

The model's power at tt, 352.7 uW, stands beside the power bench's 346.9 uW
net and 349.6 uW drawn (model bench and power bench of the same run).

Every sign-off run prints the whole list of rows, with the stretch rows, and
the items still open are kept in signoff/pending. The drawn blocks have a
configuration of their own, signoff/tile.toml, which holds DRC, LVS and a
short bench on each drawn block alone. The areas are signoff's bounding boxes
from a run of it on the column-pair layout, which replaced the single column
of revision d9ec214.

| block | area (um2) |
|---|---|
| twiline_cell (3.32 x 3.75 um pitch) | 15.3 |
| twiline_tile_cells (4 x 4 cells) | 222.6 |
| twiline_sa | 257.3 |
| twiline_column_pair (two columns) | 662.9 |
| twiline_periphery_row (eight pairs abutted) | 4990.2 |
| twiline_tile (4 x 4 cells, columns 14 and 15) | 1595.1 |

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
both, the energy per read and per write and the hold leakage per bit. CORNER,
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

The whole `.ci/run` of revision 14c96b9 on a clean clone with an empty HOME,
on a machine with 8 cores, took 25 min 16 s of wall time and 191
CPU-minutes (user time of `time .ci/run`). Two later runs with the same
circuits and benches, on revisions 966646d and ecf6375, took 27 min 11 s and
206 CPU-minutes, and 27 min 49 s and 211 CPU-minutes. The CPU time therefore
moves by about 10% from run to run and is over the 200 CPU-minute budget in
two of the three runs. At 211 CPU-minutes, 2 cores would need about 106
minutes of wall time, under the 120-minute stop; that was not run. Design
notes 6.7 and 6.8 give the share of each bench.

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
