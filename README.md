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
  | twiline_rowdec         |   | 16 x twiline_column                        |
  |  NAND3/NAND2 predecode |   |  precharge, write driver, StrongARM SA     |
  |  NOR2, drivers on      |   |  column 15 sits in twiline_tile            |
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

The table gives the figures of the first cut, each from the named bench in the
sign-off run of `make check` on this revision (`signoff run
signoff/twiline.toml`, fixed seeds). Every figure comes from the schematic
netlists. No layout is drawn yet, so no figure comes from an extracted
netlist, although the specification asks for extracted figures on several
rows. "Where" names the corner of the worst figure.

| row | bench | limit | worst | where |
|---|---|---|---|---|
| read SNM, mean - 3 sigma of 40 runs, 1.08 V, 125 C | snm | >= 60 mV (stretch 90) | 115.3 mV | fs |
| SA offset sigma, 40 runs | offset | <= 6 mV | 5.07 mV | ff |
| read access, wordline edge to valid SA output | access | <= 4.5 ns | 2.59 ns | ss, -40 C |
| checkerboard and inverse, bit errors | pattern | 0 | 0 | every corner |
| checkerboard and inverse, words correct | pattern | 32 | 32 | every corner |
| hold leakage per bit | leakage | <= 40 nA (stretch 20) | 10.2 nA | ff |
| analog power, alternating reads and writes at 100 MHz | power | <= 300 uW | 259.2 uW | tt |
| write-1 margin, mean - 3 sigma of 40 runs | write1 | >= 30 mV | 151.6 mV | sf, -40 C |
| boosted rail peak at 1.32 V | boost | <= 1.65 V | 1.602 V | ss, -40 C |
| bitline signal at sae, read of 0 | access | >= 400 mV | 1062 mV | ss, 125 C |
| reads with VREF shifted 36 mV, 40 runs | margin | 0 errors | 0 | ss, ff, fs |
| SA resolution with the smallest budgeted signal | sa | <= 0.3 ns | 0.348 ns (missed) | ss, -40 C |
| model against transistors on read access | model | <= 15 % | not built | |

Every sign-off run prints the whole list of rows, with the stretch rows, and
the items still open are kept in signoff/pending.

## 3 Use

The pattern run writes a checkerboard and its inverse into every word and reads
both back through the co-simulated controller, at the typical corner by
default:

    make pattern
    make pattern CORNER=fast VDD=1.32 TEMP=-40

One pattern run took 11 min 19 s at ss (1.08 V, -40 C) and 9 min 16 s at ff
(1.32 V, 125 C), each on one thread with `signoff sim`, so the bench allows 20
minutes.

The cell sizing fit sweeps the driver and load widths, fits the quadratic
surfaces and re-simulates the chosen pair:

    make fit TEMP=125

The tests (Python measurement and fit tests, the controller's Icarus bench)
and the whole sign-off run on every configuration in signoff/:

    make check

`make tile`, `make model` and `make datasheet` are not built yet and stop with
an error.

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with
NumPy and pytest, and the IHP SG13G2 PDK in `$PDK_ROOT`. It also needs
`signoff`, the sign-off command installed on the project's machines. Only a
run whose last line is `SIGNOFF PASS` is signed off. Items that are not met or
not built yet are listed in signoff/pending, and CI prints that list.

## 5 Layout of the repository

This table lists the folders.

| folder | contents |
|---|---|
| cells | hand-written SPICE blocks, and the tile, array and macro netlists typed out by scripts/gen_array.py |
| rtl | the controller |
| benches | ngspice decks, the co-simulation harness and the bench sequencers |
| twiline | SNM measurement and the sizing fit |
| tests | pytest cases, the controller bench, planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
| results | recorded results of `make fit` |
