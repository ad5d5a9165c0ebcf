.. ==============================================================================
.. design_notes.rst  Design failures, causes and fixes
.. ==============================================================================

====================
Twiline design notes
====================

Each note records a design failure met while the first cut was built, with its
cause and its fix. Figures come from schematic runs of the named bench with
``signoff sim``, unless the note says otherwise.

1. Cell
=======

1.1 Write of 1 without the boost
--------------------------------

The write1 bench at ss, 1.08 V, -40 C was run once with the boost and once with
the decoder's WE held low, so that the wordline stays at VDD. Without the boost
the figure is +12.6 mV but the write fails: QB is still at 736 mV when the loop
closes at edge 2, and Q falls back to 0. With the boost the margin is 202.4 mV
and QB is within 1.1 mV of 0 V at edge 2. This confirms the first-round finding
R1. Because a positive margin alone did not prove the write, the bench also
prints QB at edge 2 and Q at the end, and the project row write1_settled holds
QB below 100 mV.

1.2 Loop-gate width
-------------------

The snm bench was run with 40 samples at fs and sf, 1.08 V, 125 C, for three
widths of N6 and P7 (W6/W1 of 1, 2 and 3). The table gives the read SNM in mV.

.. list-table::
   :header-rows: 1

   * - W6/W1
     - fs mean
     - fs sigma
     - fs mean - 3 sigma
     - sf mean
     - sf sigma
     - sf mean - 3 sigma
   * - 1
     - 124.5
     - 15.1
     - 79.2
     - 197.7
     - 14.0
     - 155.6
   * - 2
     - 153.1
     - 12.6
     - 115.3
     - 216.3
     - 12.1
     - 180.1
   * - 3
     - 163.6
     - 11.8
     - 128.3
     - 222.5
     - 11.5
     - 187.9

A minimum gate would meet the 60 mV row but miss the 90 mV stretch row at fs.
The cell keeps W6/W1 = 2 (0.6 um), which passes both with 25 mV to spare on the
stretch row.

1.3 Pair chosen by the fit
--------------------------

``make fit TEMP=125`` picks wdrv = 0.30 um and wload = 0.15 um, the corner of
the grid with the least hold power. With 40 samples at fs, 1.08 V, 125 C that
pair gives 129.2 mV mean and 15.9 mV sigma, so 81.5 mV for mean - 3 sigma. It
meets the binding row and misses the stretch row. The fit scores SNM at ss with
nominal devices, while the binding corner is fs with mismatch, so the cell
keeps wdrv = 0.6 um and wload = 0.2 um (115.3 mV at fs).

1.4 Widths in the signed-off benches
------------------------------------

The fit once typed its own copies of the SNM and hold decks with its own model
line, so a change to a bench did not reach it. It now runs benches/snm.sp and
two cell decks (benches/cell_hold.sp, benches/cell_write1.sp) through
``signoff sim --schematic`` with the widths as parameters. Passing wdrv and
wload on the cell's instance line failed on the extracted cell, which has no
parameters, and ngspice rejected the instance parameters even inside an .if
branch that was not taken. The decks now keep the widths at zero by default,
which leaves the drawn cell as it is, and set other widths on the schematic
cell with alterparam and reset. With the extracted cell and nonzero widths
ngspice stops with a crash, so a run without ``--schematic`` fails loudly.
The snm bench gave 151.69 mV nominal and 105.68 mV over 40 samples at fs,
1.08 V, 125 C before and after the change (extracted cell, default seeds), and
``make fit TEMP=125`` chose the same pair with the same figures (schematic
cell, nominal devices).

1.5 Write of 0 with the loop closed
-----------------------------------

The write driver leaves the loop gate closed on a write of 0 (section 3.6), so
N1 must pull Q below the trip point of P2/N3 against P4, which holds Q high
through N6 and P7. The write0 bench writes a 0 into cell (15,15) while it
stores 1, through the decoder, the boosted wordline, the write driver and the
precharge device, with the loads of the write1 bench (the extracted cell,
write driver and precharge device, 41.3 fF of bitline beside them, and the
wire of 16 cells on the loop-gate lines). It prints Q at edge 2, QB at edge 2,
Q after the wordline falls and the precharge returns, and the trip point of
P2/N3 from a DC sweep on the same mismatch draw. The margin is the trip point
minus Q at edge 2.

The table gives the margin over 40 samples with default seeds (write0 bench,
1.08 V, extracted cell, write driver and precharge device with the decoder on
its schematic, revision 1567dfa).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Trip point, mean (mV)
     - Q at the end, largest (mV)
   * - ss, -40 C
     - 502.5
     - 8.12
     - 478.1
     - 501.8
     - 0.0001
   * - sf, 125 C
     - 506.7
     - 8.02
     - 482.6
     - 505.9
     - 0.004
   * - fs, 125 C
     - 434.6
     - 7.89
     - 410.9
     - 433.8
     - 0.007

Q is within 0.9 mV of 0 V at edge 2 in every sample, so the margin is the trip
point itself. The boosted N1 of 0.30 um against a 0.20 um P4 completes the
write long before the loop-closing edge. The project rows hold the margin to
30 mV (mean - 3 sigma), its sigma to 30 mV and Q at the end to 100 mV, at ss in
the cold and at sf and fs in the heat. The 120 samples took 321 s of CPU time
on one core (108, 108 and 105 s a corner), against 145 s a corner for the
write1 bench in the same session, so the bench adds about 2.7 minutes to a
two-core run. A 5 ps step moved the margin by 0.03 mV against 25 ps, and 50 ps
saved only a tenth of the time, so the bench keeps the write1 bench's step.
On seed set 2 the margin was 472.6 mV at ss, 475.0 mV at sf and 403.6 mV at
fs (mean - 3 sigma), with sigma of at most 10.4 mV.

The bench was run once with a weakened write driver in a scratch copy outside
the repository (schematic, ss, 1.08 V, -40 C, nominal). With the bitline
pull-down pair at 0.15 um, a tenth of its width, Q was still at 390.5 mV at
edge 2 and the margin was 110.4 mV, because the write completes later. With
the pair at 0.15/0.5 um the bitline stays high, Q stays at 996 mV at edge 2
and 1080 mV at the end, and the margin is -495.6 mV, so the write0_margin and
write0_settled rows fail.

1.6 Write-0 margin in the fit
-----------------------------

The fit's grid reaches a P4 twice as wide as N1, where a ratioed write of 0
needs a check. ``make fit`` now also runs benches/cell_write0.sp, one cell
storing 1 with its bitline held at 0 V, its loop gate closed and its wordline
at 1.2 x VDD, at sf, 1.08 V, 125 C, and allows only pairs whose fitted write-0
margin (the trip point of P2/N3 minus Q at edge 2) is at least 100 mV, as well
as the write-1 margin. The table gives the margin at the corners of the grid
(cell_write0 bench, nominal, schematic cell).

.. list-table::
   :header-rows: 1

   * - wdrv (um)
     - wload (um)
     - Margin (mV)
   * - 0.30
     - 0.20
     - 543.8
   * - 0.30
     - 0.60
     - 599.8
   * - 0.60
     - 0.20
     - 505.1
   * - 0.60
     - 0.60
     - 560.3

Every one of these writes completes before edge 2, so the margin is the trip
point. ``make fit TEMP=125`` on revision 121b700 gave write-0 margins of 474.6
to 599.8 mV over the 25 pairs of the grid (results/fit_125C.txt), every pair
stayed allowed, and the fit chose the same pair as before, wdrv = 0.30 um and
wload = 0.15 um. A test on a grid table in tests/cases/fit shows that the pair
of least power, whose write-1 margin holds and whose write-0 margin is 50 mV,
is excluded, and that the choice moves to the widest load with 100 mV. With the
bitline held at VDD in a scratch copy of the cell bench, the margin at 0.60 and
0.20 um was -574.9 mV.

1.7 Stored 1 through a read
---------------------------

The margin bench now also follows Q of the cell that is read as 1 (row 15 of
its full column). It prints the lowest Q from the wordline edge to the end of
the read, the trip point of P2/N3 from a DC sweep on the same mismatch draw,
their difference (read1_q_margin_mv), and Q after the wordline has fallen
(read1_q_end_mv). The transient now runs to 17 ns instead of 16.2 ns, so that
WL15 is low at the last measure. The project rows hold the margin to 0 mV
(mean - 3 sigma) and Q at the end to 972 mV, 90% of the lowest supply, in
every sample. The trip-point sweep first covered the whole supply in 5 mV
steps and took the nominal run at ss from 11.7 to 16.5 s of CPU time, because
every point solves the whole deck. It now covers the middle half of the supply
in 10 mV steps (14.0 s), and the trip point moved by 0.04 mV.

The table gives the figures over 40 samples with default seeds (margin bench,
extracted cell and column pair with the decoder on its schematic, revision
1567dfa, with the sweep over the whole supply). The 120 samples took 1633 s
of CPU time on one core. With the narrower sweep (revision 121b700) fs gave
602.1 mV for the margin and took 520 s for its 40 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest Q, least (mV)
     - Trip point, mean (mV)
     - Margin, mean - 3 sigma (mV)
     - Q at the end, least (mV)
   * - ss, 1.08 V, -40 C
     - 1078.8
     - 499.3
     - 550.9
     - 1080.0
   * - ff, 1.32 V, 125 C
     - 1255.8
     - 546.4
     - 684.8
     - 1320.0
   * - fs, 1.08 V, 125 C
     - 1058.1
     - 432.4
     - 602.2
     - 1080.0

Every read stayed correct in the same runs, and the read-0 signal at sae was
942.5 mV at ss, 1315.6 mV at ff and 1035.4 mV at fs (mean - 3 sigma). With the
precharge held off after the read of 0 in a scratch copy of the bench (ss,
nominal), the read of 1 failed with BL at 410 mV at sae, and the cell still
held: its lowest Q was 765.8 mV, 264.9 mV above its trip point.

2. Row decoder and boost
========================

2.1 Boost too low
-----------------

A 4.6 um square pump capacitor lifted the rail to only 1.14 x VDD, because the
rail carries about 200 fF of driver and switch junctions, wire and the selected
wordline. A 5.8 um capacitor reached 1.634 V at ss, 1.32 V, -40 C, above the
1.6 V maximum that the kit's sg13_lv models set and close to the 1.65 V limit
of the project's boost rows, which is not the kit's rating. 5.2 um gives
1.28 V at 1.08 V and 1.602 V at 1.32 V (section 2.3).

2.2 Boost too late
------------------

A 0.5/0.25 um pump PMOS gave a 1 ns plate edge, so the boost was not complete
at edge 2. A 1.0/0.13 um device completes the boost about 1.5 ns after edge 1
at ss.

2.3 Wordline load in the boost bench
------------------------------------

The boost bench first loaded each wordline with 25 fF of wire, more than the
11 fF estimate of the array netlist. A lighter wordline takes less of the pump
charge and lets the rail peak higher. With the array's estimate the rail peaks
at 1.602 V at ss, 1.32 V, -40 C, against 1.580 V with the heavier load. That
is 48 mV below the project's 1.65 V row limit and at the kit's 1.6 V model
maximum. The bench now uses the array's estimate.

2.4 Undershoot taken for a rail fault
-------------------------------------

The lowest wordline level over a whole write included the ordinary undershoot
of about -32 mV as the driver switches. The window of that measure now starts
when WE falls, where the rail's return to VDD is what is checked.

2.5 Address moved under a raised wordline
-----------------------------------------

The controller clears row_addr as soon as reset is asserted, so a reset during
an access can move the address while WLEN is still high at the decoder. If the
new address reaches the predecoders before the WLEN-gated NAND3 has turned
off, a row that shares a predecode line with the selected one sees a boosted
wordline glitch. With the loop gate closed on a write of 0, the write driver
can then pull that row's stored 1s down.

The reset bench was first run with this controller and the decoder without
latches (revision be0aab8, schematic decoder, boost and line drivers,
extracted cell, column pairs and tile). It read all 20 bits back at tt, ss and
ff. Copies of the ss and ff runs that saved every wordline showed no glitch.
The unselected wordlines stayed at or below 4.84 mV at ss and 10.05 mV at ff,
because WLEN crossed 0.6 V at the decoder 28 ps (ss) and 18 ps (ff) ahead of
the A0 line. That decoder was safe only through the relative speed of two
line drivers, which nothing holds.

Each address bit now passes a latch at the decoder, and the predecoders take
the latch outputs. WLEN cuts the latch's input stage directly on the PMOS side
and through one inverter (WLEN_N) on the NMOS side. The latch opens again only
when HOLD_N has risen through a 0.15/1 um PMOS and HOLD has fallen, after PB_N
is back at VDD. The table gives these edges in a copy of the rowdec bench in
which the address moves from 15 to 0 as WLEN falls (decoder alone, schematic,
revision fd6a185). Times are counted from WLEN crossing VDD/2, on its rise for
the first two columns and on its fall for the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - WLEN_N below 0.4 V (ps)
     - PB_N below VDD - 0.4 V (ps)
     - PB_N above 0.9 VDD (ps)
     - HOLD_N above 0.4 V (ps)
     - HOLD below VDD - 0.4 V (ps)
   * - ss, 1.08 V, -40 C
     - 42
     - 60
     - 286
     - 606
     - 1041
   * - tt, 1.2 V, 27 C
     - 32
     - 39
     - 206
     - 457
     - 750
   * - ff, 1.32 V, -40 C
     - 26
     - 29
     - 138
     - 278
     - 462
   * - ff, 1.32 V, 125 C
     - 26
     - 30
     - 153
     - 402
     - 666

The NMOS side is cut 3 to 18 ps before PB_N falls to VDD - 0.4 V, and the
PMOS side at WLEN's own edge. The latch stays shut for at least twice the time
PB_N takes to return, and no unselected wordline rose above 3.8 mV in these
runs. With the address 1.25 ns ahead of WLEN, as in an access, the far end
of the selected wordline rose 306 ps after the WLEN source's edge at ss,
against 296 ps for the decoder without latches.

With the latches the reset bench read all 20 bits back at tt, ss and ff
(revision fd6a185, netlists as in the former runs), in 2 min 10 s, 2 min 2 s and
2 min 0 s of wall time on one core, and the rows reset_disturb and
reset_coverage now run at those three corners. The address lines now carry
only the latch inputs, so in the run at ss the A0 line crossed 0.6 V 9 ps
before WLEN did. The other benches on the same revision gave a wordline delay of
0.294 ns at ss, 1.08 V, -40 C (rowdec bench, 0.295 ns in the sign-off run of
revision 7a32a7d), a read access of 2.734 ns and 1004.6 mV of bitline signal
at ss, 1.08 V, -40 C (access bench), and 32 words correct with no bit error
and 86 bits checked at tt (pattern bench, 11 min 40 s).

2.6 Latch clock slips
---------------------

Two slips were tried in copies of the reset runs at ss and ff of revision
fd6a185, with every wordline and the 20 stored nodes saved. With the latch
clocks swapped (WLEN_N and HOLD_N in place of WLEN and HOLD, and the reverse)
the latches are transparent while WLEN is high. The bench then failed
reset_disturb with 5 bit errors and 6 words correct at both corners. No
stored bit flipped (the lowest Q of the 20 bits was 0.93 V at ff). Each access
began on the previous access's row until the latch passed the new address,
and during the read of word 0 row 15 rose to 1.37 V at ff.

With the latches reopened by WLEN and WLEN_N alone, without the delay, the
bench read all 20 bits back at ss and ff, and no other wordline rose above
10.4 mV. The bench therefore does not catch a missing delay, and the delay's
margin rests on the decoder runs of section 2.5.

2.7 Power of the address latches
--------------------------------

The power bench at tt gave 332.4 uW net and 334.3 uW drawn with the latches
(``make power-split``, revision fd6a185, extracted cell, column pairs and
tile). A copy of the split run with the decoder of revision be0aab8 gave
329.3 uW, and a copy with the latches and their clock on a supply of their own
put 4.94 uW there. The table gives the parts that moved by more than 0.2 uW.

.. list-table::
   :header-rows: 1

   * - Part
     - Without latches (uW)
     - With latches (uW)
   * - Address latches and their clock
     - 0
     - 4.94
   * - Rest of the decoder, boost and wordlines
     - 18.59
     - 17.60
   * - Address line drivers and lines
     - 3.94
     - 2.82
   * - WLEN line driver and line
     - 5.03
     - 5.49
   * - Total
     - 329.29
     - 332.45

With the cross-pair reset of note 4.17 the power bench gives 320.5 uW net and
322.6 uW drawn at tt (``make power-split``, revision 0b0ab79, extracted cell,
column pairs and tile), and the decoder with its latches, the boost and the
wordlines take 22.5 uW of it.
That change was taken back (section 4.18), and the row stands at 332.4 uW.

The address inverters are gone and the address lines drive only the latch
inputs, so the net cost is 3.2 uW. Most of it is the latch clock, which takes
22 fJ an access with the address held (copy of the rowdec bench at tt), about
2.2 uW at 100 MHz. A minimum PMOS in the HOLD inverter saved 0.07 uW and a
0.3/0.6 um latch output stage 0.2 uW in the same copy, so neither was kept.
The analog power row stays missed.

3. Write driver
===============

3.1 Pull-up sag
---------------

A 3 um pull-up stack let the bitline sag 247 mV while an access device storing
0 fought the write at ss, 1.08 V, -40 C. 5 um holds the sag to 130 mV.

3.2 Settling timed to the held level
------------------------------------

The wdrv bench timed the write of 1 to 90% of the level that the bitline holds
against the fighting access device, and not to 0.9 x VDD as the settling row
asks. With the 5 um pull-up pair of section 3.1 the bitline stays 130 mV below
VDD at ss, 1.08 V, -40 C, which is under 0.9 x VDD, so the row could not have
been met while the bench printed a passing figure. The bench now times the
bitline to 0.9 x VDD and prints an Error line when it does not get there.

The pull-up is now one 5 um PMOS gated by a NAND of WE and DIN (section 3.3).
It keeps the bitline junction of the former enable device, so the bitline
capacitance that the SA reference is matched to is unchanged, and it holds the
sag to 61 mV. With 0.6 um NAND pull-downs the write of 1 took 0.326 ns, and
with 1.0 um it takes 0.260 ns with the 18 um SA input pair on the bitline and
0.270 ns with the 22 um pair (wdrv bench, ss, 1.08 V, -40 C, nominal,
schematic).

3.3 Write energy
----------------

With the control lines driven inside the macro, the write drivers took 105 uW
of the analog power at tt (section 8.2). A one-column testbench outside the
repository holds the write driver, the precharge device, one cell and 15 load
cells on the bitline and loop-gate lines with the array's wire estimates, and
writes 1 and 0 in turn every 10 ns. WE, LO and DIN come from minimum buffers
whose supply is counted. The table gives the energy per write and column at
tt, 1.2 V, and the LC fall time at ss, 1.08 V, -40 C (nominal, schematic).

