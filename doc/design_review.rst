.. ==============================================================================
.. design_review.rst  Plan review findings and their cover
.. ==============================================================================

=======================
Twiline design review
=======================

1. First round
==============

The plan was reviewed before any circuit was drawn. Each finding below names
the failing case, its severity, the fix taken into the design and the bench or
run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 1 written through the single NMOS access at ss, 1.08 V, -40 C stops
       below the P2/N3 trip point before the loop closes.
     - high
     - Write-only wordline boost in the row decoder (twiline_wlboost). N1 is
       wider than minimum. ``make fit`` keeps the write-1 margin as a
       constraint.
     - write1 bench at ss and sf, 1.08 V, -40 C (row write1_margin), run with
       and without the boost once (section 3 of the design notes).
   * - R2
     - Kickback of 16 SAs on the shared VREF makes a read of 0 resolve as 1.
     - high
     - Every SA has its own reference node, a MIM capacitor behind a 20 kOhm
       rppd resistor.
     - access bench prints BL at sae and the reference minimum after sae,
       with all 16 SAs on the 1 kOhm VREF (row bl_at_sae). The local
       reference falls to about 0.57 V only after the latch has decided.
   * - R3
     - A stopped or slow clock loses data while the loop is open or the
       bitline floats.
     - medium
     - Reset and idle hold lo low and precharge on. The lowest clock frequency
       goes into the datasheet.
     - ``make slowclock`` at fs and ff, 125 C, recorded in results/slowclock.txt
       (design notes 9.2).
   * - R4
     - A minimum loop gate gives a read ratio of 1 and too little SNM under
       mismatch.
     - medium
     - N6 and P7 are twice N1. LC and LC_N are budgeted at 20 fF.
     - snm bench at every corner, 1.08 V, 125 C, 40 samples. W6/W1 sweep in
       the design notes.
   * - R5
     - An SA that meets the offset target costs about 65 fJ a decision, and
       sae carries about 0.3 pF.
     - medium
     - 65 fJ and 0.3 pF are budgeted. sae is driven by a buf_8 on the logic
       supply.
     - sa bench prints the charge per decision (stretch row sa_charge, 160 fJ
       at tt in the first cut, so the budget is missed). power bench at tt
       (259 uW against the 300 uW limit).
   * - R6
     - A write into a load cell of the opposite value fights the write driver
       and adds power that a real cell would not draw.
     - medium
     - The power bench alternates reads and writes on word 15, whose cells are
       all transistors.
     - power bench at tt. The run on word 5 is recorded in design notes 8.3.
   * - R7
     - The checkerboard never runs slow and hot.
     - low
     - The sf corner carries the NMOS read path at 1.08 V, 125 C.
     - pattern bench at sf. The crossing run at ss, 1.08 V, 125 C is not made
       yet.
   * - R8
     - Faults that rerun the pattern at every corner overrun the CI budget.
     - low
     - The circuit fault aims at the write1 bench. The pattern bench sets
       ``minutes``.
     - Wall times of the pattern at ss and ff are in the README.

2. Second round
===============

A second reading of the plan and the specification raised three cases. Each
was run on the first-cut circuits as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Write-1 margin was held for nominal devices at ss only. The sf process
       lifts the trip point with a fast P2, and mismatch spreads the margin.
     - high
     - Fixed. The write1 bench runs 40 mismatch samples at ss and at sf, 1.08 V,
       -40 C, and measures the trip point on the same cell and draw. Three
       project rows hold mean - 3 sigma of at least 30 mV with sigma of at
       most 30 mV (so mean - 4 sigma stays above zero) and QB below 100 mV at
       the loop-closing edge in every sample. The first cut gave 209.0 mV mean
       and 17.8 mV sigma at ss, and 199.9 mV and 16.1 mV at sf.
     - rows write1_margin, write1_spread and write1_settled, and the fault boost_plate_grounded. ``make fit`` keeps a cell-level write-1 margin of 100 mV.
   * - S2
     - At 1.32 V a boost of 1.25 x VDD reaches 1.65 V, and the unloaded rail
       peaks higher before the wordline takes its share.
     - high
     - Fixed. The pump starts from a delay chain after the wordline has reached
       VDD, and its capacitor is sized so that the rail peaks at 1.602 V at
       ss, 1.32 V, -40 C (the heaviest capacitor corner), 48 mV below the
       project's own 1.65 V row limit. The kit's sg13_lv models set a 1.6 V
       maximum, which the peak reaches.
     - rows boost_rail_peak and boost_wordline_peak at every corner, 1.32 V, -40 and 125 C. Row boost_write_level holds the boosted level at 1.08 V.
   * - S3
     - No row holds the bitline signal, so reads can pass nominally and fail
       with cell mismatch and SA offset.
     - medium
     - Fixed. The margin bench reads a 0 with VREF 36 mV low and a 1 with VREF
       36 mV high over 40 mismatch samples of the cell and the SA, on a
       column slice with the real decoder and 15 cells storing 0. No read
       failed. The read of 0 discharges the bitline almost fully by sae
       (1072 mV at ss, -40 C), far above the 400 mV budget.
     - rows sense_margin_read0 (ss, -40 C), sense_margin_read1 (ff and fs, 125 C), read_signal and bl_at_sae.

