.. ==============================================================================
.. design_notes.rst  Design failures, causes and fixes
.. ==============================================================================

=====================
Twiline design notes
=====================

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

2. Row decoder and boost
========================

2.1 Boost too low
-----------------

A 4.6 um square pump capacitor lifted the rail to only 1.14 x VDD, because the
rail carries about 200 fF of driver and switch junctions, wire and the selected
wordline. A 5.8 um capacitor reached 1.634 V at ss, 1.32 V, -40 C, too close to
the 1.65 V limit. 5.2 um gives 1.28 V at 1.08 V and a peak below 1.65 V at
1.32 V (section 2.3).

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
at 1.602 V at ss, 1.32 V, -40 C (48 mV below the limit), against 1.580 V with
the heavier load. The bench now uses the array's estimate.

2.4 Undershoot taken for a rail fault
-------------------------------------

The lowest wordline level over a whole write included the ordinary undershoot
of about -32 mV as the driver switches. The window of that measure now starts
when WE falls, where the rail's return to VDD is what is checked.

3. Write driver
===============

A 3 um pull-up stack let the bitline sag 247 mV while an access device storing
0 fought the write at ss, 1.08 V, -40 C. 5 um holds the sag to 130 mV.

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

7. Layout
=========

The cell is drawn with plain shapes by ``layout/twiline_tile.py`` on a pitch of
3.32 by 3.75 um (12.45 um2). NMOS devices sit below the PMOS devices, and the
substrate tie and NWell tie run along the VSS and VDD edges. Rows are mirrored
in y, so that neighbouring rows share rails and ties. BL, LC and LC_N run on
Metal2 along the column and WL on Metal3 across the row. Gate pitches are wider
than the contacted minimum where a gate contact sits between two Metal1 lines,
and the QX node crosses from NMOS to PMOS on a Metal2 jumper so that the Q gate
can reach Q on Metal1. The column periphery is not drawn yet. The picture of
the tile beside these notes (``twiline_tile.png``) is generated by
``make tile-image``.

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
     - 4.76
     - 10.1
   * - twiline_tile_cells (4 x 4)
     - 222.59
     - 74.1
     - 8.94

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