.. list-table::
   :header-rows: 1

   * - Write driver
     - Energy at tt (fJ)
     - LC fall at ss (ns)
   * - Former: WE_N into a 5 um PMOS pair, 1.5/3 um loop-gate inverters
     - 175.0
     - 0.34
   * - NAND pull-up, 1.5/3 um loop-gate inverters
     - 165.1
     - 0.32
   * - NAND pull-up, 0.8/1.6 um
     - 146.8
     - 0.35
   * - NAND pull-up, 0.5/1.0 um
     - 138.4
     - 0.43
   * - NAND pull-up, 0.3/0.6 um (kept)
     - 132.6
     - 0.58

Most of the former energy was the loop-gate drivers' own gate and drain charge
and not the lines. With minimum drivers the wdrv bench, whose loop-gate lines
carry 20 fF of wire each, settles them in 0.689 ns at ss, 1.08 V, -40 C
(wdrv_lc_ns, nominal), over the 0.3 ns that the plan budgeted and that no row
holds. The loop still opens long before the boost completes and closes long
before WL falls. The write of 1 keeps its margin: 205.8 mV at ss and 196.6 mV
at sf with the minimum drivers, against 205.2 mV at ss with 0.5/1.0 um (write1,
1.08 V, -40 C, nominal).

3.4 Charge sharing between LC and LC_N
--------------------------------------

Sharing charge between LC and LC_N through a switch before each swing was
tried in the testbench of section 3.3, timed inside each write driver from LO
and a delayed copy of it. The drivers were split into stacks that float both
lines while the switch is on. It saved nothing. With 0.4/0.8 um stacks a 1.5
um switch pair gave 152.4 fJ a write, and the same driver with the switch cut
to 0.15 um gave 152.3 fJ. A diode-connected switch, which needs no window end,
gave 149.0 fJ against 148.3 fJ. Both are above the 132.6 fJ of plain minimum
drivers. Each line carries only about 25 fF, so sharing can save about 17 fJ
on each edge of a column, and the switch gates, the stacks and a delay long
enough for the lines to settle through the switch add about as much gate
charge on LO and its delayed copies. The write driver has no equaliser.

3.5 Clamped loop-gate levels
----------------------------

Stopping LC one NMOS threshold above VSS and LC_N one PMOS threshold below VDD
while the loop is open, through diode-connected devices next to the lines,
saved 15.6 fJ a write and column (117.0 fJ in the testbench of section 3.3).
With the LC clamp the write of 1 failed the write1_settled row: QB was 158 mV
at edge 2 and the margin fell to 147.6 mV (write1, ss, 1.08 V, -40 C,
nominal), because N6 then sits at its threshold and passes QX = 0 back to Q.
The LC_N clamp alone raised the margin to 268.2 mV at ss and 352.1 mV at sf
(-40 C, nominal), because P7 at its threshold passes the rising QX to Q, and a
copy of the power bench outside the repository gave 277.9 uW at tt against
284.8 uW without it (22 um SA, nominal, schematic). It also leaves P7 fighting
every write of 0 and was not run through the pattern or the slow-clock run, so
neither clamp is used.

3.6 Loop gate opened on a write of 1 alone
------------------------------------------