3. Third round
==============

The first whole circuit was reviewed by rerunning its benches and reading its
netlists, after the power and leakage boundary moved to the macro's pins. Each
finding below gives the failing case, its severity, the fix and the row or run
that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The control, address and data lines were driven by logic-supply
       buffers, so their charge was left out of the analog power. Counted at
       the pins, power at tt was 327.7 uW against the 300 uW limit.
     - high
     - The macro drives its lines from its own buffers on VDD
       (twiline_linedrv), with estimated line wire. The write driver's
       pull-up is gated by a NAND of WE and DIN and its loop-gate drivers are
       minimum devices, which took about 45 uW off. Charge sharing between LC
       and LC_N and clamped loop-gate levels were tried and dropped (design
       notes 3.4 and 3.5). That gave 284.8 uW on the schematic. On the
       extracted cell, column pairs and tile the drawn line and bitline wire
       lifts it to 346.9 uW, so the row is missed and listed in
       signoff/pending (design notes 8.6 and 8.7). The cell was redrawn with lighter
       loop-gate lines.
     - row analog_power (power bench at tt, net and drawn power printed).
       The benches take sae after the macro's driver.
   * - T2
     - The local reference VR was still 32 to 38 mV high at the next sae
       after a read, so a read of 1 after a read of 0 lost half its budget.
     - high
     - A series switch between the reference filter and VR opens while sae
       is high, so reset returns the kick charge to VR (design notes 4.6).
       The residual is -1.8 mV at ss and 7.8 to 8.2 mV at ff and fs.
     - rows sense_margin_read0, sense_margin_read1 and read_signal (margin
       bench, read of 1 straight after a read of 0, 16 SAs on the shared
       VREF, 40 samples at ss, -40 C and at ff and fs, 125 C).
   * - T3
     - Hold leakage per bit counted one cell and one precharge device.
     - medium
     - The leakage bench holds two whole macros with every cell as
       transistors (twiline_macro_hold), one storing all 0 and one all 1, and
       prints the worse current from VDD and VREF divided by 256. The cell
       alone is printed beside it.
     - row hold_leakage (met), hold_leakage_stretch (missed, printed).
   * - T4
     - The offset bench loaded the SA with an ideal 19.4 fF while the
       reference MIM followed the cap corner.
     - medium
     - The SA is measured in its own column with 16 load cells, precharge,
       write driver and wire, and the mean is printed beside the sigma. The
       reference MIM was sized again from the extracted column (design notes
       4.12), and once more from the lower amplifier of the extracted column
       pair (design notes 7.8). At ff the sigma is 4.71 mV with the default
       seeds and 5.04 mV with seed 2.
     - rows sa_offset and sa_offset_mean (stretch) at every corner.
   * - T5
     - The SNM reader gave 0.00 for a truncated sweep or a garbled first row,
       and read 11-point curves about 50 mV low.
     - medium
     - Sweeps must span the rails in steps of 20 mV or less under a header
       line. A smooth curve read with 10 mV steps agrees with a 0.1 mV grid
       within 0.3 mV.
     - tests/test_snm.py (cases truncated, coarse, no_header, smooth_2mv and
       smooth_10mv).
   * - T6
     - .ci/run installed Python packages into the system Python, which a
       stock Debian Python refuses, and checked few tools.
     - medium
     - Python packages go into a virtual environment under build/. apt gives
       make and Python where missing. ngspice 45 with its Icarus library,
       Icarus 12 or newer, signoff and the PDK are checked with a clear
       message.
     - .ci/run on a clean clone.
   * - T7
     - Read access from the wordline edge is set by the sae clock edge and
       says little about the read path.
     - low
     - The access bench prints the bitline-limited access (wordline edge to
       BL15 crossing VR - 36 mV, plus the SA's own resolution) beside the
       clock-referenced figure.
     - access bench, figure read_access_bl_ns.
   * - T8
     - wdrv_settle did not time the bitline to 0.9 x VDD, sa_resolve did not
       use the smallest budgeted signal, and some settings went unexplained.
     - low
     - Both benches now measure what their rows state. The reason for
       as_printed on write1 is in signoff/twiline.toml, the pattern's reltol
       is in the README, and ``make fit`` takes JOBS. sa_resolve is missed
       with the smallest signal and stays in signoff/pending.
     - rows wdrv_settle and sa_resolve.
   * - T9
     - Cases found at the crossings of the ranges.
     - low
     - See results/crossings.txt and design notes 9.
     - make crossings, recorded outside CI.

4. Fourth round
===============

The first circuit's controller and its benches were reviewed again, with the
real-number model and the controller's flow. Each finding gives the failing
case, its severity, the fix and the row or run that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - A reset during an access cleared row_addr and din in the same step
       that wl_en and we fell, so a wordline could glitch while the loop
       gates were open.
     - high
     - The next address and data are set on the rising edge that takes a
       request or sees the reset and reach the macro on the following falling
       edge, so they move at least half a cycle after wl_en and we. rst_n
       must span one rising and one falling edge (design notes 5.7).
     - rows reset_disturb and reset_coverage (reset bench, co-simulated, reset
       1.25 ns after edge 1 of a write), the bench around the model (resets
       after each edge of reads and writes, disturbed accesses counted), and
       the controller bench's check that row_addr and din move only while
       wl_en and we are low.
   * - U2
     - The controller bench waited for ready with no limit and ran for good on
       a controller whose ready stuck low.
     - medium
     - Every wait has a bound of 8 cycles, each logic bench has a watchdog by
       cycle count, and failure lines are capped (design notes 5.8).
     - ``make sequence`` and the logic bench.
   * - U3
     - The logic bench printed sequence_failures while the locked row reads
       logic.failures, so ctrl_bench was judged on nothing.
     - medium
     - The logic bench is now the bench around the model and prints failures
       and unknown_outputs. The controller's own bench runs in ``make test``.
     - rows ctrl_bench and ctrl_reset, and the planted fault
       rdata_latched_at_edge2.
   * - U4
     - The model's bitline-limited access was 17.5% short of the transistors
       at tt, because the discharge does not start at the wordline's
       midpoint and the SA does not keep speeding up above 400 mV.
     - medium
     - Discharge start and decision time limit added (design notes 10.2).
     - row model_access at every corner.
   * - U5
     - The half-cycle path to the falling-edge address and data registers
       had 0.004 ns of setup slack at the slow corner.
     - low
     - The falling-edge registers copy values set on the rising edge, with no
       logic between (design notes 5.6 and 5.7).
     - rows ctrl_setup_slow and ctrl_setup_fast (flow bench).

5. Fifth round
==============

The drawn and extracted macro was reviewed again with its power split by
supply, its SA layout and offsets on both amplifiers and both seed sets, and a
fresh clone used as a new user would. The findings changed the plan to open
the loop gate only where a 1 is written. Cases run on the controller's reset
and on the real-number model then gave W1 to W3, W7, X3 and X4, which brought
the address latches at the decoder and the model's stage row. Each finding gives the failing case,
its severity, the fix and the row or run that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - Row 0 held load cells whose storage node is tied to VSS, so a power
       program on words 15 and 0 would fight every write of 1 and fail its
       bit check.
     - high
     - scripts/gen_array.py types twiline_macro_power with rows 0 and 15 as
       transistors. The power program writes and reads word 15 AAAA, word 0
       AAAA, word 15 5555 and word 0 5555, so every cell written flips.
     - power bench, bit check and done flag (a run on the plain macro gave
       36 bit errors and no figure, design notes 8.9).
   * - X2
     - Analog power was 346.9 uW at tt against 300 uW, and the levers that
       leave the SA alone close the budget only at the limit.
     - high
     - The loop gate opens only in the columns that write a 1 (LC from a
       NAND of LO and DIN), which took the loop-gate share from 87.0 to
       42.3 uW. LO and WE drivers sized by logical effort. The common-centroid latch of W5 adds 14.6 uW back, and the cross-pair reset that would remove 16 uW is not kept until the margin deck converges at ss, so the row stood at 318.3 uW in the sign-off run of revision 7a32a7d. Moving the cross pair's dummies off VSS for hold leakage (design notes 7.12) took it to 329.3 uW and the address latches of X3 to 332.4 uW, missed and pending. The cross-pair reset was tried once more with a margin deck that ran whole (317.5 uW), and taken back because the pattern bench then read bits wrongly at tt and ff (design notes 4.17 and 4.18).
     - row analog_power (power bench, tt), split by ``make power-split``
       before and after each lever (design notes 2.7, 3.6 to 3.8, 4.16 to 4.18 and 8.8 to 8.13).
   * - P1
     - VREF's generator is outside the count.
     - low
     - The datasheet states that VREF is a bench reference whose generator is
       outside the macro. The pin takes 0.05 uW net in the split.
     - datasheet, power section.
   * - P2
     - The power window ended with the program, so the last write had no
       data change after it.
     - low
     - Two accesses follow the window, which is two 80 ns periods.
     - power bench.
   * - P3
     - The address never changed, so the address lines and predecoders never
       switched.
     - medium
     - Words 15 and 0 alternate, and the address lines take 3.9 uW.
     - power bench and its split.
   * - P4
     - The row-15 and column-15 cells carried the per-cell wire estimate on
       top of their extracted wire, and the four column control lines
       carried 10.6 fF of estimated crossing wire that the drawn column pairs
       already hold.
     - low
     - Estimated wire only on load cells, and only the 10 um stub on SAE,
       PRE_N, WE and LO.
     - power bench; the extracted column pair holds 13.4, 1.4, 3.4 and 3.0 fF
       on SAE, PRE_N, WE and LO (design notes 8.13).
   * - W4
     - Only the lower amplifier of the pair was judged.
     - medium
     - Row sa_offset_upper on the upper amplifier's sigma, at most 6 mV at
       every corner.
     - offset bench, both seed sets (design notes 4.15).
   * - W5
     - The cross pair and the pull-ups were mirrored stacks 4 um apart,
       without interleaving or dummies.
     - medium
     - Both pairs drawn as ABBA stacks on the centre line with a dummy at
       each end. The dummies and the balanced gate routes add about 19 fJ a
       decision.
     - tile DRC and LVS, offset on the extracted pair (design notes 7.9).
   * - W6
     - The load cells' bitline junction was smaller than the drawn cell's,
       and column A of the unit lacked its neighbour's track.
     - medium
     - Load junction from the drawn cell, a dummy edge track beside column A,
       reference MIM 3.80 by 5.24 um.
     - stretch row sa_offset_mean at every corner (design notes 4.14 and
       7.10).
   * - X6
     - With the loop closed on a write of 0, Q must be pulled below the
       P2/N3 trip point through N1 against P4.
     - medium
     - Ratioed write checked under mismatch, and ``make fit`` keeps the
       write-0 margin in its feasible set.
     - rows write0_margin, write0_spread, write0_settled and their hot
       variants at sf and fs (write0 bench, 40 samples), wdrv_loop_still.
   * - X7
     - The SA pulls a read-1 bitline down by up to 0.49 V at sae while the
       wordline is up, which pulls the stored 1 toward the bitline.
     - medium
     - The margin bench prints the read cell's lowest Q against its trip
       point and Q after the read.
     - rows read1_hold_margin and read1_hold_end (margin bench, ss, ff, fs).
   * - N1
     - On a fresh clone ``make pattern`` stopped for want of the tile's
       layout, out-of-range supplies and temperatures ran, and the Python
       targets needed packages that a stock system lacks.
     - low
     - Each target builds what it simulates, VDD and TEMP outside 1.08 to
       1.32 V and -40 to 125 C are refused, and the Makefile makes
       build/venv on first use.
     - ``make pattern`` on a fresh clone with an empty HOME (32 words, 0 bit
       errors, 7 min 51 s).
   * - X5
     - A two-core machine must finish CI inside its 120-minute stop.
     - medium
     - Each new bench was timed at its corner before it entered CI.
     - README, wall time of ``.ci/run`` pinned to two cores.
   * - W1
     - row_addr and din were unknown from the instant reset was asserted
       until a rising and a falling clock edge, and both logic benches
       excused them until then.
     - high
     - The address and data registers take the asynchronous reset, so every
       output is known from the reset instant with the clock running or
       stopped. Both logic benches check every output with no exemption and
       add four reset cases (idle with the clock stopped, three edges before
       the reset, a write requested from time 0, release on a rising edge).
     - rows ctrl_reset and ctrl_bench (``make logic``) and ``make sequence``;
       the earlier controller gave 31 and 33 unknown outputs in the two
       benches (design notes 5.9).
   * - X3
     - With W1 a reset can move the address while WLEN is still high at the
       decoder, and nothing ordered the two edges there. With the loop closed
       on writes of 0, a wordline glitch on a row that shares a predecode
       line can flip its stored 1s.
     - high
     - Address latches at the decoder, shut by WLEN and opened again through
       a slow HOLD edge only after the WLEN-gated predecode lines are back
       at VDD. Analog power rises by about 3 uW.
     - rows reset_disturb and reset_coverage at tt, ss and ff (reset bench).
       The decoder without latches also read every bit back there, and
       latches whose clocks were swapped gave 5 bit errors at ss and ff
       (design notes 2.5 and 2.6).
   * - W2, X4
     - The model row saw the read access and the bitline-limited access
       alone, so a doubled sae line delay and a cell current 1.5 times its
       value could pass it.
     - high
     - The model bench prints the wordline delay, bitline discharge and
       sense path of the model and of the transistor read access, and the
       largest stage error over the larger of the transistor figure and
       0.3 ns.
     - project row model_stages, at most 15% at every corner (model bench).
       The two planted errors gave 31.1% and 32.8% at ss (design notes 10.5
       and 10.6).
   * - W3
     - The model's read-0 bitline ignored pre_n, so a controller whose
       precharge left its slot passed the bench around the model.
     - medium
     - The model's bitline follows pre_n, and a write of 0 against the
       precharge leaves an unknown bit.
     - planted fault precharge_late, row ctrl_bench (design notes 10.7).
   * - W7
     - The model held the SA decision time at the SA run's 400 mV input.
     - low
     - The model bench runs the SA deck again at the model's own read-0
       signal and fits through it.
     - model bench, rows model_access and model_stages (design notes 10.8).
   * - D1
     - The datasheet called 1.65 V the kit's gate limit, timed WLEN from an
       ideal edge and named no logic supply.
     - medium
     - Words corrected, no circuit changed.
     - datasheet sections 2, 3, 4 and 14.

6. Planted faults
=================

Each planted fault is a slip a designer could make, applied as a patch to a
copy of the project by the sign-off run, which must turn a passing row into a
failing one. The table lists them with the row that catches each.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Slip
     - Caught by
   * - boost_plate_grounded
     - The boost capacitor's lower plate is wired to VSS in place of the
       pump driver, so a write gets no boost.
     - row boost_write_level (boost bench, ss, 1.08 V, -40 C).
   * - wordline_driver_narrow
     - The wordline driver's PMOS is typed as 0.4 um in place of 4 um. The
       model's wordline delay follows it (0.53 to 0.88 ns at ss, 1.08 V,
       -40 C in the model bench's control run).
     - row wordline_delay (rowdec bench, 0.652 ns against 0.4 ns at ss,
       1.08 V, -40 C).
   * - rdata_latched_at_edge2
     - The controller latches rdata on edge 2, before the SA has decided.
     - row ctrl_bench (bench around the model, 415 failures in a run on a
       patched copy).
   * - precharge_late
     - The controller raises pre_n at edge 2 with sae in place of edge 1,
       so the bitline is held at VDD while the wordline is up.
     - row ctrl_bench (bench around the model, 419 failures and 5420
       unknown outputs on a patched copy, design notes 10.7).
   * - sa_bitline_via_dropped
     - The via that joins the input pair's BL gate contact to the bitline
       track is left out of the sense amplifier, so the BL gates float.
     - LVS of the tile configuration (signoff/tile.toml).

