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
     - ``make slowclock`` is not built yet (listed in signoff/pending).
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
     - power bench at tt. The run on word 5 is not made yet.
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
       limit.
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