Every column used to open its loop gate on every write, and the loop-gate
drivers and lines took 87 uW of the 346.9 uW of analog power at tt (split of
the power bench in the architecture's power budget, section 5). LC now comes from a NAND of LO and DIN in each write driver and LC_N from
an inverter on LC, so the loop opens only in a column that writes a 1. A write
of 0 pulls Q down through N1 against P4 with the loop closed (section 1.5), and
the column's LC and LC_N lines stay still. The table lists the loop-gate
devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W/L (um)
   * - XNC1, XNC2
     - NAND pull-down, gates LO and DIN in series
     - 0.6/0.13 each
   * - XPC1, XPC2
     - NAND pull-ups, gates LO and DIN
     - 0.6/0.13 each
   * - XNC3, XPC3
     - LC_N inverter, gate LC
     - 0.6/0.13 and 0.6/0.13

The series pair is twice the former 0.3 um inverter NMOS, so LC falls about as
fast as before, and one 0.6 um PMOS raises it as the former inverter did. LO
now drives 1.2 um of gate in each column against 1.8 um before, and DIN drives
1.2 um more.

The wdrv bench first timed the LC and LC_N edges from the first LO pulse,
which is a write of 0 and no longer moves the lines. The measures would have
timed the write of 1 ten nanoseconds later from the first LO edge. They now
trigger on the second LO pulse, and the bench prints the largest excursion of
LC and LC_N through the write of 0 (wdrv_lc_still_mv) and an Error line when
the lines are not measured. LC dips by 15 mV there, through the gate charge of
the NAND as LO moves, and the project row wdrv_loop_still holds that move to
100 mV. The same bench on the former driver (revision f595737, schematic, ss,
1.08 V, -40 C) printed 1093 mV for it and stopped with the Error line, because
LC fell on the write of 0.

LC_N now follows the slow LC edge through its inverter instead of a separate
stage from LO. With a 0.3 um inverter NMOS the slowest loop-gate edge was
LC_N falling as the loop closes, 1.271 ns after LO, against 0.689 ns with the
former drivers (wdrv bench, ss, 1.08 V, -40 C, nominal, schematic). The
inverter NMOS was widened to 0.6 um, which shares the NAND's diffusion in the
layout, and LC_N now falls in 0.945 ns. The slowest edge is LC_N rising as the
loop opens, 1.215 ns after LO on the schematic and 1.289 ns on the extracted
write driver (LC falls in 0.715 ns, LC rises in 0.743 ns and LC_N falls in
1.000 ns). The loop still opens before the boost completes and closes about
1.5 ns before the wordline falls, and no row holds these edges. The bitline
settles in 0.275 ns (wdrv_settle, at most 0.3 ns) and sags 58.9 mV against the
fighting access device (wdrv bench, ss, 1.08 V, -40 C, nominal, extracted write
driver, revision 1567dfa).

The write of 1 keeps its margin. With the former driver the write1 bench gave
130.3 mV for mean - 3 sigma at sf and the new driver 131.7 mV (40 samples,
1.08 V, -40 C, default seeds, schematic throughout).

3.7 Drawn write driver
----------------------

The loop-gate devices are drawn as one NMOS stack (LC_N, VSS, MC, LC) and one
PMOS stack (VDD, LC, VDD, LC_N). DIN reaches both NAND gates on a poly bar on
the left and LO on one on the right, and the inverter gates at the outer ends
of the two stacks are contacted to LC beyond them. The write driver is
16.38 um long, 0.03 um more than before.

DIN first came down to the NAND on a Metal2 track 0.23 um from the bitline
over about 4 um (revision d69790e). The extracted column pair then gave 1.04 fF between BL_A and
DIN_A, where about 1 fF moves the amplifier's mean offset by 7 mV
(section 7.8). DIN now runs on Metal3 from its pin down to a via stack beside
the NAND, and the coupling is 0.27 fF. The table compares the extracted
column pair of the former driver (revision f595737) with the present one
(revision 65ca5d7), capacitance only, from ``signoff run signoff/tile.toml``,
as the total capacitance of each net.

.. list-table::
   :header-rows: 1

   * - Net
     - Former driver (fF)
     - NAND loop-gate driver (fF)
   * - BL_A, BL_B
     - 12.85, 15.89
     - 12.97, 16.01
   * - LC_A, LC_N_A
     - 1.27, 2.12
     - 3.11, 2.07
   * - DIN_A
     - 1.27
     - 2.98
   * - LO
     - 2.96
     - 2.98

The Metal3 corner at that via stack first failed M3.c1 (Metal3 endcap
enclosure of Via2) in the write driver and in every block that contains it,
and the Metal3 now runs 0.145 um past the via. ``signoff run
signoff/tile.toml`` then passed DRC on all 8 drawn blocks and LVS on all 16
items, with the write0_time row met and the pending sa_resolve row open
(revision 65ca5d7).

The offset bench on the new column pair gave a sigma of 5.57 mV at ff for the
lower amplifier, against 4.71 mV with the former driver (40 samples, default
seeds, extracted column pair, revisions c16f577 and f595737, the former
rebuilt outside the repository), while the mean moved from -12.145 to
-12.142 mV. The offsets of the same sample numbers are uncorrelated between
the two runs (correlation 0.05). The extracted netlist lists the pair's
devices in a new order once the write driver is drawn differently, so each
amplifier device takes other mismatch draws, and a sigma from 40 samples
scatters by about 11%. No circuit of the amplifier changed. The other corners
gave 4.50 mV at tt, 3.80 mV at ss, 4.44 mV at sf and 4.94 mV at fs, with means
from -3.04 to 9.41 mV, so the sa_offset row (at most 6 mV) holds with less
room at ff than before.

3.8 Runs with the NAND loop-gate driver
---------------------------------------

The table gives the write1 bench over 40 samples at 1.08 V, -40 C on both
seed sets (extracted cell, write driver and precharge device with the decoder
on its schematic, revision 1567dfa). QB at edge 2 was at most 4.47 mV on the
default seeds and 3.13 mV on seed set 2 (write1_settled, at most 100 mV).

.. list-table::
   :header-rows: 1

   * - Corner, seeds
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
   * - ss, default
     - 188.6
     - 25.03
     - 113.5
   * - sf, default
     - 182.2
     - 21.58
     - 117.5
   * - ss, seed set 2
     - 188.2
     - 27.06
     - 107.0
   * - sf, seed set 2
     - 181.7
     - 23.60
     - 110.9

The pattern bench wrote the checkerboard and its inverse into every word and
read them back with no bit error, 32 words correct and 86 bits checked, at
every corner (``signoff sim signoff/twiline.toml pattern --corner C``, the
corner's own supply and temperature, extracted cell, column pairs and tile).
The run at tt was made first, on revision d69790e, whose write driver still
brought DIN to the NAND on Metal2, and the runs at ss, ff, sf and fs on
revision 1567dfa. The run at tt was repeated on the circuits of revision
1567dfa with the same result. Each run took 465 to 489 s of CPU time on one
core. The reset bench, which cuts a write of word 15 in its first cycle, read
the 20 bits of the other words back without error at tt (revision c16f577).

The power bench at tt gave 304.5 uW net and 307.4 uW drawn (revision 1567dfa,
extracted cell, column pairs and tile), against 346.9 uW net and 349.6 uW
drawn in the sign-off run of revision 14c96b9, whose circuits the former
driver belongs to. The net saving of 42.4 uW comes from the loop-gate lines
of the columns that write a 0, which no longer swing, less the extra gate and
wire on DIN. It was not split further. The analog power row (at most 300 uW)
is still missed by 4.5 uW.

4. Sense amplifier
==================

4.1 Input pair in triode
------------------------

The first SA (4/0.5 um inputs, 1/0.25 um cross-coupled NMOS) had 14 mV of offset
sigma. With one group of devices mismatched at a time, the cross-coupled NMOS
alone gave 12.4 mV, so the input pair gave almost no gain. It ran at high
overdrive and entered triode before the latch decided. A wide, short pair
(12/0.18 um) with a 4/0.25 um cross-coupled NMOS and 2/0.25 um pull-ups gives
4.6 mV at tt. The stronger pull-ups also removed a 0.3 to 0.5 V glitch on OUT.

4.2 Tail too weak
-----------------

A 0.6 um tail lowered the offset but resolved in 0.6 ns at ss. The 2 um tail
resolves in 0.28 ns.

4.3 Reference capacitor larger than the bitline
-----------------------------------------------

The reference MIM was first sized to the 20 fF bitline estimate. A charge
measurement at tt, 1.2 V gave 19.4 fF for the bitline outside the SA (16 cells,
wire estimate, precharge and write driver), and the rppd adds about 1.9 fF at
the reference node. The reference side was 2.5 fF too large, and kickback put
about +11 mV of mean offset on the SA at tt (about -7 mV for each fF of
difference). A 3.36 um square MIM (17.5 fF) matches the bitline, and the offset
bench now carries 19.4 fF. The mean offset at tt went from +11.3 mV to -2.8 mV,
and the sigma from 4.63 mV to 4.50 mV (40 samples).

4.4 Offset at the fast corner
-----------------------------

The first sign-off run gave 6.47 mV of offset sigma at ff, 1.32 V, 125 C (40
samples), over the 6 mV row, while the other four corners passed. The input
pair loses gain at ff, so more of the cross pair mismatch reaches the input.
Wider inputs at the same 0.18 um length help most. Longer inputs (16/0.25 um)
gave 6.36 mV, a larger cross pair alone 6.27 mV, and a wider tail made it worse.
The table lists the candidates, each run as a copy of the SA with the offset
bench at ff (40 samples) and the sa bench at ss, 1.08 V, -40 C (nominal). The
resolution time of the 12 um pair comes from an earlier sa run, made before the
reference capacitor of section 4.3 was resized.

.. list-table::
   :header-rows: 1

   * - Input pair
     - Offset sigma at ff (mV)
     - sa_read_ns at ss, -40 C
   * - 12/0.18 um
     - 6.47
     - 0.279
   * - 16/0.18 um
     - 5.45
     - 0.323
   * - 18/0.18 um
     - 5.07
     - 0.348
   * - 20/0.18 um
     - 4.76
     - 0.374

The SA uses 18/0.18 um. It misses the 0.3 ns resolution budget of the plan,
which stays in signoff/pending. The read access row keeps about 2 ns to spare,
because sae fires 2.5 ns after the wordline edge whatever the SA speed.

4.5 Energy per decision
-----------------------

The SA with 12 um inputs took 129 fJ a decision at tt, twice the 65 fJ budget,
and the wider pair of section 4.4 takes 160 fJ (sa bench in the sign-off run).
The macro still meets the analog power row with 259 uW at tt (power bench in
the same run), so the budget is kept as a stretch row and not yet met.

4.6 Reference recovery between reads
------------------------------------

With VR fed through its filter alone, reset pulls the input device's channel
up with X2 and the tail, and the gate capacitance lifts VR about 0.3 V above
VREF. The 16 reference nodes then drain through the shared 1 kOhm with a time
constant near 2 ns, so VR was still 32 to 38 mV high at the next sae (access
bench at ss, 1.08 V, -40 C, schematic). A read of 1 right after a read of 0
lost half of its 64 mV budget.

A PMOS switch from VREF to VR while precharge is on (1.0/0.13 um, gate on
PRE_N) was tried first. VR was still 19.2 mV high at the second sae, because
the 16 kicked nodes pull the shared line up with them and it settles with a
1.2 ns time constant, and because the switch couples the PRE_N edge into VR.
The switch now sits in series between the filter and VR and opens while sae
is high. VR floats through the decision as the bitline does, reset returns
the kick charge to VR itself, and VR comes back to VREF without the overshoot.
The SA keeps its ports. The table gives VR less the VREF source just before
the sae of the read of 1 (margin bench, nominal, schematic).

.. list-table::
   :header-rows: 1

   * - Reference path
     - Latch
     - ss, 1.08 V, -40 C (mV)
     - ff, 1.32 V, 125 C (mV)
   * - filter alone
     - 18 um pair
     - 36.6
     - 37.2
   * - switch to VREF while PRE_N is low
     - 18 um pair
     - 19.2
     - not run
   * - series switch open while sae is high
     - 18 um pair
     - -0.5
     - not run
   * - series switch open while sae is high
     - 22 um pair (kept)
     - -1.7
     - 8.0

With 40 samples and default seeds the last row gives -1.8 mV at ss, 7.8 mV at
ff and 8.2 mV at fs, with a sigma under 0.2 mV (margin bench, schematic). The series switch is 0.5/0.13 um, which keeps
the channel charge that it leaves on VR to a few mV.

At ff and fs the tail node floats up through the input pair during reset and
lifts VR through the gate capacitance, and 8 mV of it is left at sae. That is
a quarter of the residual without the switch.

4.7 Offset in the column
------------------------

The offset bench used an ideal 19.4 fF for the bitline while the reference MIM
followed the cap corner. It now measures the SA in its own column, with 16
load cells, the precharge, the write driver and the 9 fF wire estimate, and
BL set through 200 kOhm so that it floats through the decision like a read
bitline. The figure is BL - VR just before sae, and an offset outside the
+/-80 mV search range prints nan with an Error line.

With VR cut off during the decision, the 1.9 fF of the filter no longer
counts on the reference side, and the mean offset at ff went to -17.4 mV with
the 3.36 um MIM. The mean moves about 9 mV for each fF of MIM, and ss lies
about 18 mV above ff, because the MIM follows the cap corner and the bitline
junctions the process. A 3.44 um MIM puts tt near -1 mV, ss at +6 mV and ff
at -12 mV. A negative mean is harmless to the read of 0, which keeps more than
200 mV of signal, and helps the read of 1.

4.8 Offset sigma with the floating reference
--------------------------------------------

With VR cut off during the decision, the 18 um pair gave 5.66 mV of offset
sigma at ff, over the 5.1 mV that leaves 15% margin on the 6 mV row. Folding the devices into fingers lowers the X-node
capacitance and the resolution time, but the pair then integrates for less
time and the sigma rose to 6.40 mV. The table lists the candidates, each run
with the offset bench at ff, 40 samples, default seeds, schematic. Inputs are
at 0.18 um, the cross pair and pull-ups at 0.25 um.

.. list-table::
   :header-rows: 1

   * - Inputs (um)
     - Cross pair (um)
     - Pull-ups (um)
     - MIM (um)
     - Mean (mV)
     - Sigma (mV)
   * - 18
     - 4
     - 2
     - 3.36
     - -17.4
     - 5.66
   * - 18
     - 4
     - 2
     - 3.44
     - -10.0
     - 5.71
   * - 18, six fingers
     - 4, two fingers
     - 2, two fingers
     - 3.36
     - -13.9
     - 6.40
   * - 18
     - 3
     - 2
     - 3.36
     - -16.9
     - 6.12
   * - 18
     - 6
     - 2
     - 3.36
     - -18.0
     - 5.17
   * - 18
     - 4 at 0.35 um
     - 2
     - 3.36
     - -18.5
     - 5.67
   * - 18
     - 4
     - 3
     - 3.36
     - -17.0
     - 5.58
   * - 20
     - 4
     - 2
     - 3.36
     - -17.9
     - 5.38
   * - 20
     - 6
     - 2
     - 3.44
     - -11.0
     - 4.96
   * - 22
     - 6
     - 3
     - 3.44
     - -11.3
     - 4.70

The SA uses 22 um inputs, a 6 um cross pair and 3 um pull-ups. The table gives
the offset at every corner for the default seeds and for a second set
(``--seed 2``), 40 samples each, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, default seeds (mV)
     - Sigma, default seeds (mV)
     - Mean, seed 2 (mV)
     - Sigma, seed 2 (mV)
   * - tt
     - -1.5
     - 3.61
     - -1.1
     - 3.83
   * - ss
     - 6.3
     - 4.69
     - 6.4
     - 3.76
   * - ff
     - -11.3
     - 4.70
     - -12.4
     - 4.55
   * - sf
     - -4.1
     - 4.56
     - -4.3
     - 3.89
   * - fs
     - -2.5
     - 4.57
     - -3.0
     - 4.09

The worst sigma is 4.70 mV at ff, 22% under the 6 mV row.

4.9 Resolution at the smallest read signal
------------------------------------------

The sa bench now resolves a read of 1 with BL 50 mV below VDD against VREF
36 mV high, and a read of 0 with BL 400 mV below VDD against VREF 36 mV low.
BL is held through 1 MOhm, so it floats through the decision like a read
bitline.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read of 1 (ns)
     - Read of 0 (ns)
     - sa_read_ns
   * - ss, 1.08 V, -40 C
     - 0.471
     - 0.703
     - 0.703
   * - ss, 1.08 V, 125 C
     - 0.364
     - 0.354
     - 0.364
   * - tt, 1.2 V, 27 C
     - 0.218
     - 0.220
     - 0.220

The row of 0.3 ns is missed at ss at both temperatures, and it stays in
signoff/pending. The read of 0 in the cold is the slowest case. BL at
VDD - 400 mV leaves M1 almost off, and the kick of the tail edge pulls the
floating VR down by a few hundred mV, so M2 is left with little overdrive.
With the filter alone VR recovers part of that kick during the decision, and
the SA before these changes took 0.418 ns (read of 1) and 0.379 ns (read of 0)
in the same bench and corner, but that recovery is what overshoots at reset
(section 4.6). Folding the 18 um devices into fingers gives 0.371 ns and
raises the sigma at ff from 5.66 to 6.40 mV, and a 3 um tail on top gives
0.325 ns at 6.91 mV (read of 0, ss, 1.08 V, -40 C, nominal). The offset row
is the specification's and binds, and the read access row keeps its margin
because sae fires at edge 2 and dout is latched 2.5 ns later, so the wider
pair is kept. In the macro a read of 0 at ss, -40 C brings BL to about 20 mV
by sae (margin bench), far below the 400 mV budget.

4.10 Energy per decision
------------------------

The sa bench counts the SA's supply over a decision and its reset, and the
charge that its sae input takes from the line driver, averaged over the two
reads of section 4.9. At tt, 1.2 V, 27 C the SA takes 143 fJ a decision, and
the SA before these changes took 150 fJ in the same bench. Sixteen SAs at
50 MHz of reads draw about 115 uW. The 65 fJ stretch row stays unmet.

4.11 Margin bench
-----------------

The margin bench reads 0 on row 14 and then 1 on row 15 in the next access,
with one full column and 15 reduced ones on the shared VREF through its
1 kOhm. A reduced column is an SA with its filter, a precharge device, one
access device that reads 0, one that reads 1, and 17.5 fF for the rest of the
bitline, so that it kicks the shared line as a real column does. Every read
was correct at ss, ff and fs with 40 samples and default seeds (schematic),
and the read-0 signal at sae was at least 1051 mV (mean - 3 sigma).

A corner of 40 samples took 410 to 475 s with two processes. The deck now sets
reltol = 1e-3 and a 50 ps step, and takes 217 to 227 s. Against the tighter
setting, nominal at ss and ff, the reference residual moved by 0.1 mV and the
read-0 signal by up to 9 mV, and over 40 samples at ff the bitline of the read
of 1 at sae moved by 13 mV. Every read stayed correct.

Note that the read of 1 in this bench sees BL about 30 mV above VDD at sae,
because the PRE_N and wordline edges couple into the floating bitline and
leakage of 15 zeros over 2.5 ns is small. The bench therefore does not reach
the 50 mV droop of the budget, and even the SA before these changes read
correctly in it with VR 37 mV high. The sa bench carries the budget's
smallest signal instead.

4.12 Reference MIM against the extracted column
-----------------------------------------------

With the column simulated from its extracted layout, the mean offset at tt
fell from -1.5 mV to -30.2 mV (offset bench, tt, 40 samples, default seeds,
extracted column, 3.44 um MIM). The drawn column adds 9.0 fF of wire to the
bitline, 3.6 fF of it in the write driver and 4.9 fF in the SA, and 4.7 fF to
VR (``signoff extract signoff/twiline.toml twiline_column``), and the cells'
wire is 0.74 fF a cell against the 0.56 fF of the former estimate. A 3.74 um
MIM gave -7.2 mV and the 3.80 um MIM that is kept gives -1.5 mV. The table
gives the offset of the kept SA in the extracted column (40 samples, default
seeds).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
   * - tt
     - -1.5
     - 4.02
   * - ss
     - 8.7
     - 3.59
   * - ff
     - -12.7
     - 5.05
   * - sf
     - -3.7
     - 4.04
   * - fs
     - -2.6
     - 4.44

The margin bench's reduced columns carry 23.9 fF of lumped bitline load in
place of 17.5 fF, for the same reason.

4.13 Energy at kept devices
---------------------------

Three changes that keep every device's size were tried against the present
SA: X1 and X2 reset through the cross pair instead of their own reset devices
XR3 and XR4, shared drains of the input pair, and 0.15 um reset devices in
place of 0.3 um. A change was to be kept only where the offset sigma of
neither amplifier rose at any corner on either seed set and the margin bench
stayed free of errors. Each change was first run on the schematic, from a
scratch copy of the worktree (``signoff sim signoff/twiline.toml sa --corner
tt --schematic`` and ``--corner ss``, and the offset bench at tt and ff with
40 samples and the sign-off seeds). The table gives the energy per decision
at tt, sa_read_ns at ss, 1.08 V, -40 C and the offset sigma of the lower and
upper amplifier.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Energy (fJ)
     - sa_read_ns (ns)
     - Sigma at tt (mV)
     - Sigma at ff (mV)
   * - Present SA
     - 151.9
     - 0.443
     - 3.54 / 4.57
     - 4.31 / 5.13
   * - X1 and X2 reset through the cross pair
     - 132.0
     - 0.387
     - 3.70 / 3.75
     - 4.03 / 3.93
   * - Input drains shared (4.18 um2 in place of 7.48 um2)
     - 137.0
     - 0.405
     - 3.60 / 4.68
     - 4.60 / 5.39
   * - Reset devices of 0.15 um
     - 149.7
     - 0.444
     - 3.52 / 4.62
     - 4.38 / 5.20
   * - Cross-pair reset and reset devices of 0.15 um
     - 129.1
     - 0.388
     - 3.73 / 3.73
     - 4.13 / 4.02

The drawn input pair already shares every X row between two fingers of one
device, and the extracted M1 and M2 carry 4.18 um2 of drain each, so the
shared drains are the drawn SA as it stands. The schematic's unshared 7.48 um2
only overstates its X nodes, and no further sharing fits in a stack whose rows
alternate between drain and tail. The 0.15 um reset devices take 2.2 fJ off a
decision and raise the sigma at ff on both amplifiers, alone and on top of the
cross-pair reset, so they were rejected and not drawn. A 0.15 um diffusion
cannot hold a contact, so they would also need a wider diffusion at each end.

The cross-pair reset removes two devices and two gates on SAE. In reset, L and
R rise to VDD through XR1 and XR2, and X1 and X2 follow through M3 and M4 to
about a threshold below VDD, so they swing less at each decision. It was
drawn and run in full on a scratch copy (extracted SA and column pair, MIM
3.80 by 4.64 um, offset bench with 40 samples on the sign-off seeds and on
``--seed 2``, sa bench at tt and ss, margin bench with 40 samples at ss, ff and
fs). The table gives the offset sigma of the lower and upper amplifier on both
seed sets against the present SA in the same benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Present, sign-off seeds (mV)
     - Present, seed 2 (mV)
     - Cross-pair reset, sign-off seeds (mV)
     - Cross-pair reset, seed 2 (mV)
   * - tt
     - 3.78 / 3.61
     - 4.25 / 4.52
     - 3.28 / 2.61
     - 3.27 / 2.85
   * - ss
     - 3.39 / 3.26
     - 3.91 / 3.89
     - 2.87 / 2.48
     - 3.12 / 2.98
   * - ff
     - 4.71 / 4.44
     - 5.04 / 5.59
     - 4.24 / 3.20
     - 3.80 / 3.06
   * - sf
     - 3.83 / 3.64
     - 4.17 / 4.52
     - 3.40 / 2.76
     - 3.43 / 2.80
   * - fs
     - 4.07 / 3.92
     - 4.56 / 4.95
     - 3.69 / 2.89
     - 3.61 / 2.83

The drawn change takes 132.9 fJ a decision against 151.6 fJ, resolves in
0.363 ns against 0.416 ns at ss, 1.08 V, -40 C, and lowers the sigma at every
corner on both amplifiers and both seed sets. The margin bench read every bit
at ff and fs, and at ss 39 of the 40 samples. Sample 35 at ss gave no figure,
because ngspice found no operating point: gmin stepping, source stepping and
the transient operating point all failed with a singular matrix and a
timestep too small. The same deck converges with XR3 and XR4 put back, either
in the column pair alone or in the 15 reduced columns alone (hand runs of the
sample's deck), and it fails as well with an early drawing of the latch of
section 7.9. Without its own reset devices, X1, X2 and the tail are held in
reset by subthreshold currents alone, which in the cold are far below the
solver's conductance floor. A check that cannot run fails, so the change was not kept,
although it is the largest of the levers. It would save about 14 uW at the
rates of the power bench if the margin bench found that operating point, for
example from an initial condition on X1, X2 and the tail of every SA.

4.14 Load junction, edge track and reference MIM
------------------------------------------------

The load cells that stand for the unsimulated cells of a column gave N1
0.102 um2 and 1.28 um of bitline junction, while the drawn cell's N1 has
0.1485 um2 and 1.59 um on BL and 0.159 um2 and 1.205 um on Q (``signoff
extract signoff/tile.toml twiline_cell``). twiline_cell_access now takes both
from the drawn cell, which adds about 0.7 um2 of junction to each bitline of
16 cells. Column A of the column pair also gets the neighbour's track that it
lacked (section 7.10), and the latch stacks and the BL route of section 7.9
changed the amplifier's own load on BL.

The MIM was then sized again on the lower amplifier, whose mean offset moves
with the process through the bitline junctions and with the capacitor corner
through the MIM, so its spread from ss to ff is fixed and the MIM can only
centre it. The table gives the nominal offset of the lower and upper amplifier
for four MIM lengths at a width of 3.80 um on the drawing with separators of
section 7.9, and for the kept length on the final drawing (offset bench with
``--samples 0`` on scratch copies, extracted column pair, mV).

.. list-table::
   :header-rows: 1

   * - MIM (um)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 3.80 x 4.64
     - -17.8 / -15.3
     - -8.4 / -5.9
     - -25.9 / -24.0
     - -17.6 / -15.7
     - -14.9 / -13.1
   * - 3.80 x 5.20
     - -1.6 / 0.3
     - 7.2 / 9.7
     - -10.5 / -9.2
     - -3.3 / -1.4
     - -1.9 / 0.0
   * - 3.80 x 5.27
     - 0.3 / 2.2
     - 9.1 / 11.6
     - -8.6 / -7.4
     - -1.4 / -0.2
     - 0.0 / 1.3
   * - 3.80 x 5.40
     - 3.4 / 5.3
     - 12.2 / 14.7
     - -5.5 / -4.9
     - 1.1 / 2.9
     - 2.5 / 3.8
   * - 3.80 x 5.24, final drawing (kept)
     - 0.3 / 2.2
     - 9.1 / 10.9
     - -8.6 / -8.0
     - -2.0 / -0.2
     - 0.0 / 1.3

The 5.24 um length puts ss and ff at the same distance from zero on the lower
amplifier of the final drawing. The table gives the mean and sigma of the input offset of the final
SA on the sign-off seeds and on ``--seed 2``, 40 samples each (offset bench,
extracted column pair, lower / upper amplifier, mV). The sign-off mean is the
figure of the sa_offset_mean row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, sign-off seeds (mV)
     - Sigma, sign-off seeds (mV)
     - Mean, seed 2 (mV)
     - Sigma, seed 2 (mV)
   * - tt
     - 0.4 / 1.1
     - 3.37 / 3.56
     - -0.8 / 0.9
     - 3.57 / 3.47
   * - ss
     - 9.0 / 10.2
     - 3.09 / 3.31
     - 8.1 / 10.1
     - 3.22 / 3.03
   * - ff
     - -8.5 / -8.9
     - 4.13 / 4.33
     - -9.6 / -9.0
     - 4.37 / 4.64
   * - sf
     - -1.5 / -1.2
     - 3.37 / 3.64
     - -2.6 / -1.3
     - 3.66 / 3.62
   * - fs
     - 0.3 / 0.1
     - 3.63 / 3.98
     - -0.9 / 0.0
     - 3.95 / 3.89

The worst sigma is 4.64 mV (upper amplifier, ff, seed 2) against 5.59 mV
before (upper amplifier, ff, seed 2), so both amplifiers keep the 15% margin
to the 6 mV row on both seed sets. Against the SA before these changes, the
sigma fell at every corner on both amplifiers and both seed sets except the
upper amplifier on the sign-off seeds at ss (3.31 against 3.26 mV) and fs
(3.98 against 3.92 mV), and at sf, where it stayed at 3.64 mV. The mean of the
lower amplifier lies between -8.5 mV (ff) and 9.0 mV (ss) on the sign-off
seeds and between -9.6 and 8.1 mV on seed 2, against -12.1 to 9.4 mV before.

The upper amplifier now has a row of its own, sa_offset_upper, which holds its
sigma of 40 samples to the specification's 6 mV at the five corners, beside
sa_offset on the lower one.

4.15 Energy of the common-centroid latch
----------------------------------------

The latch stacks of section 7.9 cost energy. The table compares the SA before
and after the changes of sections 4.14, 7.9 and 7.10 (extracted SA and column
pair, sa bench at tt and ss, offset bench and margin bench with 40 samples,
sa_resolve bench of the tile configuration). Offset figures cover both
amplifiers, both seed sets and the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Final
   * - Energy per decision at tt (fJ)
     - 151.6
     - 170.3
   * - sa_read_ns at ss, 1.08 V, -40 C (ns)
     - 0.416
     - 0.412
   * - SAE to OUT with 64 mV of input at ss (ns)
     - 0.344
     - 0.335
   * - Worst offset sigma, lower amplifier (mV)
     - 5.04 (ff, seed 2)
     - 4.37 (ff, seed 2)
   * - Worst offset sigma, upper amplifier (mV)
     - 5.59 (ff, seed 2)
     - 4.64 (ff, seed 2)
   * - Mean offset, lower amplifier, sign-off seeds (mV)
     - -12.1 (ff) to 9.4 (ss)
     - -8.5 (ff) to 9.0 (ss)
   * - Margin bench errors at ss, ff and fs
     - 0, 0, 0
     - 0, 0, 0
   * - Reference MIM (um)
     - 3.80 x 4.64
     - 3.80 x 5.24

The final SA takes 18.7 fJ more a decision, which at the power bench's rate of
decisions is about 14 uW, and the power bench was not run with it. The dummies
sit beside L, R, X1 and X2, which swing at every decision, and the stacks add
diffusion and wire to them (L and R 8.1 fF of wire against 5.0 fF, X1 and X2
8.6 fF against 7.1 fF). The drawing with separators between X1 and X2 took
178.8 fJ and 0.230 ns at tt. Hand runs of its sa deck at tt with one kind of
device taken out of the extracted SA at a time put the two separators at
10.6 fJ, the NMOS dummies beside L and R at 5.8 fJ and the PMOS dummies at
2.2 fJ, and 160.3 fJ were left with all of them out. The diffusion break that
replaced the separators took 8.4 fJ off. The Metal4 plane under BL costs
1.2 fJ (sa bench at tt with the plane left out of a scratch copy of the drawing
with separators).

The margin bench read every bit with the final SA at ss, ff and fs (40
samples each, sign-off seeds, extracted column pair), with a read-0 signal of
at least 907 mV (mean - 3 sigma, ss). With XR3 and XR4 in place it found the
operating point of every sample. In the cold the resolution time is a little
shorter than before on both benches, 0.412 against 0.416 ns and 0.335 against
0.344 ns. At ss, 1.08 V, 125 C the sa bench gives 0.376 ns against 0.347 ns,
so the cold case still sets the sa_resolve row.

4.16 Cross-pair reset on the common-centroid latch
--------------------------------------------------

The cross-pair reset of section 4.13 was tried again on the latch of section
7.9, with XR3 and XR4 removed from the schematic and the drawing and every
other device at its size. In the drawing the two remaining reset devices sat
one pitch above the pull-ups, so the amplifier kept its 44.09 um and the
column pair its drawing, and the X1 and X2 tracks ended at the cross pair.
``signoff run signoff/tile.toml`` gave DRC clean and LVS match on every block
(26 devices in the amplifier). The change was not kept, because the margin
bench still lost samples at ss, and the SA is the one of section 4.15.

The margin deck was given a nodeset (``.nodeset``, not ``.ic``) on X1, X2 and
TAIL of each of its 16 amplifiers, because in reset these nodes are held by
subthreshold currents alone. In sample 1 at ss they lie about 0.10, 0.04 and
0.12 V below VDD (hand run of the sample's deck). The table gives the samples
that gave no figures in the margin bench with 40 samples on the sign-off seeds
(working tree, extracted SA and column pair). No sample that ran read a bit
wrongly.

.. list-table::
   :header-rows: 1

   * - Margin deck
     - ss
     - ff
     - fs
   * - Nodeset 0.1, 0.1 and 0.2 V below VDD
     - 20 and 34, no operating point
     - none
     - none
   * - Nodeset 0.10, 0.04 and 0.12 V below VDD
     - 18, no operating point
     - none
     - none
   * - No nodeset (stopped after 17 samples)
     - 1 and 6, trip sweep failed
     - not run
     - not run

Samples 18, 20 and 34 find their operating point without a nodeset (hand runs
of their decks to 0.1 ns), and sample 35, which failed in section 4.13, now
converges with it. Without a nodeset the transient of samples 1 and 6 ran, but
the DC sweep that follows it found no operating point, so their trip point
and hold margin were lost. Each variant thus moves the failure to other
samples. ``.option noopiter`` and ``gminsteps=100`` did not rescue sample 18
with the closer nodeset. The operating point of a deck with many of these
amplifiers at ss stays fragile, and a bench that cannot run fails.

The other benches ran with every figure. The table compares the SA of section
4.15 with the cross-pair reset. The energy and sa_read_ns come from the sa
bench at tt and ss (``signoff sim signoff/twiline.toml sa --corner tt,ss``),
the resolution with 64 mV of input from ``signoff run signoff/tile.toml``, and
the read access from the access bench at ss, which found its operating point
at both temperatures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Section 4.15
     - Cross-pair reset
   * - Energy per decision at tt (fJ)
     - 170.3
     - 149.3
   * - sa_read_ns at ss, 1.08 V, -40 C (ns)
     - 0.412
     - 0.369
   * - sa_read_ns at ss, 1.08 V, 125 C (ns)
     - 0.376
     - 0.356
   * - SAE to OUT with 64 mV of input at ss (ns)
     - 0.335
     - 0.319
   * - Read access at ss, -40 C / 125 C (ns)
     - not run
     - 2.661 / 2.689

The offset bench was run with 40 samples at the five corners on the sign-off
seeds and on ``--seed 2``. The table gives the sigma of the lower and upper
amplifier against section 4.14.

.. list-table::
   :header-rows: 1

   * - Corner
     - Section 4.14, sign-off seeds (mV)
     - Section 4.14, seed 2 (mV)
     - Cross-pair reset, sign-off seeds (mV)
     - Cross-pair reset, seed 2 (mV)
   * - tt
     - 3.37 / 3.56
     - 3.57 / 3.47
     - 3.74 / 3.03
     - 2.84 / 3.35
   * - ss
     - 3.09 / 3.31
     - 3.22 / 3.03
     - 3.52 / 2.85
     - 2.74 / 3.08
   * - ff
     - 4.13 / 4.33
     - 4.37 / 4.64
     - 4.33 / 3.75
     - 3.42 / 4.22
   * - sf
     - 3.37 / 3.64
     - 3.66 / 3.62
     - 3.95 / 3.14
     - 2.97 / 3.56
   * - fs
     - 3.63 / 3.98
     - 3.95 / 3.89
     - 4.04 / 3.32
     - 3.09 / 3.81

On the sign-off seeds the lower amplifier's sigma rose at every corner, by
0.20 mV (ff) to 0.58 mV (sf), and on seed 2 it fell at every corner, by 0.48
mV (ss) to 0.95 mV (ff). The upper amplifier fell everywhere except at ss on
seed 2 (3.08 against 3.03 mV). With the cross-pair reset the two seed sets
give the lower amplifier sigmas 0.78 to 0.98 mV apart, against at most 0.32
mV for the SA of section 4.14. Most of the rise on the sign-off seeds comes
from sample 36, which lies 2.3 to 3.1 sigma above the mean at every corner
(3.07 mV at ss without it). Over the 80 samples of both seed sets the sigma is
lower than in section 4.14 at every corner on both amplifiers, by 0.00 mV (ss
and sf, lower amplifier) to 0.49 mV (ff, upper amplifier). The offset would
not have stood in the way of the change.

The mean offset moved towards zero at ss and ff. The table gives the mean of
the lower and upper amplifier from the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Section 4.14, sign-off seeds (mV)
     - Cross-pair reset, sign-off seeds (mV)
     - Cross-pair reset, seed 2 (mV)
   * - tt
     - 0.4 / 1.1
     - -0.4 / 1.8
     - -0.8 / 0.4
   * - ss
     - 9.0 / 10.2
     - 6.8 / 9.3
     - 6.5 / 8.0
   * - ff
     - -8.5 / -8.9
     - -6.9 / -6.0
     - -7.5 / -7.0
   * - sf
     - -1.5 / -1.2
     - -2.0 / -0.1
     - -2.5 / -1.4
   * - fs
     - 0.3 / 0.1
     - -0.5 / 0.9
     - -1.0 / -0.3

The change would save 21.0 fJ a decision, about 16 uW at the power bench's
rate of decisions, more than the 18.7 fJ of the common-centroid latch. It can
be kept once the margin deck finds the operating point of every sample at ss.

4.17 Cross-pair reset with the read cells written at the start
--------------------------------------------------------------

X1 and X2 were reset through the cross pair, as in section 4.16, on the SA of
section 7.12, and section 4.18 tells why the change was taken back. XR3 and XR4 are removed from the schematic and the drawing
(section 7.13), and every other device keeps its size and place, the
dummies of section 7.12 included. Each figure below comes from the extracted
SA and column pair, with the decoder, line drivers and load cells as
schematics, in runs on the working tree that became revision c34e5b7.

The margin deck with the rshunt and gmin options of section 6.10 and no
nodeset lost 8 of its 40 samples at ss (``signoff sim signoff/twiline.toml
margin --corner ss -j 2``, sign-off seeds, 18.3 min of wall time). Samples
13, 22 and 33
found no operating point before the transient, and samples 1, 14, 25, 28
and 37 none at the first point of the trip-point sweep. A nodeset on X1, X2
and TAIL of the 16 amplifiers, at their values in sample 13 (0.17, 0.15 and
0.19 V below VDD, from a hand run of its operating point), left samples 12
and 18, both before the transient (22.0 min).

Hand runs of sample 12's deck to 0.1 ns showed the .ic on Q and QB of the
two read cells to be the trigger. With it the operating point failed, and
with the same four values given as a nodeset in its place the first gmin
stepping found it. A nodeset cannot hold the data, though. In a whole run of
sample 1 with it, source stepping left a 0 in the cell meant to hold 1, and
the read of 1 failed. The deck now writes the two cells through 100 Ohm
behavioural pulls that fade out between 0.4 and 0.5 ns, before the first
wordline. ngspice solves the operating point with the pull source at its dc
value of 0, so the cells start free, and the trip-point sweep sees no pull.
The nodeset stays, because the trip-point sweep, which never saw the .ic,
failed without it. With pulls and
nodeset, sample 11 still failed before the transient, and it converged with
1000 Newton iterations for the operating point in place of 100 (``.option
itl1=1000``). With that option and the .ic, sample 12 still failed.

With the three changes the margin bench gave every figure of its 120 samples
and no read error (``signoff sim signoff/twiline.toml margin --corner
ss,ff,fs -j 2``, sign-off seeds, 29.7 min of wall time). Three samples (9 and
31 at ss, 4 at fs) reached their operating point only by source stepping.
The 32 samples at ss that also ran in the first deck give the same figures
within 0.04 mV. The table gives the bench's rows.

.. list-table::
   :header-rows: 1

   * - Row
     - ss
     - ff
     - fs
   * - Read errors in 40 samples
     - 0
     - 0
     - 0
   * - Read-0 signal, mean - 3 sigma (mV)
     - 927.5
     - 1312.2
     - 1026.7
   * - Read-1 hold margin, mean - 3 sigma (mV)
     - 547.3
     - 716.9
     - 613.8
   * - Q of the cell read as 1 after its read, lowest sample (mV)
     - 1079.9
     - 1320.0
     - 1080.0

The table compares the other figures with those of section 7.12 on the SA
with XR3 and XR4. The sa bench ran at tt and ss (``--corner tt,ss -j 1``,
47 s), the tile configuration at ss with 64 mV of input (``signoff run
signoff/tile.toml``, 20 s), the leakage bench at ff (2.7 min), the access
bench at ss (2.7 min) and the power bench at tt (``signoff sim signoff/twiline.toml
power --corner tt -j 1`` followed by the split of ``make power-split`` on
its run folder, 5.3 min).

.. list-table::
   :header-rows: 1

   * - Figure
     - Section 7.12
     - Cross-pair reset
   * - Energy per decision at tt (fJ)
     - 185.7
     - 163.4
   * - sa_read_ns at ss, 1.08 V, -40 C (ns)
     - 0.445
     - 0.401
   * - sa_read_ns at ss, 1.08 V, 125 C (ns)
     - not run
     - 0.400
   * - SAE to OUT with 64 mV of input at ss (ns)
     - 0.350
     - 0.335
   * - Hold leakage at ff, 1.32 V, 125 C (nA a bit)
     - 21.4
     - 21.4
   * - Read access at ss, worst of -40 C and 125 C (ns)
     - 2.77
     - 2.72
   * - Analog power at tt (uW)
     - 329.3
     - 317.5

The power bench's split puts 127.5 uW in the SAs, 42.3 uW in the loop-gate
drivers and lines, 62.4 uW in precharge, 11.2 uW in the write drivers,
49.1 uW in the line drivers and lines (SAE 15.7 uW), 18.6 uW in the decoder,
boost and wordlines and 6.5 uW in the cells. The split of section 7.12's
drawing was not run. The analog power row stays missed by 17.5 uW.

The offset bench ran with 40 samples at the five corners on the sign-off
seeds and on ``--seed 2`` (16.0 and 15.9 min on one core). The table gives
the sigma of the lower and upper amplifier.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sign-off seeds (mV)
     - Seed 2 (mV)
   * - tt
     - 2.59 / 3.46
     - 3.48 / 3.11
   * - ss
     - 2.38 / 3.23
     - 3.28 / 2.81
   * - ff
     - 3.24 / 4.00
     - 4.17 / 3.76
   * - sf
     - 2.69 / 3.58
     - 3.61 / 3.22
   * - fs
     - 2.93 / 3.71
     - 3.86 / 3.46

The worst sigma is 4.17 mV (lower amplifier, ff, seed 2), so both amplifiers
keep 30% to the 6 mV row on both seed sets. At ff on the sign-off seeds,
the one corner that section 7.12 gives, the lower amplifier fell from 4.53
to 3.24 mV and the upper one rose from 3.93 to 4.00 mV. The table gives the
mean offset of the lower and upper amplifier from the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sign-off seeds (mV)
     - Seed 2 (mV)
   * - tt
     - 5.5 / 5.7
     - 6.7 / 5.3
   * - ss
     - 10.2 / 11.1
     - 11.3 / 10.8
   * - ff
     - 3.0 / 1.5
     - 4.2 / 0.9
   * - sf
     - 4.0 / 4.0
     - 5.3 / 3.6
   * - fs
     - 6.8 / 6.3
     - 8.1 / 5.8

The lower amplifier's mean on the sign-off seeds runs from 3.0 mV (ff) to
10.2 mV (ss), against 1.2 to 11.4 mV in the reruns of section 7.12, inside
the 15 mV of the sa_offset_mean row. The reference MIM was not sized again.

The change is kept. It takes 22.3 fJ off a decision and 11.8 uW off the
analog power, and brings sa_read_ns at ss from 0.445 to 0.401 ns, which is
still over the 0.3 ns budget.

4.18 Cross-pair reset taken back
--------------------------------

The sign-off run of revision f47299f, the first with the cross-pair reset of
section 4.17 and the address latches of section 2.5 together, failed two rows
(``.ci/run`` on a clean clone pinned to two cores). The pattern bench read 2
bits wrong at tt (31 words correct) and 4 bits at ff (30 words), while ss, sf
and fs read every bit. The margin bench found no operating point for samples
14 and 31 at ss ("timestep too small" at the transient's operating point),
although the same deck had run all 120 samples on the revision without the
latches. The same run gave the trip-point sweep as the slow part of a margin
sample. With 50 Newton iterations a point it fell back to gmin and source
stepping at most points (42 s of a 76 s sample at ss, sample 12), and 200
iterations a point took the sample to 25 s with the same figures to 0.01 mV
and gave sample 31 its figures (hand runs of the samples' decks).

The cause of the pattern errors was not found in the time left. The SA with
its own X-node reset devices (XR3 and XR4, section 4.15) and the margin deck of
section 6.10 are therefore back, and analog power stands at 332.4 uW with the
latches (section 2.7). The whole sign-off of that tree (revision 187e31b, ``.ci/run`` on a clean
clone, eight cores) read every bit at the five corners of the pattern bench,
gave figures for all 120 margin samples with no read error, and met every row
but analog power and sa_resolve, which are pending. Section 6.11 gives the
run time. The cross-pair reset stays
the largest lever left on the SAs, and a pattern run at tt and ff must be part
of its checks.

5. Controller and co-simulation
===============================

5.1 Port width of d_cosim
-------------------------

A vector port wider than 32 bits hung ngspice, because the Icarus interface
packs each port into one 32-bit word. The co-simulated module has one 20-bit
input and one 32-bit output, and the three counts of the pattern run share a
7-bit report field that the deck selects after the run.

5.2 Run time of the pattern
---------------------------

ngspice lowers trtol from 7 to 1 when XSPICE devices are present. With gear and
reltol = 1e-4 the pattern took 20 min 52 s at tt, over the 15 minute budget.
``set xtrtol=7`` in the pattern and power decks restores the usual value, and
the pattern deck sets reltol = 1e-3 for itself because it is a functional
check. A comparison run moved the access timing by about 13 ps. The pattern now
takes 9 to 11 minutes a corner.

5.3 Icarus
----------

``within`` is a keyword in SystemVerilog, and Icarus wants a cast where an enum
is assigned from ``?:``. Both were rewritten.

5.4 Falling-edge outputs against a full-cycle budget
----------------------------------------------------

The controller's flow first gave row_addr and din the same 1.0 ns output delay
as the other macro lines. They are launched on the falling edge, so only 0.15 ns
of the half period was left for the clock tree, the register and the output
buffer, and din[12] missed by 0.784 ns at the slow corner (flow bench, routed
and extracted, 5% derate). The macro needs them only by the rising edge that
raises wl_en, because the decoder settles while wl_en itself is launched and
buffered. Their output delay is now 0 ns against that edge, and din[12] meets
it with 0.19 ns to spare.

5.5 Reset bound in the controller's timing
------------------------------------------

rst_n was first bounded by a one-period set_max_delay with its hold side
dropped. OpenSTA timed the recovery paths under it, but once the controller
sampled rst_n on a clock edge (section 5.7), check_setup reported the port
without an input delay and the sampling register as an unconstrained endpoint,
so the flow bench stopped
with an Error line. rst_n now has the host's input delays, so its release is
held to recovery and removal checks at every register. The worst recovery slack
is 0.23 ns at the slow corner, and the worst removal slack is 0.090 ns at the
fast corner (flow bench, routed and extracted, 5% derate).

5.6 Hold buffers on sa_out
--------------------------

With a 0.1 ns minimum input delay on sa_out, the flow put a delay cell
(sg13g2_dlygate4sd3_1, 0.63 ns at the slow corner) on each SA output to meet
hold at the fast corner, and the read-data setup slack fell to 0.01 ns at the
slow corner. The SA moves only after an sae edge, and sae leaves this block no
sooner than 0.37 ns after the clock edge at the fast corner, ahead of the line
buffer, the macro's driver and the SA. The minimum delay is now 0.5 ns, the
delay cells are gone and the read-data setup slack is 0.65 ns.

The binding path was then the half-cycle path from the request flags through
the 16 din enables to the falling-edge registers, with 0.0037 ns of setup
slack at the slow corner and -0.021 ns after a further flag was added (flow
bench, routed and extracted, 5% derate). Section 5.7 gives the fix.

5.7 Reset during an access
--------------------------

A reset during an access cleared row_addr and din in the same step that wl_en
and we fell. The decoder could then select another row for a moment while the
loop gates were still open, and write the old or cleared data into it. The
controller now sets the next address and data on the rising edge that takes a
request, or that sees rst_n low, and copies them to row_addr and din on the
following falling edge, with no logic between the two registers. The address
and data therefore move at least half a cycle after wl_en and we have fallen,
and rst_n must be held across one rising and the following falling edge of
clk. The half-cycle path is a register-to-register copy, and the flow bench
gives 0.119 ns of setup slack at the slow corner after the change (routed and
extracted, 5% derate).

The reset bench (benches/reset.sp) stores FFFF in the tile's words and in the
words one address bit away from 15, starts a write of 0000 into word 15 and
resets the controller 1.25 ns after edge 1, with the loop gates open. All 20
transistor bits of the eight words read back as 1 at tt (reset bench, 2.1
minutes of one core, extracted cell, column pairs and tile, schematic decoder,
boost and line drivers). The first controller, run once in the same bench, also
read every bit back at tt, so the drawn decoder did not pass the glitch to a
cell there. The hazard is shown by the model bench instead, where an address
change under a raised write wordline makes every word unknown. With the first
controller the model counted one such access and read the eight words as
unknown, and with the repaired one it counts none.

The half-cycle copy left row_addr and din unknown in reset until the clock
had run, and note 5.9 replaced it with a reset at the instant rst_n falls and
address latches at the decoder (note 2.5).

5.8 Bounded waits in the logic benches
--------------------------------------

The controller's own bench waited for ready with no limit, and a controller
whose ready stuck low kept it running and printing for good. Every wait in the
controller bench and in the bench around the model now has a bound of 8
cycles, each bench has a watchdog by cycle count, and at most 20 failure lines
are printed. The controller bench prints sequence_failures, and the bench
around the model prints failures and unknown_outputs, which the rows
ctrl_bench and ctrl_reset hold. The bench around the model ends normally
whatever it found, so that its figures reach the rows, while the controller
bench, which runs in ``make test``, stops with an error.

5.9 Outputs unknown in reset
----------------------------

With the half-cycle copy of note 5.7, row_addr and din stayed unknown from the
instant reset was asserted until a rising and then a falling clock edge had
passed, and both logic benches excused them until then. The address and data
registers now have the asynchronous reset of the sequence registers, so every
output is known from the reset instant with the clock running or stopped. Both
logic benches check all outputs from that instant with no exemption, and each
adds four cases that start their own controller at time 0: reset with the host
idle and the clock stopped for three cycles, reset after three clock edges
with the registers still unknown, reset from time 0 with a write requested,
and reset released on a rising edge. While reset is held every output must be
at its reset value, and after the release a write (and in the bench around the
model its read) must go through.

The controller of revision eca55be, run once in the new benches, gave 31
unknown outputs and 12 failures in the controller bench and 33 unknown outputs
in the bench around the model. The repaired one gives none (``make sequence``,
``make logic``). A reset can now move the address while WLEN is still high at
the decoder, which note 2.5 answers with address latches. The flow bench gives
0.052 ns of setup slack and 0.136 ns of hold slack at the slow corner, and
0.106 and 0.085 ns at the fast corner (routed and extracted, 5% derate).

6. Benches
==========

6.1 Supply inside the control block
-----------------------------------

A deck's ``{vdd}`` is not visible inside ``.control``. The decks copy it with
``.csparam vsup={vdd}`` and use ``$&vsup``.

6.2 Measures lost after a second analysis
-----------------------------------------

In write1, measures of the transient were no longer visible after the DC sweep
that finds the trip point. Q at edge 2 is copied into a control variable before
the sweep.

6.3 Conditional in a let
------------------------

The ``?:`` operator inside ``let`` returned the wrong branch. The worst of two
values is computed as (a + b + abs(a - b)) / 2.

6.4 Vectors in the control language
-----------------------------------

``vector(4)`` returns 0 1 2 3 and not zeros, so the table of stored values in
the access deck was wrong until it was multiplied by 0.

6.5 Probes in the extracted tile
--------------------------------

signoff renames a probe one level below a listed cell (``xcol.xsa.vr`` becomes
``xcol.xsa_vr``) but not through the macro, which is included and not
listed. The access bench lost VR and OUTB of column 15 and printed errors
until it named the extracted tile's flat nets
(``xmacro.xtile.xcolumn_15_xsa_vr``).

6.6 Run time on extracted netlists
----------------------------------

With the extracted cells, columns and tile, the access bench did not finish
in its 10 minutes at ss, 1.08 V, -40 C, and the power bench not in its 15
minutes at tt, both at reltol = 1e-4. Both decks now set reltol = 1e-3, as the
pattern does, and xtrtol = 7. The access bench then takes about 4.5 minutes
at ss and gives 2.73 ns (extracted tile). The effect of the looser tolerance
on the access time and the power was not measured on the extracted
netlists, because the tighter runs did not finish.

6.7 CPU time of the whole CI run
--------------------------------

The whole ``.ci/run`` of revision d9ec214 on a clean clone took 53 min of wall
time and 376 CPU-minutes (user time), nearly twice the 200 CPU-minute budget.
The run folders' file times give the share of each bench (minutes of one
core, summed over its runs, with eight runs at once).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - pattern
     - 5
     - 149.5
   * - write1
     - 80
     - 62.3
   * - margin
     - 120
     - 54.5
   * - offset
     - 200
     - 39.9
   * - boost
     - 11
     - 16.9
   * - leakage, power, access
     - 4
     - 27.0
   * - snm, rowdec, sa, wdrv
     - 206
     - 4.7

Three changes cut the time without touching a device of the design. The
unsimulated cells of a column share one loop-gate load of their summed width
(twiline_cell_gates), while each keeps its own access device on its own
wordline. A 60 ns part of the pattern at tt then took 81 s against 111 s,
with KLU as the solver (97 s with KLU alone). KLU took the margin bench from
18.2 to 15.7 s a sample with the same figures to seven digits (ss, sample 1).
The write-1 and boost decks printed every 5 ps, which also set their largest
step. A 25 ps step moved the write-1 margin by 0.3 mV (ss, -40 C, sample 1)
and halved the run, and a 20 ps step moved the boost levels by 2 mV or less
(ss, 1.08 V, -40 C) at a third of the run. The offset search stops after
eight halvings in place of ten, which leaves its result within 0.31 mV of
the threshold and saves two of its twelve transients.

With these changes and the column pair, the whole ``.ci/run`` of revision
88c7ea7 took 33 min of wall time and 254 CPU-minutes, still over the budget.
The pattern took 88 minutes of one core over its five corners, the margin
bench 47, the offset bench 41 and write-1 22. Three more changes followed.
The pattern deck uses trapezoidal integration, which took a 60 ns part at tt
from 94 to 75 s (a looser reltol of 2e-3 gave 82 s and was not taken). The
margin deck had lost its KLU option in the merge of the column pair and has
it again. The offset search no longer fires both ends of its range before it
starts. It fires an end only when the search never crossed it, so that an
offset outside the range still prints nan, and it gave the same offsets as
before on two samples at ff and nan on copies with a 5 mV range. Trapezoidal
integration, a 20 ps step and KLU in the offset deck, and trapezoidal
integration in the margin and write-1 decks, saved 10 % or less each and were
not taken, as was trapezoidal integration in the access deck, which moved
the read access at ss, 1.08 V, -40 C by 24 ps.

The run of revision 6619f38 took 29.6 min and 227 CPU-minutes. The planted
boost fault took about 20 of them, because its row, write1_settled, reran
all 80 write-1 samples. It is now caught by boost_write_level, which the
boost bench gives from 11 short runs: with the plate grounded the write level
at ss, 1.08 V, -40 C falls to 1.045 V against the 1.25 V row. The write-1
deck sweeps the trip point in 5 mV steps in place of 1 mV, which moved the
interpolated trip point by 0.03 mV (ss, -40 C, sample 11) and took a fifth
off the run. The whole ``.ci/run`` of revision 4e0252b then took 23.5 min of
wall time and 179 CPU-minutes on 8 cores. Of these the pattern took 65.7
minutes of one core, the margin bench 37.2, the offset bench 28.6 and write-1
14.3 (run folders' file times).

The mismatch draws follow the order of the devices in the netlist, so a run
with fewer load devices gives each cell and SA another draw. The write-1
spread at ss, -40 C went from 23.75 to 25.28 mV (limit 30 mV) and the 3 sigma
margin from 123.8 to 114.3 mV on the same seeds (write1, ss, 40 samples).
Sample 11, rerun on each netlist at both steps, moved by 0.3 mV with the
step, while the cell's own DC trip point moved from 499.1 to 509.2 mV between
the netlists. The loads do not reach that trip point, so the shift is the new
draw of the cell.

6.8 CPU time with the model and the controller's benches
--------------------------------------------------------

The model bench, which runs the access deck at each of the five corners, the
reset bench, the flow and the two new faults took the whole ``.ci/run`` of
revision 100cb65 to 27 min 22 s of wall time and 207 CPU-minutes, over the
200 CPU-minute budget. The access deck ran seven times in that run (twice in
the access bench and five times in the model bench), at about 3.7 minutes of
one core each. With KLU and trapezoidal integration, as in the pattern and
reset decks, it takes 1 min 43 s at ss, 1.08 V, -40 C (access bench, extracted
tile, column pairs and cell, schematic decoder, boost and line drivers). Against a run at the
sign-off tolerance (gear, reltol = 1e-4, 6 min 7 s), which gave 2.6996 ns of
read access and 0.8909 ns of bitline-limited access, gear at reltol = 1e-3
read 9.6 ps and 12.5 ps longer and the trapezoidal rule at reltol = 1e-3 read
14.2 ps and 4.8 ps shorter. The access deck now uses KLU and the trapezoidal
rule, and the whole ``.ci/run`` of revision 14c96b9 took 25 min 16 s and 191
CPU-minutes. Two later runs with the same circuits and benches, on revisions
966646d and ecf6375, took 206 and 211 CPU-minutes, so the whole run is at the
budget and over it in two of three runs. In the run of ecf6375 the pattern
took 69 minutes of one core, the margin 41, the offset 24, the model 23 (of
which the access deck 12), the write-1 14, the leakage 9 and the power 8. The
next cuts to try are KLU in the power deck and in the model's control and
column decks, which left the margin figures unchanged to seven digits.
The trapezoidal rule was also tried on the margin bench (two samples at ss
and at ff). It took the same time a sample and moved the read-1 droop by 2.4
mV at ff, so the margin bench keeps gear.

The same comparison at ff, 1.32 V, 125 C, made after that run on the model
bench's access deck, is less even. The reference gave 2.6040 ns and 0.3230
ns, gear at reltol = 1e-3 read 7.7 ps shorter and 7.8 ps longer, and the
trapezoidal rule 28 ps and 17 ps shorter, 5.3% of the bitline-limited access.
The read access row is held at ss, where the rule reads 0.5% short of the
reference against a 4.5 ns limit with 1.8 ns to spare. At ff the model's
bitline-limited access of 0.3329 ns is 8.9% longer than the trapezoidal run,
which is the figure of the model_access row there, and 3.1% longer than the
reference.

6.9 One corner from a repeated option
-------------------------------------

``signoff sim`` with ``--corner sf --corner fs`` ran fs alone, because the
last option replaced the first, and printed rows whose figures looked like a
run of both. The runs of the write-0 and write-1 benches were made again
with ``--corner sf,fs``, which the tool takes as a list.

6.10 Operating points of the margin deck
----------------------------------------

On the merged design (common-centroid latch, NAND loop-gate driver and the
read-1 trip point of section 1.7) the margin bench lost one of its 40 samples
at ss, 1.08 V, -40 C in two ways (``signoff sim signoff/twiline.toml margin
-j 7``, working tree). Sample 29 found no operating point before the
transient. gmin stepping, source stepping and the transient operating point
all failed, because the SA tails sit in reset on subthreshold currents below
the solver's conductance floor. ``.option rshunt=1e12`` (1 TOhm from every
node to ground) let the sample run, and its figures (1007.4 mV of read-0
signal, 569.8 mV of read-1 hold margin) lie among those of the other samples.
Sample 3 then failed in the DC sweep that finds the read cell's trip point,
whose first point solves the whole deck without the transient's initial
conditions. An ``option gmin=1e-10`` given after the transient, before the
sweep, let it run (489.8 mV trip point). Reversing the sweep or 200 gmin and
source steps did not. Neither option touches the transient's figures by more
than a leak of tens of picoamperes. The cross-pair reset of section 4.16 was
not run again with these options. Section 4.17 gives the further changes that
let the deck run it.

6.11 Two-core run time with the cross-pair reset
------------------------------------------------

The whole ``.ci/run`` of revision f47299f on a clean clone with an empty HOME,
pinned to two cores (``taskset -c 0,1``), took 105 min 44 s and ended with
exit 2 (section 4.18). The margin bench took 42.7 minutes of it (19.7 at ss,
10.3 at ff, 12.8 at fs), or 59 s of one core a sample at ss against 31 s at
ff, because the trip-point sweep fell back to gmin and source stepping at ss
(section 4.18). The reset bench
at its two new corners took about 4 minutes and the planted faults 46 s. The
other benches together took 61.5 minutes, so even with the margin deck of the
SA with its own X-node reset the run stays above the budget of about 80
minutes. The revision after it, with that SA and deck back, was run whole on
eight cores only (README).

7. Layout
=========

The cell is drawn with plain shapes by ``layout/twiline_tile.py`` on a pitch of
3.32 by 3.75 um (12.45 um2). NMOS devices sit below the PMOS devices, and the
substrate tie and NWell tie run along the VSS and VDD edges. Rows are mirrored
in y, so that neighbouring rows share rails and ties. BL, LC and LC_N run on
Metal2 along the column and WL on Metal3 across the row. Gate pitches are wider
than the contacted minimum where a gate contact sits between two Metal1 lines,
and the QX node crosses from NMOS to PMOS on a Metal2 jumper so that the Q gate
can reach Q on Metal1. The jumper runs near the middle between LC and LC_N,
and the LC_N gate is contacted to the right of the LC line, which keeps the
loop-gate lines clear of QX and Q (section 7.7).

The column periphery is drawn by the same script under the kit's logic rules.
The write driver hangs below row 0, mirrored so that its VSS rail and substrate
tie join those of the row. The precharge device follows, and then the sense
amplifier, which is two column pitches wide. Two columns therefore share one
periphery unit (``twiline_column_pair``, section 7.8), in which the two
amplifiers are stacked. The full tile (``twiline_tile``) places the unit of
columns 14 and 15 below the cells of columns 12 to 15. The picture beside
these notes (``twiline_tile.png``) shows the full tile and is generated by
``make tile-image``.

Periphery devices have horizontal gates stacked along the column, so a wide
device is folded into fingers no wider than the column allows. Gates of one
net meet on a poly bar beside the stack. Node rows reach vertical Metal2
tracks and the control lines cross on Metal3. VDD and VSS are joined between
blocks on Metal4, as are the amplifier's SAE lines inside it. Device widths
are named constants at the head of the periphery section of the script.

The input pair, the cross pair and the pull-ups of the sense amplifier each
lie in one stack on its centre line, in common centroid with a dummy gate at
each end (section 7.9). The input pair is one stack of 8 finger pairs of
2.75 um in ABBA ABBA order, and a dummy finger at each end has its gate,
source and drain on the tail. The output inverters and the reset devices are
mirrored about the centre line, with the BL side (XR1, XR3, XNO, XPO) on the
left and the VR side on the right. BL reaches the input pair's gates from
above and VR from below. The reference resistor is drawn as 4 straight rppd
segments of 9.5 um in series below the amplifier, and the switch between the
resistor and VR sits in its own well between them. The MIM is drawn at the
schematic's 3.80 by 5.24 um over the input pair, with its 0.6 um Metal5
enclosure.

The table gives the figures of ``signoff run signoff/tile.toml`` on the
extracted layouts (capacitance only). The area is signoff's bounding box, which
includes the well and implant overhang beyond the pitch.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Hold leakage per bit at ff, 1.32 V, 125 C (nA)
   * - twiline_cell
     - 15.28
     - 4.61
     - 10.1
   * - twiline_tile_cells (4 x 4)
     - 222.59
     - 71.7
     - 8.94

The table gives the drawn size of each periphery block and the figures of the
same run on its extracted layout at the slow corner (ss, 1.08 V, -40 C), where
each bench is slowest. Sizes are the placement outlines, and the area is
signoff's bounding box.

.. list-table::
   :header-rows: 1

   * - Block
     - Outline (um)
     - Area (um2)
     - Wiring (fF)
     - Bench at ss
   * - twiline_precharge
     - 3.32 x 1.89
     - 7.18
     - 1.18
     - 25 fF bitline from 0 V to VDD - 10 mV in 0.446 ns (limit 2 ns)
   * - twiline_wdrv
     - 3.32 x 16.32
     - 62.13
     - 15.9
     - 25 fF bitline from VDD to 10% of VDD in 0.215 ns (limit 0.3 ns)
   * - twiline_sa
     - 6.64 x 44.09
     - 313.92
     - 57.6
     - SAE to OUT in 0.335 ns with 64 mV of input (limit 0.3 ns)
   * - twiline_column_pair
     - 6.64 x 108.79
     - 786.44
     - 180.3
     - none
   * - twiline_periphery_row
     - 53.12 x 108.79
     - 5852.8
     - 1438
     - none
   * - twiline_tile
     - 14.78 x 123.79
     - 1830.1
     - 251.1
     - none

The amplifier, column pair, row and tile rows come from a run of
``signoff run signoff/tile.toml`` on the common-centroid latch of section 7.9
with the MIM of section 4.14, which passed DRC and LVS on every drawn block.

The amplifier misses its resolution budget at the slow corner. Its schematic
takes 0.355 ns in the same bench (``signoff sim signoff/tile.toml sa_resolve
--corner ss --schematic``), so the margin has to come from the amplifier's
sizing. The drawn amplifier is faster than its schematic because neighbouring
fingers share their diffusion, which the schematic's junction areas do not
assume.

In the extracted tile BL14 and BL15 carry 19.8 and 21.7 fF of wiring
(``signoff extract signoff/tile.toml twiline_tile``, capacitance only),
against 3.0 to 3.9 fF on BL12 and BL13, which end at the cells. Section 7.8
gives the split between the two columns of the pair.

7.1 Two contacts in a 0.6 um diffusion
--------------------------------------

The first drawing put two contacts on each 0.6 um NMOS diffusion, and DRC found
Cnt.c (0.07 um Activ enclosure of Cont) at every upper contact. Two contacts
with their spacing and enclosure need 0.64 um of Activ. Each NMOS diffusion now
has one contact.

7.2 Control variable named like a node
--------------------------------------

In the cell hold bench, ``let q0 = 0`` after the transient replaced the node
vector q0 with a scalar, so the state check measured nothing. The measured
variables are named state0 and state1.

7.3 Rule script outside the sign-off configuration
--------------------------------------------------

The LU.b and wide-metal script was first run as a command bench of the tile
configuration. signoff refuses a command bench that does not read the
extracted netlist, so the script runs from ``make rules``, which ``make check``
calls on the drawn tile.

7.4 Tie contacts at the joint with row 0
----------------------------------------

Once the write driver was mirrored under row 0, its substrate tie contacts
lay 0.17 um below those of the row at the same x, and DRC of the tile found
Cnt.b (0.18 um contact space). The write driver's tie contacts are offset by
0.4 um along the rail.

7.5 Metal1 area of narrow devices
---------------------------------

A node row of a 0.3 um device is a single contact under a 0.26 by 0.21 um
strip, and DRC found M1.d (0.09 um2) on the reset devices' VDD rows. Every
node row is drawn at least 0.44 um long.

7.6 Metal2 notch at the bitline jog
-----------------------------------

The amplifier's bitline track first ran past the jog that brings BL to the
column's bitline position, which left a 0.06 um notch between the track's end
and the stub (M2.b). The track now stops on the jog.

7.7 Loop-gate line capacitance
------------------------------

LC and LC_N swing rail to rail in every column on every write, and in the
first drawing each carried more wire than the bitline. The extracted 4 x 4
tile of cells (``signoff extract signoff/tile.toml twiline_tile_cells``,
capacitance only, each net's capacitors summed and divided by 4) gave 1.23 fF
a cell on LC and 1.31 fF on LC_N against 0.74 fF on BL. The largest parts
were LC to the QX jumper (0.53 fF), which ran 0.21 um beside LC for 2.24 um,
and LC_N to Q and to QX (0.35 and 0.34 fF) through the 0.29 um LC_N bar
between the Q bar and the upper QX pad.

The jumper now starts 0.27 um higher on a longer lower QX pad and runs near the
middle between LC and LC_N. The LC_N bar is 0.16 um wide and sits 0.30 um from
the Q bar instead of 0.18 um, the LC_N gate is contacted 0.2 um to the right of the LC line,
and the shared PMOS source contact at VDD sits 0.32 um higher, which shortens
the VDD stub under LC_N. The pitch is unchanged. The table gives the wire per
cell before and after (extracted tile, same method).

.. list-table::
   :header-rows: 1

   * - Line
     - Before (fF)
     - After (fF)
   * - BL
     - 0.74
     - 0.74
   * - WL
     - 0.81
     - 0.81
   * - LC
     - 1.23
     - 1.10
   * - LC_N
     - 1.31
     - 1.16

LC still sees 0.38 fF of QX and LC_N 0.36 fF, because the jumper has to run
between the two lines. The VSS and VDD contacts under LC_N keep the QX pads
from reaching past it, and the gates from QB to Q sit at the contacted
minimum pitch, so more room between the lines needs a wider cell. The array
netlist and the offset and margin benches carry the new figures.

Four other changes were tried on the extracted tile and dropped. LC_N moved
0.17 or 0.27 um to the right of its contact column on jogs along the rails
raised BL to 0.77 or 0.79 fF and LC_N to 1.32 or 1.35 fF, through the next
column's bitline, the rails and the Q gate pad. VSS and VDD stubs moved out
from under LC_N raised LC_N from 1.26 to 1.28 fF, because a stub beside the
line couples more than one beneath it. A QX jumper on Metal3, with WL moved
down to 0.45 um, lowered LC to 1.04 fF but left LC_N at 1.27 fF and raised BL
to 0.84 fF and WL to 1.06 fF through the longer WL pad beside BL. A 0.29 um
LC_N bar gave 1.35 fF on LC_N against 1.26 fF with a 0.21 um bar.

With the new cell the read SNM at fs, 1.08 V, 125 C is 105.7 mV for mean
minus 3 sigma with a sigma of 15.1 mV (snm, 40 samples, default seeds,
extracted cell), as before. The write of 1 at ss, 1.08 V, -40 C gives 123.8 mV
for mean minus 3 sigma with a sigma of 23.8 mV, and QB is at most 46.7 mV at
edge 2 (write1, 40 samples, default seeds, extracted cell), against 121.4 mV,
23.8 mV and 59.9 mV with the former cell.

7.8 Column pair
---------------

The sense amplifier is two column pitches wide, so the periphery is drawn as
one unit for two columns (``twiline_column_pair``, 6.64 by 108.79 um), and
eight units abut below the 16 columns. The write drivers and precharge devices
of column A (left) and column B (right) sit side by side at their own pitches.
Column B's blocks are not mirrored, because the cells repeat unmirrored along
the row and the bitline and loop-gate tracks of both columns have to meet
them. A routing channel follows, then the two amplifiers. The upper amplifier
is flipped in y, so that both take their bitline at the edge they share.
Column A feeds the upper amplifier and column B the lower one.

The table gives the floor plan from the top. The origin is the lower edge of
row 0.

.. list-table::
   :header-rows: 1

   * - Part
     - y (um)
     - Content
   * - Write drivers
     - 0 to -16.32
     - both columns, mirrored in y, VSS rail shared with row 0
   * - Precharge
     - -16.32 to -18.21
     - both columns
   * - Channel
     - -18.21 to -20.61
     - bitline and supply vias, Metal1 joining the precharge ties
   * - Upper amplifier
     - -20.61 to -64.70
     - column A, flipped in y
   * - Lower amplifier
     - -64.70 to -108.79
     - column B

Both bitlines leave Metal2 in the channel, cross the upper amplifier on
Metal5 and return to Metal2 0.45 um from the shared edge, where each
amplifier's own BL track ends. Under the upper amplifier's MIM plate, which is
VSS on Metal5, they drop to Metal4 for 7.2 um. The tracks lie at x = 2.11 um
(A) and 4.20 um (B). Each run is 47.2 um long, 39.9 um of it on Metal5.
Column B's run is 0.66 um shorter between its vias, so its track goes on past
its turn by that much and both bitlines carry the same length of each metal.
Inside the amplifiers the two runs are mirror images.

The two amplifiers' SAE, VREF, VDD and VSS are joined inside the unit: SAE on
Metal4 along the left edge across the shared edge, VREF on Metal5 at
x = 6.24 um between the two VREF lines, VSS on Metal4 at x = 6.45 um between
the two ground lines, and VDD through the supply straps. VDD and VSS come
down from the write drivers' tie and rail on Metal4 at x = 5.215 and
1.895 um. OUT_A leaves the upper amplifier on Metal5 and passes the lower one
along its left edge, beside its MIM plate. OUT_B runs down on Metal4 at
x = 1.40 um. Both end at the lower edge of the unit, where a logic row can
reach them.

The table gives the ports of the unit.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - BL_A, BL_B, LC_A, LC_B, LC_N_A, LC_N_B
     - Metal2
     - upper edge, on the cells' tracks
   * - DIN_A, DIN_B
     - Metal3
     - pads in the write drivers
   * - WE, LO, PRE_N, SAE, VREF
     - Metal3
     - lines across the unit
   * - OUT_A
     - Metal5
     - lower edge, x = 0.40 um
   * - OUT_B
     - Metal4
     - lower edge, x = 1.40 um
   * - VDD, VSS
     - Metal1
     - write drivers' tie and rail

Eight units abutted (``twiline_periphery_row``, 53.12 by 108.79 um) pass DRC
and LVS (704 devices, 87 ports) in ``signoff run signoff/tile.toml``, as do
the unit alone and the tile.

The table gives the bitline capacitance of the periphery on the extracted
layouts (``signoff extract signoff/tile.toml CELL``, capacitance only, every
capacitor of the net summed). The row column is the second unit of
``twiline_periphery_row`` (columns 2 and 3), which has a neighbour on its
left. The former column is the single column before the pair was drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Former column (fF)
     - Unit alone (fF)
     - In the row (fF)
   * - BL, column A (upper amplifier)
     - 8.98
     - 12.78
     - 15.16
   * - BL, column B (lower amplifier)
     - 8.98
     - 15.79
     - 15.73
   * - VR, upper and lower amplifier
     - 4.7
     - 4.85 and 4.73
     - 4.91 and 4.79

The run through the upper amplifier adds about 4 fF to each bitline, 1.25 fF
of it between BL_A and BL_B. Column B also sees the VSS track of column
A's write driver, 0.25 um from its bitline along the driver, which adds about
2.4 fF. In the row every column but column 0 sees the same track of its left
neighbour, so the two bitlines of a unit differ by 0.6 fF there, while the
unit alone and the tile leave column A without it. The single column of the
earlier drawing had no neighbour either, so its 8.98 fF is short of what a
column in the row carries.

The table gives the input offset at ff, 1.32 V, 125 C (offset bench, 40
samples, default seeds, extracted column pair, ``signoff sim
signoff/twiline.toml offset --corner ff``). The bench searches both
amplifiers of the pair at once, each with its own 16 load cells and wire.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Mean (mV)
     - Sigma (mV)
   * - Former column (section 4.12)
     - -12.7
     - 5.05
   * - Upper, column A
     - -28.6
     - 4.50
   * - Lower, column B
     - -37.9
     - 4.63

The mean moved by -16 and -25 mV, about 4 mV a fF of added bitline, and
missed the sa_offset_mean row (-15 to 15 mV, stretch) at ff with the 3.80 um
square MIM, which had been sized against the former column (section 4.12).
The MIM was then sized again against the lower amplifier, whose bitline has
the same neighbours as a column in the row. The table gives the nominal offset
of the pair for four MIM sizes, from scratch copies of the offset deck with
the MIM's width and length changed in the extracted netlist and the mismatch
models left out (lower and upper amplifier, mV).

.. list-table::
   :header-rows: 1

   * - MIM (um, square)
     - tt
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 125 C
   * - 3.80
     - -29.1 / -19.7
     - -18.4 / -9.1
     - -37.6 / -30.2
   * - 4.00
     - -14.1 / -5.3
     - -3.4 / 5.9
     - -24.0 / -16.6
   * - 4.20
     - -0.9 / 8.4
     - 10.3 / 19.7
     - -11.7 / -4.3
   * - 4.40
     - 12.2 / 20.9
     - 23.4 / 32.8
     - 0.0 / 7.4

The MIM is drawn as a 3.80 by 4.64 um rectangle, the area of a 4.20 um
square, so that the Metal5 tracks beside its plate keep their places. The
pair, the row and the tile stay clean in DRC and LVS (``signoff run
signoff/tile.toml``). The table gives the offset at ff on the redrawn pair
(offset bench, 40 samples, extracted pair, ``signoff sim
signoff/twiline.toml offset --corner ff``, with ``--seed 2`` for the second
set).

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Mean, default seeds (mV)
     - Sigma, default seeds (mV)
     - Mean, seed 2 (mV)
     - Sigma, seed 2 (mV)
   * - Lower, column B (sign-off row)
     - -12.1
     - 4.71
     - -12.7
     - 5.04
   * - Upper, column A (printed)
     - -3.4
     - 4.44
     - -5.5
     - 5.59

The lower amplifier keeps the 15 % margin to the 6 mV row on both sets. The
upper amplifier is the same circuit mirrored, and its 5.59 mV on seed 2 lies
within the scatter of a 40-sample sigma. In the bench it lacks the
neighbour's track that it has in the row, so its mean sits about 9 mV above
the lower amplifier's.

A read of 0 on one column of a pair pulls the other bitline down through the
1.25 fF between them. The margin bench now gives column A the opposite data
of column B, so the read of 1 on the lower amplifier is judged with the
neighbour's bitline falling beside it.

The sa bench loaded the SA with a fixed 19.4 fF bitline, the typical
bitline of the first schematic. Against the larger MIM its read of 1 with the
smallest budgeted signal at ss, 1.08 V, -40 C resolved to 0 and the bench
gave no figure (CI run of revision 88c7ea7). An AC run of a copy of the
offset deck at tt puts 54.7 fF on BL of column B in the extracted pair, of
which the extracted SA itself puts 23.2 fF (AC run of a copy of the sa deck),
so the bench now loads BL with 31.5 fF. The SA then resolves in 0.416 ns at
ss, 1.08 V, -40 C against 0.506 ns before and the 0.3 ns row, and takes
151.6 fJ a decision at tt (sa bench, extracted SA, ``signoff sim
signoff/twiline.toml sa``). The margin bench's reduced columns carried
23.9 fF of lumped bitline for the same former column. A reduced column
without it takes 24.9 fF at BL at tt (AC run of a copy of the margin deck),
so the lumped load is now 29.8 fF, which gives its SA the 54.7 fF of column
B in the pair.

The write-1 deck had kept the wire estimates of the first schematic: 12 fF on
BL for the SA input and all wire, 10 fF on each loop-gate line and on WL15.
Its column without CBL takes 13.4 fF at tt (AC run of a copy of the deck), so
CBL is now 41.3 fF, and LC, LC_N and WL15 carry the wire of 16 cells from the
extracted tile (17.60, 18.56 and 12.96 fF). The write-1 margin at ss, 1.08 V,
-40 C went from 114.3 to 109.6 mV (mean - 3 sigma, limit 30 mV), its sigma
from 25.3 to 25.6 mV (limit 30 mV), and QB at the loop-closing edge reaches
20.1 mV at most (limit 100 mV) (write1 bench, 40 samples at ss and sf,
extracted cell, precharge and write driver, ``signoff sim
signoff/twiline.toml write1``).

Read access at ss, 1.08 V, -40 C is 2.74 ns against 2.73 ns with the former
column and the 4.5 ns row, and BL15 carries 957 mV of signal at sae (access
bench, nominal, extracted tile, column pairs and cell, ``signoff sim
signoff/twiline.toml access --corner ss --at vdd=1.08 --at temp=-40``).

The margin bench now puts its full column on the lower amplifier of a column
pair, whose upper amplifier reads through access devices as the 14 reduced
columns do. At ff every read of the lower amplifier was correct over 40
samples, with a read-0 signal of at least 1316 mV (mean - 3 sigma) (margin
bench, default seeds, extracted column pair, ``signoff sim
signoff/twiline.toml margin --corner ff``). ss and fs were not run.

Two track placements were extracted and dropped. Metal4 tracks at 2.81 and
3.83 um coupled BL_A and BL_B by 2.4 fF. Metal4 tracks at 2.11 and 4.53 um
gave BL_B 20.7 fF, 12.5 fF of it to VSS, because track B ran 0.27 um beside
the amplifier's VSS strap and the channel's VSS strap on Metal4 for about
30 um. The runs moved to Metal5 with Metal4 only under the plate, VSS between
the amplifiers was joined through the ground lines at the right edge, and
track B moved to 4.20 um. The first drawing also had Via1 on the 0.2 um OUT
line of each amplifier, where DRC found V1.c and V1.c1. The vias now sit on a
0.29 um Metal1 pad.

7.9 Latch stacks in common centroid
-----------------------------------

The cross pair (M3, M4) and the pull-ups (M5, M6) were drawn as mirrored
stacks about 4 um apart, one on each side of the amplifier, with neither
interleaving nor dummies, while the cross pair's mismatch reaches the input
nearly one to one. Each pair is now one stack on the centre line in ABBA
order, with a dummy gate at each end, as the input pair is. Each device has two
fingers, of 3 um in the cross pair and 1.5 um in the pull-ups. M3 and M4 share
no node, so the cross pair's diffusion is broken between their fingers, and the
middle of each stack is a supply row between two dummies. L, R, X1 and X2 each
get two rows of diffusion, every L and R row lies beside a dummy, and every X1
and X2 row ends at a break. The table
gives the rows and gates of the two stacks from the bottom, with a bar where
the diffusion is broken.

.. list-table::
   :header-rows: 1

   * - Stack
     - Rows
     - Gates
   * - Cross pair
     - VSS L X1 | X2 R VSS R X2 | X1 L VSS
     - dummy, M3 | M4, dummy, dummy, M4 | M3, dummy
   * - Pull-ups
     - VDD R VDD L VDD L VDD R VDD
     - dummy, M6, M5, dummy, dummy, M5, M6, dummy

The gates of the outer device of each stack meet on a bar 0.40 um from the
cell edge and cross to the far latch node on Metal3. Those of the inner device
meet on a bar beside the stack and reach the near latch node on Metal1. The
pull-up stack is the cross pair's mirror image, with its bars on the right, so
L and R each carry one long gate route. The output inverters sit between the
two stacks and the reset devices above the pull-ups, each side mirrored as
before. Every dummy is in the schematic with its reason, those between a
latch node and a supply as real devices.

BL no longer runs on Metal2 over the latch. It rises from the input pair's
gates to Metal5 and runs over a Metal4 plane on VSS that covers both stacks,
and it comes back to Metal2 at the shared edge of the column pair. The plane
also lies under both bitline runs that cross the upper amplifier.

The amplifier grew from 6.64 by 36.14 um to 6.64 by 44.09 um, and the column
pair from 92.89 to 108.79 um in height. The reference MIM lies over the input
pair as before, now 3.80 by 5.24 um (section 4.14).

The drawing took five passes. The table gives the extracted wiring of the
latch nodes and BL in the amplifier alone (``signoff extract
signoff/tile.toml twiline_sa``, every capacitor of the net summed) and the
nominal offset of the lower amplifier in the column pair at three corners
(offset bench with ``--samples 0``, MIM 3.80 by 4.64 um, load junction and
edge track of sections 4.14 and 7.10 on every drawing but the former one).

.. list-table::
   :header-rows: 1

   * - Drawing
     - L / R (fF)
     - X1 / X2 (fF)
     - tt / ss / ff (mV)
   * - Former side stacks
     - 5.04 / 5.17
     - 7.11 / 7.09
     - -0.9 / 9.7 / -11.7
   * - Centred stacks, BL on Metal2 over them
     - 6.67 / 9.17
     - 8.42 / 8.65
     - -16.6 / -0.3 / -35.8
   * - BL on Metal5 over a VSS plane
     - 6.73 / 9.60
     - 8.31 / 8.55
     - -34.7 / -19.1 / -54.3
   * - L given a Metal3 line as long as R's
     - 8.19 / 9.76
     - 8.36 / 8.60
     - -30.3 / -15.9 / -45.6
   * - Pull-up stack mirrored
     - 8.14 / 8.19
     - 8.44 / 8.43
     - -17.8 / -8.4 / -25.9

The first centred drawing put both gate bars of each stack on the left, the
outer one on the R net, so R carried 2.5 fF more wire than L, and the spread
of the mean offset from ss to ff grew from 21.4 mV to 35.5 mV. A
Metal3 line on L of the same length left 1.6 fF, from the outer bar's poly and
its Metal2 pad. With the pull-up stack mirrored, L and R differ by 0.05 fF and
the spread is 17.5 mV. BL over the stacks on Metal2 took 1.11 and 0.87 fF from
X1 and X2, which fall at every decision, against 0.69 and 0.33 fF in the
former drawing and none on the VR side. Over the VSS plane it takes 0.30 and
0.11 fF. The plane did not change the spread, and it adds BL capacitance, which
the larger MIM of section 4.14 matches.

Up to that pass two separators gated by VSS parted the X1 and X2 rows of the
cross pair. They added their overlap to X1 and X2, which both swing at every
decision, and cost 10.6 fJ a decision (section 4.15). The diffusion is now
broken between the M3 and M4 fingers instead, so each finger has a dummy on
one side and a diffusion end on the other. With the 3.80 by 5.27 um MIM the
nominal offset of the lower amplifier moved from 0.3, 9.1 and -8.6 mV to 0.9,
9.7 and -8.0 mV (tt, ss, ff), L and R carry 8.11 and 8.13 fF, and X1 and X2
8.56 and 8.55 fF.

The first drawing also ended the cross pair in L rows with dummies to VSS and
split the middle R row with a dummy that had drain and source on R, so only L
leaked through dummies, which is strongest at ff, 125 C. The middle is now a
VSS row between two dummies, so R leaks as L does. That drawing was not run on
its own.

Each PMOS stack first had its own pSD, and DRC found pSD.a and pSD.b where
the implants of the pull-ups, the output PMOS and the reset devices met less
than 0.31 um apart. One pSD rectangle now covers every PMOS of the amplifier.
The upper VSS pad of the cross pair's dummy bar first had Via2 without a Metal3
end cap (M3.c1), and the BL via stack at the input pair first had pads under
the minimum area (M3.d, M4.d). The VSS plane first lay 0.21 um from the
amplifier's Metal4 ground line along more than 1 um (M4.e, 0.24 um), and the
two amplifiers' BL stubs at the shared edge lay 0.16 um apart (M2.b). Each
was fixed in the drawing.

7.10 Dummy track beside column A
--------------------------------

In the row, column A of every unit but the first runs 0.25 um beside the last
Metal2 track of the write driver to its left, which is column B's VSS track of
the unit before, while column 0 and column A of the unit alone had no such
neighbour (section 7.8). The column pair now draws a copy of that track, taken
from the write driver's drawing and moved one unit to the left, with its via to
the VSS rail. In the row it falls on the neighbour's own track, and in the unit
alone and in column 0 it gives column A the same neighbour. The table gives the
bitline wiring of the extracted periphery row (``signoff extract
signoff/tile.toml twiline_periphery_row``) and of the unit alone.

.. list-table::
   :header-rows: 1

   * - Bitline
     - Before (fF)
     - Now (fF)
   * - BL0, column A of the first unit
     - 12.85
     - 16.81
   * - BL2, column A of the second unit
     - 15.23
     - 16.97
   * - BL_A of the unit alone
     - 12.85
     - 16.81
   * - BL1, column B of the first unit
     - 15.82
     - 18.68
   * - BL_B of the unit alone
     - 15.88
     - 18.74

Column A now sees the same neighbours in the unit that the offset bench runs
as in the row, within 0.16 fF. The rest of the change between the two columns
is the new amplifier (section 7.9). In the first drawing the name of the track's
position replaced that of the unit's shared edge, which moved both bitline
turns, and the unit grew by 3.6 um. The bounding box of the unit showed it
before any run.

7.11 Substrate tie in the taller amplifier
------------------------------------------

With the latch stacks of section 7.9 the amplifier grew to 44.09 um, and
``make rules`` found the output NMOS of both amplifiers of the drawn tile
20.375 um from the nearest substrate tie, over LU.b's 20 um (the farthest
points at y = -54.3 and -75.2 um of the tile). The tail's tie at the foot of
each amplifier was its only one. A second p+ tie across the amplifier now
lies between the cross pair and the output inverters, joined on Metal1 to
their VSS row. The amplifier is 0.53 um taller (6.64 by 44.62 um), the
column pair 109.88 um tall, and DRC, LVS and the rule script pass on the tile
configuration (farthest N+ 15.2 um from a tie).

7.12 Dummies that leaked in hold
--------------------------------

The whole ``.ci/run`` of revision 7a32a7d pinned to two cores failed the
hold_leakage row with 48.5 nA a bit at ff, 1.32 V, 125 C (all 1 46.1 nA),
against 21.6 nA before the latch was drawn in common centroid. The four NMOS
dummies of the cross pair had their gate and one side on VSS and the other
side on L or R, which the reset devices hold at VDD whenever SAE is low, so
each dummy leaked as an off 3 um NMOS with the full supply across it. The
rows of those dummies that were on VSS are now L and R, so each dummy has
drain and source on one latch node and its gate on VSS. The gate bar still
reaches VSS through the contacts at both ends of the stack, and L's Metal2
track now starts at the lowest L row. DRC, LVS and the rule script pass on
the tile configuration, and the tile's SA resolves in 0.350 ns against
0.336 ns at ss, because L and R carry the dummies' outer diffusion. The
benches rerun on the working tree of that change (``signoff sim
signoff/twiline.toml leakage power access sa offset margin -j 8``, fixed
seeds) give 21.4 nA a bit of hold leakage at ff, offset sigma 4.53 and
3.93 mV at ff (lower and upper amplifier), no read error in the margin bench,
0.445 ns of SA resolution at ss, -40 C, 185.7 fJ a decision at tt against
170.6 fJ, and 329.3 uW of analog power against 318.3 uW. The power row stays
missed and pending.

7.13 Reset devices on L and R alone
-----------------------------------

With X1 and X2 reset through the cross pair (section 4.17), XR3 and XR4 and
their X1 and X2 rows were gone from the drawing, which section 4.18 took back
to that of section 7.12. XR1 and XR2 keep their place
on the VDD track, one pitch higher than before, so the upper SAE line and the
top tie stay where they were. The X1 and X2 tracks now end at the upper X
row of the cross pair. The amplifier keeps its 6.64 by 44.62 um and the
column pair its 110.09 um. ``signoff run signoff/tile.toml`` on revision
71ab840 gave DRC clean and LVS match on every block, with 26 devices in the
amplifier.

8. Line drivers and analog power
================================

8.1 Line drivers
----------------

The macro drives its control, address and data lines from its own buffers on
VDD (twiline_linedrv), so their charge is part of the analog power, and the
logic supply charges only the first stage of each buffer. Each buffer is two
inverters with the PMOS twice the NMOS. The table gives the load and the last
stage of each buffer. The wire loads are estimates lumped at the far end of
each line: column lines cross 16 columns at 3.2 um pitch and address lines run
along 16 rows at 2.6 um, each with about 10 um of stub, at 0.2 fF/um.

.. list-table::
   :header-rows: 1

   * - Line
     - Load
     - Wire (fF)
     - Last stage N/P (um)
   * - SAE
     - 16 SA tails, reset and reference switch gates
     - 12
     - 4/8
   * - PRE_N
     - 16 precharge gates
     - 12
     - 1/2
   * - WLEN
     - 4 NAND3 enable inputs and the address latch clock
     - 10
     - 0.8/1.6
   * - WE
     - 16 write drivers and the boost delay chain
     - 12
     - 2.4/4.8
   * - LO
     - 16 loop-gate driver inputs
     - 12
     - 2/4
   * - A0 to A3
     - one address latch
     - 10
     - 0.4/0.8
   * - DIN0 to DIN15
     - one write driver
     - 4
     - 0.3/0.6

The first stages are 0.3/0.6 um, and 0.8/1.6 um for SAE. The last stages of
WE and LO were widened from 1.2/2.4 and 0.8/1.6 um by logical effort
(section 8.12).

8.2 Power with the drivers inside the macro
-------------------------------------------

With the drivers inside the macro and the former write driver, the power bench
gave 327.7 uW net and 328.3 uW drawn at tt, over the 300 uW row (power, tt,
nominal, schematic). A copy of the power bench outside the repository puts the
precharge devices, write drivers, SAs and line drivers on supplies of their
own. The table gives its split at tt (nominal, schematic) with the SA of that
time (18 um input pair, reference switch gated by PRE_N).

.. list-table::
   :header-rows: 1

   * - Supply
     - Former write driver (uW)
     - Present write driver (uW)
   * - Cells, decoder and boost
     - 22.3
     - 20.8
   * - Precharge
     - 39.5
     - 40.2
   * - Write drivers
     - 105.0
     - 69.2
   * - SAs
     - 105.5
     - 105.5
   * - Line drivers
     - 55.5
     - 46.0
   * - Total
     - 327.8
     - 281.8

The write driver of sections 3.2 and 3.3 takes 35.8 uW off the write drivers
and 9.5 uW off the line drivers, mostly through the lighter LO load (29 um of
gate against 96 um).
The table gives the power bench with the present write driver for the two SA
versions it ran with (tt, nominal, schematic). Both have the reference switch
gated by SAE.

.. list-table::
   :header-rows: 1

   * - SA
     - Net (uW)
     - Drawn (uW)
   * - 18 um input pair, 4 um cross pair
     - 257.7
     - 258.2
   * - 22 um input pair, 6 um cross pair
     - 284.8
     - 285.3

The 270 uW target holds with the 18 um SA and is missed by 14.8 uW with the
22 um SA, whose energy per decision is set by its offset.

8.3 Power on word 5
-------------------

Word 5 was run once with the one-word power program that the power bench
used then (``signoff sim benches/power_word5.toml power_word5 --corner tt``,
not part of the sign-off run). It gives 659.0 uW net and 659.5 uW drawn, 374.3 uW more
than word 15 with the same netlist (22 um SA, tt, nominal, schematic). Row 5
holds load cells in columns 0 to 14, whose storage node is tied to VSS. On
every write of 1 the bitline pull-up then fights a boosted access device into
VSS until WL falls, and every read discharges all of those bitlines. A real
cell stops drawing once Q has risen, so the word-5 figure measures the load
model and not the macro. The power bench therefore runs only on words whose
cells are all transistors in its netlist (section 8.8).

8.4 Bitline-limited access
--------------------------

The access bench prints read_access_bl_ns beside the clock-referenced
read_access_ns: from WL15 rising through VDD/2 to BL15 falling through VR - 36
mV (six sigma of offset) on a read of 0, plus the time from sae to the SA's
OUTB in the same read. sae is taken on SAE_LINE, where the SAs see it after
the macro's driver. The table gives both at the slow corner (access, nominal,
schematic).

.. list-table::
   :header-rows: 1

   * - Condition
     - read_access_ns
     - read_access_bl_ns
     - bl_at_sae_mv
   * - ss, 1.08 V, -40 C
     - 2.798
     - 0.834
     - 1062
   * - ss, 1.08 V, 125 C
     - 2.625
     - 0.651
     - 1053

Both runs used the 22 um SA. The bitline crosses VR - 36 mV about 0.27 ns
after the wordline edge, and the rest is the SA, so the bitline-limited access
is about a third of the clock-referenced one.

8.5 Hold leakage with the line drivers
--------------------------------------

The line drivers leak into the macro's hold figure, mostly through the last
stage PMOS devices that are off while their lines rest low (8 um on SAE). The
leakage bench gives 21.4 nA a bit for the whole macro and 10.2 nA a bit for the
cells alone (ff, 1.32 V, 125 C, nominal, schematic), which meets the 40 nA row
and misses the 20 nA stretch row. The drivers' share was not separated.

8.6 Power on the extracted netlists
-----------------------------------

With the cell, the column and the tile simulated from their extracted layouts,
the power bench gave 342.0 uW net and 344.3 uW drawn at tt, against 284.8 uW
on the schematic, so the analog power row is missed (power, tt, revision
1901a16). The drawn lines are heavier than the estimates: a cell puts 1.23 fF
of wire on LC and 1.31 fF on LC_N against the 0.56 fF estimated, the column
adds 9.0 fF to each bitline, 5.2 fF to SAE and about 1.5 fF to each of LO and
WE. Counted as C x V^2 at the access rates, the loop-gate lines take about
26 uW more, the bitlines about 14 uW and the column's control lines about
10 uW. The cell was redrawn with the QX jumper between the loop-gate lines,
which brought LC to 1.10 fF and LC_N to 1.16 fF a cell (section 7.7), worth
about 5 uW by the same count. The row stays in signoff/pending with its best
figure.

8.7 Sense amplifier energy against resolution
---------------------------------------------

The SA takes 148.9 fJ a decision on its extracted layout (sa bench, tt), about
119 uW for 16 SAs at 50 MHz of reads. A copy of the sa bench with the SA's
PMOS sources on supplies of their own split the charge of one decision and its
reset (tt, 1.2 V, 27 C, nominal, extracted SA): the X1 and X2 reset devices
return 70.4 fC on a read of 1 and 62.8 fC on a read of 0, the L and R reset
devices 22 to 24 fC, the cross-coupled PMOS 13 to 20 fC, SAE 13 fC and the
output inverters 2 to 7 fC. More than half is the channel charge of the input
pair and the swing of X1 and X2, which fall to 0 V at every decision.

A lower tail current keeps the input pair nearer weak inversion, so the pair
divides the cross pair's mismatch more, and shorter devices take less charge.
The table gives the candidates that were run in a scratch copy (energy from
the sa bench at tt, offset sigma at ff from the offset bench with 40 samples,
extracted column and SA, 3.80 um MIM). They were not run through the sign-off
configuration.

.. list-table::
   :header-rows: 1

   * - Input pair W/L (um)
     - Cross pair L (um)
     - Tail (um)
     - Energy (fJ)
     - Sigma at ff (mV)
   * - 22/0.18 (kept)
     - 0.25
     - 2
     - 148.9
     - 5.05
   * - 20/0.18
     - 0.25
     - 2
     - 141.9
     - 5.36
   * - 22/0.18
     - 0.25
     - 1
     - 143.5
     - 4.02
   * - 22/0.18
     - 0.13
     - 1
     - 126.9
     - 5.01
   * - 22/0.13
     - 0.15
     - 0.7
     - 122.1
     - 5.00

The last one saves 26.7 fJ a decision and keeps the offset sigma between 4.39
and 5.01 mV at every corner, and the power bench of the scratch copy gave 315.0 uW
net at tt with it against 342.0 uW with the kept SA, so the power row would
still be missed by 15 uW. Its 0.7
um tail makes the SA slow: the sa bench at ss, 1.08 V, -40 C resolves in 1.26
ns against 0.51 ns, the tile's sa_resolve bench takes 0.769 ns against 0.336
ns, and read access at ss, 1.08 V, -40 C grows from 2.73 to 3.33 ns. The SA
was kept as it is, because the change moves a row that is already missed
(sa_resolve, 0.3 ns) four times further away and still leaves power unmet.

8.8 Load cells in the power bench's words
-----------------------------------------

A power program on words 15 and 0 needs both words to be transistors in every
column. In the array of the other benches row 0 holds load cells in columns 0
to 11, whose storage node is tied to VSS, so every write of 1 there would
fight a boosted access device into VSS, as on word 5 (section 8.3), and every
read of those columns would return 0. ``scripts/gen_array.py`` now also writes
twiline_array_power and twiline_macro_power, in which rows 0 and 15 are
transistors (55 cells against 43). The power deck places that macro on the
controller host (``benches/twiline_host.spice``), which the harness of the
other decks includes with twiline_macro. In the power program the bench host
compares all 16 bits of words 0 and 15.

8.9 Wire counted twice on drawn cells
-------------------------------------

The generator put the wire estimate of a cell on each line for every cell
outside the tile, including the cells of row 15 and column 15, which are
simulated from the extracted cell and carry its wire. BL15, LC15 and LC_N15
had 8.9, 13.2 and 13.9 fF too much, WL15 had 13.0 fF, and every other line
had the share of its row-15 or column-15 cell. Every generated array now puts the estimate
on its load cells only, so the lines of column 15 and WL15 carry no lumped
wire, and the model bench takes wordline wire only from the rows that have
it. With the one-word program of that time, the power bench went from 346.85
to 339.35 uW net and from 349.59 to 342.14 uW drawn (power, tt, 1.2 V, 27 C,
nominal, extracted cell, column pairs and tile, working tree on revision
f595737).

The lighter BL15 also moves the access bench. The table gives it before and
after the change (access, ss, 1.08 V, -40 C, nominal, extracted cell, column
pairs and tile).

.. list-table::
   :header-rows: 1

   * - Array
     - read_access_ns
     - read_access_bl_ns
     - bl_at_sae_mv
   * - Estimate on every cell outside the tile
     - 2.685
     - 0.886
     - 957
   * - Estimate on load cells only
     - 2.704
     - 0.815
     - 1024

The bitline reaches its sense level 71 ps sooner, while the first read of 0,
which sets read_access_ns, ends 19 ps later. The sae edge did not move, so the
difference lies in the SA's decision after it. At ss, 1.08 V, 125 C, where the
signal at sae is smallest, bl_at_sae_mv went from 934 to 1005 mV and
read_access_ns from 2.673 to 2.696 ns (the second run with the line drivers of
section 8.12, whose changed stages, LO and WE, are not on the read path). With the same netlists the
pattern bench at tt read 32 words correct with no bit error over 86 bits, and
the reset bench at tt disturbed none of its 20 bits.

8.10 Power program over two words
---------------------------------

The power program wrote and read word 15 alone, so the address lines and the
predecoders never switched, and the averaging window ended with the last
write, which had no data change after it. The program now repeats every
eight accesses (80 ns): write 15 AAAA, read 15, write 0 AAAA, read 0, write
15 5555, read 15, write 0 5555, read 0. Every address line moves before each
write, every written cell flips and every read returns eight zeros. The
first period warms up, the next two are averaged (87.725 to 247.725 ns), and
two more accesses follow the window. The bit check and the done flag are
kept, so a program that stops early or reads a wrong bit prints an error in
place of the figures. The old one-word program stays as program 5 for the
word-5 record.

The table gives the power bench at each step (power, tt, 1.2 V, 27 C, nominal,
extracted cell, column pairs and tile, schematic decoder, boost and line
drivers). Times are user time of one core from ``/usr/bin/time`` around
``signoff sim ... -j 1``.

.. list-table::
   :header-rows: 1

   * - Step
     - Net (uW)
     - Drawn (uW)
     - Run (s)
   * - Revision f595737, word 15
     - 346.85
     - 349.59
     - 260
   * - Estimate on load cells only (section 8.9)
     - 339.35
     - 342.14
     - 277
   * - Words 15 and 0 on the power netlist
     - 341.74
     - 344.07
     - 311
   * - Same with KLU
     - 341.73
     - 344.06
     - 241
   * - Kept line drivers (section 8.12)
     - 339.42
     - 342.11
     - 261

Against revision f595737 the address lines now take 3.9 uW, and the data
lines take 2.8 uW less, because each data line changes on every other write
only (section 8.11). The longer program and the 12 extra cells cost a fifth
more run time, which KLU takes back. The KLU row is the run folder of the
row above it, run once more by hand with KLU (ngspice alone, without
signoff's extraction). With row 0 as load cells (the
same deck on twiline_macro, run once by hand at tt) the bench printed
an error with 36 bit errors in place of its figures, the six ones of columns 0
to 11 in each of the six reads of word 0.

8.11 Power split by block supply
--------------------------------

``make power-split`` runs the power bench at tt and then a copy of its run
(``python3 -m twiline.power_split``) in which every block draws from a supply
of its own. signoff's extraction keeps the schematic's instance and net names,
so each drawn device whose drain or source is on VDD is moved by its nets: SA
devices by their internal nets or an SAE gate, loop-gate drivers by LO,
their LO_N node or an LC line, the write driver's bitline part by its PU_N or DIN_N node,
precharge by a PRE_N gate, and cells by their storage nodes. A device that
fits no group stops the split. The line drivers get one supply a line, and
the decoder with the boost and wordlines, the array's cells and the drawn
column pairs and tile are connected to theirs. Wells and the wire capacitance
to VDD stay on VDD and net out over whole periods. The copy prints each
supply's average over the bench's window, and the split stops unless the
parts add up to the bench's net figure within 1%. The table gives the split
before and after the changes of this chapter (tt, 1.2 V, 27 C, nominal,
extracted cell, column pairs and tile), in uW.

.. list-table::
   :header-rows: 1

   * - Supply
     - Revision f595737, word 15
     - Words 15 and 0 (section 8.10)
     - Kept line drivers (section 8.12)
   * - SAs
     - 111.37
     - 111.45
     - 111.40
   * - Loop-gate drivers and lines
     - 87.02
     - 82.44
     - 80.83
   * - Precharge
     - 58.68
     - 56.96
     - 56.91
   * - Write drivers, bitline part
     - 16.20
     - 14.91
     - 12.31
   * - Line driver and line, sae
     - 16.79
     - 16.76
     - 16.76
   * - Line driver and line, pre_n
     - 7.85
     - 7.82
     - 7.81
   * - Line driver and line, we
     - 8.30
     - 8.47
     - 9.37
   * - Line driver and line, lo
     - 6.59
     - 6.58
     - 7.47
   * - Line driver and line, wlen
     - 5.11
     - 5.03
     - 5.02
   * - Line drivers and lines, din (16)
     - 6.49
     - 3.70
     - 3.69
   * - Line drivers and lines, address (4)
     - -0.01
     - 3.94
     - 3.94
   * - Decoder, boost and wordlines
     - 17.41
     - 18.72
     - 18.64
   * - Cells
     - 5.10
     - 5.06
     - 5.20
   * - Wells and wire to VDD
     - -0.07
     - -0.11
     - 0.05
   * - VREF source
     - 0.03
     - 0.03
     - 0.03
   * - Sum of the parts
     - 346.85
     - 341.74
     - 339.42

The split of revision f595737 reproduces the measured figures of the power
budget in the architecture (section 5). The parts add up to the bench figure within 0.01 uW in
each run.

8.12 Line drivers by logical effort
-----------------------------------

The loads of the line drivers were measured at tt in a scratch deck, as the
charge that each line took from a 100 ps ramp on one extracted column pair
and on the schematic decoder with its boost, plus the estimated line wire of
the macro netlist. The table gives them with the last stage that logical
effort calls for, which puts that stage's input at the root of the product of
the first stage's input and the load (2 fF a um of inverter gate, measured
the same way), and with the stage that is kept.

.. list-table::
   :header-rows: 1

   * - Line
     - Load (fF)
     - First stage N (um)
     - Optimum last stage N (um)
     - Former last stage N (um)
     - Kept last stage N (um)
   * - SAE
     - 190 (94 of pair wire)
     - 0.8
     - 5
     - 4
     - 4
   * - PRE_N
     - 39
     - 0.3
     - 1.4
     - 1
     - 1
   * - WE
     - 109 (6.5 of boost)
     - 0.3
     - 2.3
     - 1.2
     - 2.4
   * - LO
     - 81
     - 0.3
     - 2
     - 0.8
     - 2
   * - WLEN
     - 25
     - 0.3
     - 1.1
     - 0.8
     - 0.8
   * - A0 to A3
     - 22
     - 0.3
     - 1
     - 0.4
     - 0.4
   * - DIN0 to DIN15
     - 9
     - 0.3
     - 0.6
     - 0.3
     - 0.3

Every former last stage was at or below its optimum, so the optimum costs
the driver's own charge everywhere. It pays only where a slow line edge
drives crowbar current through the gates on the line. Six variants were run
with the split deck on the run of section 8.10 and gave the sums of the
table (power split, tt, 1.2 V, 27 C, nominal, extracted cell, column pairs and
tile, reltol = 1e-3 without KLU, against 341.74 uW with the former drivers).

.. list-table::
   :header-rows: 1

   * - Last stages N (um)
     - Sum (uW)
   * - SAE 8, LO 1.6, WE 2.4, DIN 0.6
     - 342.70
   * - SAE 4 with a 1.5 um NMOS and 8 um PMOS, PRE_N 0.5 N and 2 P, WLEN 0.4 N and 1.6 P, address 0.3
     - 344.96
   * - LO 2, WE 2.4, DIN 0.6
     - 340.20
   * - LO 2, WE 2.4, DIN 0.6, PRE_N 1.4, WLEN 1.1, address 1
     - 341.26
   * - LO 3, WE 3.6, DIN 0.6, PRE_N 1.4
     - 341.72
   * - LO 2, WE 2.4 (kept)
     - 339.43

A faster LO edge takes 1.6 uW off the loop-gate drivers for 0.9 uW more on
its own line, and a faster WE edge takes 2.6 uW off the write drivers' NAND
gates and pull-ups for 0.9 uW more on its line. A twice wider SAE stage did
not lower the SAs' share (111.33 against 111.45 uW) and cost 3.1 uW. The
skewed stages raised the precharge share by 4.5 uW, which was not traced
further. The optimum on the data lines cost 0.8 uW and on the address,
wordline enable and precharge lines 1.1 uW together, so those keep their
former stages.

The kept drivers give 339.42 uW net and 342.11 uW drawn in the power bench
(power, tt, 1.2 V, 27 C, nominal, extracted cell, column pairs and tile, 261 s
of one core). The SAE stage is unchanged, and the access bench at ss, 1.08 V,
-40 C gives 2.704 ns of read access, 0.815 ns of bitline-limited access and
1024 mV at sae, as before the change (nominal, same netlists). The rowdec
bench drives its decoder from a source and does not use the line drivers, so
the wordline delay row does not see them. The wider last PMOS of LO and WE
rest off while their lines are low, and the leakage bench at ff, 1.32 V, 125 C
gives 21.56 nA a bit against 21.33 nA on revision f595737.

The wire estimate of the macro netlist on SAE, PRE_N, WE and LO (13 fF each)
includes the crossing of 16 column pitches, which the drawn column pairs
already carry as Metal3 tracks across their width, so about 10.6 fF a line is
counted twice. By C V^2 f at the lines' rates that is about 3.8 uW. It was
left in the count.

8.13 Column control lines and the power of this round
-----------------------------------------------------

The column control lines carried 13 fF of estimated wire each, for a crossing
of the 16 columns and a 10 um stub from the driver. The crossing is drawn in
the column pairs, whose extracted netlist holds 13.4 fF on SAE, 1.4 fF on
PRE_N, 3.4 fF on WE and 3.0 fF on LO a pair (``signoff extract
signoff/tile.toml twiline_column_pair``, every capacitor of the net summed),
so the estimate counted it twice. The macro netlists now carry only the 2 fF
stub on these four lines. The address and WLEN lines keep their estimates,
because the decoder is not drawn.

The split was also taken on the merged design of this round. The power split
first stopped at the NAND loop-gate driver, whose PMOS on DIN and LC fitted
no group, and an LC line now places a device in the loop group. The table
gives the split with the NAND loop-gate driver and the repaired bench
(revision b987ac6), and with the common-centroid latch, the load junctions
and edge track of sections 4.14 and 7.9 and the stub-only control lines
added (revision adae3f6) (``make power-split``, tt, 1.2 V, 27 C, nominal, extracted cell,
column pairs and tile), in uW.

.. list-table::
   :header-rows: 1

   * - Supply
     - NAND loop-gate driver
     - Common-centroid latch, stub-only lines
   * - SAs
     - 111.59
     - 126.23
   * - Loop-gate drivers and lines
     - 41.92
     - 42.28
   * - Precharge
     - 57.07
     - 62.20
   * - Write drivers, bitline part
     - 11.63
     - 11.88
   * - Line driver and line, sae
     - 16.76
     - 16.80
   * - Line driver and line, pre_n
     - 7.81
     - 6.18
   * - Line driver and line, we
     - 9.37
     - 8.55
   * - Line driver and line, lo
     - 5.82
     - 5.01
   * - Line driver and line, wlen
     - 5.02
     - 5.03
   * - Line drivers and lines, din (16)
     - 4.65
     - 4.65
   * - Line drivers and lines, address (4)
     - 3.94
     - 3.94
   * - Decoder, boost and wordlines
     - 18.63
     - 18.59
   * - Cells
     - 7.11
     - 6.63
   * - Wells and wire to VDD
     - -0.02
     - -0.22
   * - VREF source
     - 0.03
     - 0.05
   * - Sum of the parts
     - 301.31
     - 317.82

The NAND loop-gate driver brought the row to 301.3 uW. The common-centroid
latch then added 14.6 uW to the SAs, and the heavier bitline (the drawn cell's
junction on every load cell and the VSS plane under BL in the amplifier) added
5.1 uW of precharge. The stub-only control lines took 3.3 uW off PRE_N, WE and
LO. SAE did not move, because its load is almost all SA gates. The row is
missed by 17.8 uW and stays in signoff/pending. Section 7.12 later moved the
cross pair's dummies off VSS, which took the row to 329.3 uW. The cross-pair reset of section
4.16 would take about 16 uW off the SAs once the margin deck converges at ss,
and the diffusion breaks in place of the NMOS dummies beside L and R might
save another 3 uW, which would need the offset runs on both seed sets.
Section 4.17 keeps the cross-pair reset, at 317.5 uW.

9. Crossings and slow clock
===========================

9.1 Crossings
-------------

``make crossings`` ran every block's shortest bench once, with nominal
devices, at ss 1.08 V -40 C, ff 1.08 V 125 C, ff 1.32 V -40 C, ss 1.32 V
125 C, and with the passives against the devices (ss devices with resistors
and capacitors at bcs, 1.08 V, -40 C, and ff devices with them at wcs, 1.32 V,
125 C). results/crossings.txt holds every run. The run was made on revision
b10bc54, whose circuits and benches are those of the sign-off run on 4e0252b,
with the extracted cell, column pairs and tile. Every bench ran, every read
of the margin bench was correct, the boost peaked at 1.590 V at most, and the
decoder took 0.295 ns at most. The pattern at ss, 1.08 V, 125 C wrote and read
the checkerboard and its inverse with no bit error. An earlier run on
revision 1901a16, with the single column, gave the same verdicts. Two results
are worth a note.

The mean offset of the SA moves with the passives. The nominal offset of the
lower amplifier is -3.4 mV at ss, 1.08 V, -40 C with typical passives and
-18.4 mV with light ones, and +12.9 mV at ff with heavy passives, because the
reference MIM follows the capacitor corner while the bitline is mostly
junction and wire. The margin bench still read every bit at both, with VREF
shifted by 36 mV. No row holds the mean at these corners, so the case is
listed here and the stretch row sa_offset_mean holds it at the five sign-off
corners.

sa_resolve is missed at the crossings as at the sign-off corners (0.446 ns at
ss, 1.08 V, -40 C and 0.485 ns with light passives), which is the pending row.
These two sa runs end with exit status 1 because the row is missed.

9.2 Slow clock
--------------

``make slowclock`` stretches the first cycle of a write of word 15, while every
loop gate of the array is open, and of the following read of word 15, while
its bitline floats, and then reads every word back. results/slowclock.txt
holds the runs (circuits, controller and benches of revision fd369b4, with
the extracted cell, column pairs and tile, and the address and data moving on
the falling edge). The runs on revision 1901a16, with the single column, gave
the same verdicts.
A 5 us write cycle held every bit at fs and ff, 125 C. A 1 us read cycle held
at ff and lost 7 of the 8 ones of word 15 at fs, 125 C, where the cells
storing 0 on those bitlines pull them below the reference. A 0.1 us read cycle
held at fs. The lowest clock at which the macro holds its data is therefore
10 MHz (a first read cycle of 0.1 us), set by the read at fs, 125 C. Clocks
between 1 and 10 MHz were not run.

With the loop gate opened only in the columns that write a 1 (section 3.6),
a 5 us write cycle and a 0.1 us read cycle held every bit at fs and at ff,
125 C (``make slowclock STRETCH_READ=1e-7``, revision 1567dfa, 23 minutes of
one core for both runs). The 1 us read cycle was not run again.

10. Real-number model
=====================

10.1 Structure
--------------

model/twiline_model.sv computes each read from its parts. The wordline rises
at the far cell a decoder delay after wl_en, the bitline falls at the cell
read current over the bitline capacitance, sae reaches the amplifiers a line
delay after its pin, and the amplifier decides in a + b ln(100 mV / signal),
with its own a and b for reads of 0 and of 1. A read whose signal at sae is
below six sigma of the specification's offset limit (36 mV) returns x on that
bit. Energies per access come from the control and column runs and hold
leakage per bit from the cell, column pair and control hold currents. The
model bench (twiline/model_bench.py) takes every parameter from block runs at
the corner it is given: the line drivers, decoder and boost with their line
and wordline loads, the column pair of columns 14 and 15 with its 32 cells, the
SA alone, and a cell and column pair in hold. The control, column and bitline
decks run at reltol = 1e-3, as the access deck does. Against reltol = 1e-4 at
tt no parameter moved by more than 0.6% (DIN_CYCLE_FJ), and the rest by 0.2%
or less.

10.2 Bitline-limited access
---------------------------

The first model gave 0.390 ns of bitline-limited access at tt against 0.4725
ns on the transistors (model bench, tt, extracted cell, column pair and tile),
an error of 17.5%, while the clock-referenced access agreed within 1%. The
access run's waveforms showed two causes. The bitline fell at the modelled
rate of 0.97 V/ns only from about 40 ps after the wordline's midpoint, once
the access device had most of its gate drive, and the SA took 0.245 ns on the
full read-0 signal, where the fitted law extrapolated to 0.199 ns. The model
now starts the discharge half a wordline rise (10 to 90%) after the midpoint,
and holds the decision time at its value for the largest signal of the SA run
(400 mV for a read of 0 and 140 mV for a read of 1), where the input pair is
fully steered. The larger of the two errors was then at most 3.5% over the
five corners, on the bitline-limited access at ss, against the access deck
with gear integration. Against the deck with the trapezoidal rule (section
6.8) it is 5.9% at tt, 1.6% at ss, 8.9% at ff, 1.6% at sf and 1.4% at fs, each
on the bitline-limited access (model bench in the sign-off run of revision
14c96b9, model against the extracted cell, column pairs and tile).

10.3 Energy against the power bench
-----------------------------------

The model's power at tt for alternating reads and writes on word 15 came to
391 uW against 346.9 uW net and 349.6 uW drawn on the transistors (model bench
and power bench, tt, run on revision fd369b4, model against the extracted cell,
column pairs and tile). The model's energy per write
held 838 fJ of line charge where the rising data bits account for 155 fJ:
Icarus counted twelve rising address bits on every write although the address
did not change, with the masks a & ~last_a and din & ~last_din written inside
the real expression. The masks are now computed into 4- and 16-bit variables
first, so a write of 5555 after AAAA counts eight rising data bits and no
address bit, and the model gives 352.7 uW at tt, within 2% of the power bench (sign-off
run of revision 14c96b9).

Two parts of the macro's draw are counted differently in the model. The model
takes no energy from VREF, which the power bench counts with VDD. The control
run feeds the 16 cells of row 15, which load the wordline, from the same VDD as
the line drivers and decoder, so their hold current is counted in
CONTROL_HOLD_NA as well as in CELL_HOLD_NA. At ff, 1.32 V, 125 C that is
sixteen cells' supply current in 1886 nA of control hold current, a few tenths
of a nA in the model's 21.7 nA per bit. Neither was changed in this revision.

10.4 Slips in the block decks
-----------------------------

The first control run gave no wordline or sae edge at all, because the line
capacitors were typed without the f of femtofarads and each line carried
farads. Its measures failed and the bench stopped with an Error line, as it
must. The first column run gave a read-1 energy of -1.2 fJ, because the hold
current was averaged at 1.5 to 1.95 ns, while the cells still settled from
their initial conditions (26 uA against a settled -1.4 uA at 1.8 ns and
falling). The hold window of the column and control runs now lies after the
last access, and the bitline run's windows start 4 ns later.


10.5 Stage delays against the transistors
-----------------------------------------

The model rows judged the clocked read access and the bitline-limited access
alone, and most of the clocked access is the fixed time from edge 1 to sae,
so a model whose sae line delay was twice its value still agreed within 10%
at ss. The model bench now also compares three stages of the read with the
transistor read access at the same corner: the wordline delay (WLEN pin to
WL15 at VDD/2), the bitline discharge (WL15 at VDD/2 to BL15 at VR - 36 mV in
a read of 0) and the sense path (sae pin to valid output, the worse of the
reads of 0 and of 1). The access deck measures the transistor figures in the
run it already makes, so the bench adds no transistor run. Each error is
taken over the larger of the transistor figure and 0.3 ns, because the
wordline delay at ff is about 0.25 ns and a few tens of picoseconds would
otherwise read as 15%. The largest of the three is the figure of the project
row model_stages (at most 15% at every corner), beside model_access.

The table gives the stages at ss, 1.08 V, -40 C and ff, 1.32 V, 125 C (model
bench on revision f8e94aa, model against the extracted cell, column pairs and
tile with the decoder, boost and line drivers on their schematics).

.. list-table::
   :header-rows: 1

   * - Stage
     - ss, transistors (ns)
     - ss, model (ns)
     - ss, error (%)
     - ff, transistors (ns)
     - ff, model (ns)
     - ff, error (%)
   * - Wordline delay
     - 0.5378
     - 0.5099
     - 5.19
     - 0.2456
     - 0.2288
     - 5.61
   * - Bitline discharge
     - 0.3799
     - 0.3616
     - 4.82
     - 0.1472
     - 0.1528
     - 1.88
   * - Sense path
     - 0.7693
     - 0.7405
     - 3.75
     - 0.3777
     - 0.3314
     - 12.26

The sense path at ff is the closest to the limit. The transistors take 75 ps
longer over a read of 1 than over a read of 0 (2.6321 against 2.5575 ns of
read access), while the model's decisions differ by 23 ps. The model takes the
read-1 signal as 150 mV less the leakage droop, and the local reference after
a read of 0 and the kick on the shared VREF likely leave the transistors less,
which was not measured here. At tt, 1.2 V, 27 C the largest error is also on
the sense path, 10.99% (0.4403 against 0.4947 ns, make model on the same
revision). The sf and fs corners were not run with this revision.

10.6 Planted model errors
-------------------------

Two model errors were planted in scratch copies of the model bench, each
scaling one parameter after the block runs, and the bench was run at ss with
each. Nothing of them is in the tree. The table gives the rows' figures
(model bench at ss, 1.08 V, -40 C on revision f8e94aa with the one change,
model against the same transistors as in section 10.5).

.. list-table::
   :header-rows: 1

   * - Planted error
     - access_error_pct
     - model_stage_error_pct
     - Largest stage
   * - None
     - 3.136
     - 5.186
     - Wordline delay
   * - sae line delay doubled
     - 9.201
     - 31.124
     - Sense path
   * - Cell read current times 1.5
     - 15.475
     - 32.774
     - Bitline discharge

The doubled sae line delay passes model_access and fails model_stages. The
larger cell current fails both, model_access by 0.5% on the bitline-limited
access, which is 3.1% short on the clean model since section 10.8.

10.7 Bitline held by the precharge
----------------------------------

The model's read-0 bitline started to fall at the wordline edge whatever pre_n
did, so a controller whose precharge ended at edge 2 passed the bench around
the model (make logic on revision be0aab8 with the fault below gave 0
failures). The bitline now stays at VDD while pre_n is low. A read of 0
discharges it from the later of the discharge start and the rise of pre_n,
and a precharge that is on again when sae reaches the amplifiers has restored
it, so the read-0 signal is lost and the bit is x. A write leaves x in every
bit whose driver holds the bitline low while pre_n is low with the wordline
up, because the driver fights the precharge device. The planted fault
precharge_late raises pre_n at edge 2 in place of edge 1. On a scratch copy
with it, make logic gave 419 failures and 5420 unknown outputs, and on the
clean controller 0 and 0, and make sequence passed.

A pre_n that falls at edge 3 in place of edge 4 still passes make logic. The
amplifier has decided by then and the write driver lets go of the bitline at
the same edge, so the model sees neither a lost signal nor a fight.

10.8 SA decision time at the model's own signal
-----------------------------------------------

The model held the read-0 decision time at its value for 400 mV, the larger
signal of the SA run, while its own read-0 signal at sae is the whole bitline
swing less the 150 mV of VREF (930 mV at ss, 1170 mV at ff). The bench now
runs the model once for its read-0 signal at sae, runs the SA deck again with
that signal in place of 400 mV, and fits the decision time through 100 mV and
that signal, so the model's decision at its own signal is the SA run's. At ss
the decision took 0.4845 ns at 400 mV and 0.4721 ns at 930 mV (SA deck,
signals of 405 and 935 mV as measured at the sae edge), and the error on the
bitline-limited access went from 1.70% to 3.14% (model bench at ss with the
former fit and on revision f8e94aa). The second SA run and model run cost a
few seconds, and the model bench took 202 s before and 188 s after at ss on
one core. The typical parameters that the logic bench takes were made again
by make model on the same revision.
