=============
Design review
=============

1 Findings
==========

The column sums 16 one-bit products as the charge that its read stacks draw
from RBL during one pulse of width T_pulse, and its output is judged by the
end-point INL. The plan of the bitcell and the column was examined before any
design work in "Design review of the plan", section 1, which gives findings R1
to R7. A second review added case S1 on zero products, which was run as a
schematic study (section 2). The column plan was examined once more in the same
document's section 3, which gives findings C1 to C5, and the column layout plan
in its section 4, which gives findings D1 to D4.

The failing case, severity and fix of each finding are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Finding
     - Failing case
     - Severity
     - Fix
   * - R1
     - The sampling switch is in series with C_S during the pulse. A minimum
       or 1 um transmission gate starves C_S, so the stacks drain the small
       RBL capacitance alone. RBL then falls to about -0.2 V at code 16 and
       INL reaches 2.2 to 2.4 LSB at tt.
     - high
     - The sizer sizes the switch together with C_S and T_pulse. SAMPLE falls
       a settle time after PULSE, and T_pulse is at least five RWL edge
       times. The column_inl bench prints the least RBL voltage during the
       pulse, which must stay at or above 0.6 V at ff and code 16.
   * - R2
     - Halving RD leaves one row at 0.69 of a unit current. One row short by
       d moves the end-point INL by at most 15d/(16 - d) LSB, about 0.3 LSB
       here, so the fault cannot fail the 1 LSB row. The planned patch also
       changed the schematic only, while the rows are judged on the
       extracted layout.
     - high
     - The per-row override is placed in design/sizes.toml, which both
       generators read, and the layout draws a bitcell variant in that row.
       The entry aimed at column_inl stays as a listed miss with this
       arithmetic. A second entry on the same patch must fail
       row_step_spread, which activates one row at a time.
   * - R3
     - The write-trip bench lowered WBL with WBLB at VDD for either stored
       state. With Q = 0 nothing crosses, the measurement fails and
       write_trip has no value at any corner.
     - medium
     - The bench lowers the bitline on the side that holds 1, reports the
       lower of the two trips, and exits non-zero when no crossing is found.
   * - R4
     - With PU at 0.6 um the stored-1 trip at sf 27 C is 230 mV, only 10 mV
       past the 240 mV row, and the sizer can close that gap when it moves
       the other devices.
     - medium
     - The patch widens PU until the trip misses 240 mV by a clear margin at
       the signed-off sizes (about 1.0 um in the planning runs), and the fault
       run prints the trip it reached.
   * - R5
     - A bench that reads only the supply current misses the read stack,
       which carries 5.3 nA of the cell's 7.5 nA at ff 85 C. The stack's off
       current also rises with L in the kit models.
     - medium
     - Leakage is the total current drawn from VDD, WBL, WBLB and RBL at their
       idle levels. The 100 pA stretch row is kept and printed as unmet with
       its best figure, and the sizer report gives leakage against stack L.
   * - R6
     - The locked pending list copied whole into a project that holds only
       the bitcell ended SIGNOFF FAIL, with 13 rows under which nothing
       failed.
     - medium
     - signoff/pending holds a cim: row only while an item fails under it,
       and every part that is not built is an unbuilt:KIND:NAME row.
   * - R7
     - The planned CI load is 55 to 77 CPU-minutes. On two cores it fits the
       60 minutes only while signoff runs simulations in parallel.
     - medium
     - Column transients are kept to the evaluations that their figures need,
       and the pattern deck uses the least time step that the 16 cycles
       allow. The .ci/run script prints its own wall time and the core
       count.
   * - S1
     - A row with X=1 and weight 0 turns on RA while RD is off, so RBL charges
       the node between them although the product is 0. A sweep that makes
       every zero product as X=0 cannot see this loss.
     - high
     - The column_inl bench must make every code n both with the zero
       products as X=0 and as X=1 with weight 0, with one common VOUT(0) and
       LSB, and report the worst INL. This bench is not built yet.
   * - C1
     - The budgets counted benches and not evaluations. column_inl,
       column_rows, column_mc and the two half-width faults make 2200
       evaluations. At 3.2 CPU-s for one schematic evaluation the column
       alone takes about 110 CPU-minutes before RC extraction, against 55 to
       77 planned for the whole load. One sizer trial at every corner costs
       about 16 CPU-minutes.
     - high
     - One extracted evaluation is budgeted at 1.5 CPU-s. It starts from the
       precharged operating point and simulates only the pulse, the settle
       time and the fall of SAMPLE. The sizer screens trials on a few codes at
       fs and ff at 27 C and ss at 85 C, and runs the full set only for the
       finalists.
   * - C2
     - RA and RD were two PCells on a contacted diffusion with a Metal1 pad,
       which leaves 0.19 um of diffusion on each side of the middle node. With
       that node the zero products made as X=1 and weight 0 give 0.60 to
       0.84 LSB at 130 fF at every corner, over the 0.5 LSB budget. LVS does
       not compare the node's diffusion and cannot catch a schematic that
       claims a smaller node.
     - high
     - The stack is drawn as two GatPoly gates over one Activ, 0.18 um apart
       (Gat.b), with no contact between them. The floorplan passes the middle
       node's as, ad, ps and pd to the netlister, and a test holds them to the
       node in the extracted netlist.
   * - C3
     - With a 10 um switch, C_S of 130 fF and a 120 ps pulse, the switch's IR
       drop takes RBL at code 16 down to 491 mV at tt, 468 mV at ff and
       442 mV at fs (27 C) by the end of the pulse. The headroom row cannot
       stand in the pending list, so the column would end SIGNOFF FAIL.
     - high
     - The column starts at a 25 um switch and a 140 ps pulse, which keeps
       RBL at 623 mV or above at all ten corner and temperature pairs.
   * - C4
     - The column schematic needs the batch runner and the SNM measurement of
       the bitcell benches, and the column sizer extends the cell sizer.
       Both were still listed as not built.
     - medium
     - Every column issue names the issues it depends on and runs on the
       committed sizes, whatever produced them.
   * - C5
     - Metal5 encloses the MIM by 0.6 um (MIM.c) and abutted plates keep
       0.24 um apart. A 3.225 um pitch and 16 rows of 3.285 um then leave
       about 92 um2 (140 fF), against 300 fF on 4 um by 50 um in the plan.
       Bringing 0.725 LSB down to 0.5 LSB with C_S alone would take roughly
       190 fF.
     - medium
     - The sizer bounds C_S by (pitch - 1.44 um) by (height - 1.2 um) at
       1.5 fF/um2 and counts the periphery height that a larger C_S adds.
   * - D1
     - With both MIM plates end to end and both tied in the periphery, the
       far plate's TopMetal1 must pass beside the near plate's own strip.
       Two TopMetal1 nets side by side need 6.56 um of pitch against about
       5.7 um, and a two-column scratch layout gave a TM1.b error between
       the columns' strips.
     - high
     - The VOUT plate lies next to the periphery with its strip running down
       to its via stack. The RBL plate lies at the far end and is tied from
       the RBL Metal2 through a via stack on a Metal5 island past the bottom
       plate. The two strips end at least 1.64 um apart.
   * - D2
     - The read stack's N+ diffusion lies between the bitcell's NWell and a
       driver on the read-stack side. A well bridge between mirrored rows
       would be 0.15 um wide against the 0.62 um of NW.a.
     - medium
     - The driver sits on the read-stack side with its own NWell, ntap and
       ptap, at the kit's well space (NW.b) from the bitcell's well.
   * - D3
     - The CI fallback for a missed 1.5 CPU-s evaluation named a resistor
       reduction that signoff does not offer for an analog cell. A scratch
       configuration with such a key ended in SIGNOFF ERROR.
     - medium
     - The time step is raised first, and then cim_column is extracted with
       parasitics "c". Samples, corners and vectors are never reduced.
   * - D4
     - A Metal5 bottom plate over the whole column gives a Metal5 density of
       87% against the 60% maximum (Mn.k), which fill cannot lower. It binds
       the 16x16 macro tile of a later release.
     - medium
     - The bottom plate is drawn only as long as the two MIMs and their
       enclosure, and the area that the macro tile must add is recorded in
       the architecture, section 1.5.
   * - E1
     - On the "rc" extraction of commit ba5cbae the RWL pulse held 4.65 of its
       edges at ss 85 C at a 5 ps step, and lower supply resistance alone
       took it only to 5.20.
     - high
     - The shared-resistance target covers the drivers' VDD as well, the
       column benches keep a 5 ps step, and the column is re-sized on "rc" if
       the row still misses after the mend; the limit of 5 edges stays.
   * - E2
     - Each Metal4 strap was 0.30 um wide with one cut a level at each row
       pair, so mirrored rows shared 30 to 42 ohm of VSS and the drivers 31
       to 37 ohm of VDD, and RBL's stack to its plate about 40 ohm.
     - medium
     - The largest transfer resistance between two rows is held at 5 ohm on
       VSS, the drivers' VDD and RBL, and the straps are widened with tie
       landings wide enough for several cuts.
   * - E3
     - signoff's arcs check keeps only the steps for which a model gives
       expected levels, so a Verilog judged only by the project's tests
       leaves no delay to simulate.
     - high
     - A core Verilog module with the transistor ports, VOUT open through
       bias, vectors that write, precharge and read, and the constraints as
       the project's own test.
   * - E4
     - Magic's lef write on the built GDS gives no pins, since the labels lie
       on text purpose.
     - medium
     - The LEF step runs port makeall and sets the supplies' use before lef
       write, and a test holds one PIN to each schematic port.
   * - E5
     - The crossings study varied only the MIM, while the wiring resistance
       has corners of its own in the Magic technology (hrhc, lrlc).
     - medium
     - The study extracts the column with the hrhc and lrlc styles outside CI
       and runs column_inl on them at the slow and fast corners.
   * - Threads (section 5)
     - OMP_NUM_THREADS=1 did not hold ngspice-45 to one thread: a column deck
       ran at 144% of a core.
     - low
     - The runner adds ``set num_threads=1`` to each run folder's
       .spiceinit.

The test or run that covers each finding and its status are listed in the
following table. Items not built yet are rows of signoff/pending, which
signoff does not judge.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Finding
     - Covered by
     - Status
   * - R1
     - column_inl on the column schematic at every corner, 27 and 85 C,
       printing the least RBL voltage (rbl_least_mv, own row rbl_headroom)
     - Fixed. The sized column keeps RBL at 722.2 mV or above on the
       schematic (ff 27 C, section 7) and at 765.9 mV or above on the
       extracted column (ff 27 C, section 9).
   * - R2
     - The faults half_width_pulldown (listed miss) and
       half_width_pulldown_rows, both on the patch that sets RD of row 5 to
       0.15 um in design/sizes.toml; tests/test_column_rows.py (the patched
       copy's schematic netlist holds W = 0.15 um in row 5 alone)
     - Fixed. On the extracted column half_width_pulldown_rows is caught on
       row_step_spread at 36.1% to 39.1%, and half_width_pulldown stays a
       listed miss at 0.455 LSB (section 9; 0.489 LSB on the re-sized
       column, section 10; 0.469 LSB on its "rc" extraction, section 12).
       tests/test_column_extracted.py holds the patched copy's extracted RD
       to 0.15 um in row 5 alone.
   * - R3
     - bitcell_write at every corner, 27 and 85 C, on the extracted cell;
       tests/test_bitcell_benches.py (each side lower in turn, a cell with no
       crossing, a transient write at sf 27 C)
     - Fixed. Both states are swept and the lower trip is printed. The worst
       trip is 369.6 mV at sf 27 C (section 4).
   * - R4
     - The fault wide_pullup (PU at 1.0 um)
     - Fixed. signoff catches it on write_trip at 105.7 mV (sf 85 C).
   * - R5
     - bitcell_leakage, tests/test_bitcell_benches.py (the bench against the
       current returned through VSS at ff 85 C), and the leakage against
       stack L in build/sizing/report.md
     - Fixed. The 100 pA stretch row is missed at 8 of 10 points and printed
       as missed (section 4).
   * - R6
     - The signoff run in .ci/run, which ends SIGNOFF OPEN and not FAIL
     - Fixed.
   * - R7
     - The wall time and core count printed by .ci/run, and the CPU time of
       one column evaluation (section 5)
     - Printed by every CI run. One schematic evaluation takes 1.06 CPU-s.
   * - S1
     - column_inl, with the zero products made both ways, and the study
       "Zero products on the column schematic"
     - Measured on the schematic. The zero products made as X=1 set the
       worst INL at every corner, 0.572 LSB at sf 85 C in the starting column
       (section 5) and 0.395 LSB in the sized column (section 7).
   * - C1
     - The evaluation time and CI wall time of the column schematic (section
       5), and the sizer's trial count against its CPU time in the issue "The
       column sizer"
     - Schematic measured at 1.06 CPU-s an evaluation and 4.6 CPU-s a
       column_mc sample (section 6). The whole signoff run with column_mc,
       column_rows and the two half-width faults took 5 minutes 27 seconds
       on 8 cores. The column sizer screens a trial on five runs (34
       evaluations) and took 315.5 CPU-minutes for 160 trials, four
       finalists on every corner and 72 compass-search designs (doc/sizing.rst).
       One evaluation of the extracted column takes 1.1 CPU-s with "c" and
       6.5 to 9.8 CPU-s with "rc" (section 9).
   * - C2
     - tests/test_stack_diffusion.py, and column_inl with both kinds of zero
       product
     - Fixed in the repair issue "Repair: set-up on a fresh machine, the
       bitcell's N-well tap and its read stack". On the column schematic the
       zero products made as X=1 give 0.43 to 0.57 LSB (section 5).
   * - C3
     - rbl_headroom in column_inl at every corner and temperature
     - Met on the schematic, 722.2 mV at ff 27 C in the sized column
       (section 7) and 625.1 mV at fs 27 C with the starting 120 ps pulse. The
       planning 140 ps gave 553.8 mV at fs 27 C and 565.5 mV at ff 27 C.
       On the extracted column the least RBL is 765.9 mV at ff 27 C
       (section 9).
   * - C4
     - The order of the issues
     - Fixed in the order of the issues.
   * - C5
     - tests/test_column_sizer.py (the MIM bound and the least RBL plate
       just within and just past, the plan as the drawn column), and the DRC
       of the column layout
     - Fixed. The drawn column puts both plates over the rows, 5.77 um
       wide, and passes DRC (section 9). The column sizer now takes its MIM
       bound and its column area from the column floorplan, which draws at
       most 462.9 fF over the rows at the sized split, so no plate adds
       height below the cells (section 10 and doc/sizing.rst). An earlier
       sizer, bounded by the 3.055 um cells at 1.78 um by 47.68 um (about
       131 fF), counted 42.74 um of periphery height for the chosen 245 fF.
   * - D1
     - DRC of cim_column and of the array in CI, and a floorplan test that no
       horizontal cut through the column crosses TopMetal1 of two nets
     - Fixed. cim_column passes the kit's DRC in CI, and
       tests/test_column_layout.py refuses a strip routed past the other
       plate and strips that end 1.635 um apart (section 9). The array
       cim_array16x8 abuts eight columns, so its TopMetal1 strips and Metal5
       plates meet those of the next column across every column edge, and it
       passes the kit's DRC and LVS in the CI run of commit 7003865
       (section 11).
   * - D2
     - DRC and LVS of cim_tile (two columns of bitcell and driver by two rows,
       the upper row mirrored) in CI, and the project's LU.b measure on
       cim_bitcell, cim_rwl_driver and cim_tile in ``make test``
     - Fixed in the row layout (section 8).
   * - D3
     - column_inl run once at ff 27 C with parasitics "rc" and with "c",
       giving CPU time, INL and least RBL for both
     - Withdrawn by the plan's design review, section 5: the "c" fallback
       is replaced by the "rc" sign-off with the KLU solver, and cim_column
       is extracted with "rc" (section 12).
   * - D4
     - The kit's density deck on the finished macro tile
     - Open. The column's bottom plate is only as long as the MIMs, their
       enclosure and the Via4 tie (30.22 um of the 59.425 um column,
       section 9). The macro tile is a later release.
   * - E1
     - rwl_pulse_edges at every corner and temperature on the "rc" extraction
       in CI, at the column benches' 5 ps step
     - Fixed by the layout mend without re-sizing: 5.09 at ss 85 C, against
       4.65 on the "rc" extraction before it (section 12).
   * - E2
     - The wiring command's transfer resistances on the "rc" extraction, with
       a hand sum beside the VSS figure, and column_inl at ff 27 C on "rc"
       against "c"
     - Fixed at the kit's default 9 ohm a cut: VSS 3.08, VDD 2.77 and RBL
       3.43 ohm, against 68.0, 70.8 and 41.4 before; the INL at ff 27 C is
       0.316 LSB on "rc" and 0.311 on "c" (section 12). Not checked at
       20 ohm a cut (section 12).
   * - E3
     - liberty, logic and arcs in ``signoff run signoff/cim_read.toml``, and
       the constraint test
     - Open for the Liberty (unbuilt:view:liberty). The core Verilog modules
       with exactly the transistor ports and the count wrappers are built,
       tested under iverilog and compared with the extracted column
       (section 13).
   * - E4
     - lef in CI for the three cells
     - Fixed. ``make lef`` runs port makeall and sets each port's direction
       and use before lef write, tests/test_abstract.py holds one PIN to each
       schematic port, and lef passes for the three cells (section 13).
   * - E5
     - ``make crossings`` and its report
     - Open: the study is not run yet (unbuilt:study:crossings).
   * - Threads (section 5)
     - tests/test_simulate.py runs a deck through the runner and reads
       num_threads back from ngspice
     - Fixed (section 12).

2 Zero products with the input on
=================================

Case S1 was run as a schematic study at tt and 27 C (study "Zero products with
the input on", sections 2 to 5). Sixteen read stacks of kit devices, RA and RD
each 0.30 um by 0.50 um, sit on one RBL node loaded by a single 151.6 fF MIM
capacitor that stands for C_RBL and C_S. T_pulse is 120 ps, which gives a unit
step of 25.5 mV. Every code from 0 to 16 was made both with the zero products
as X=0 and as X=1 with weight 0, against one common VOUT(0) and LSB taken from
X all 0.

The figures of that run are listed in the following table. The second column
holds the node between RA and RD at the level it settles to with RWL off
(31 mV), and the third column starts it at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Figure
     - Settled start
     - Start at 0 V
   * - Extra loss per row with X=1 and weight 0
     - 0.050 LSB
     - 0.054 LSB
   * - X all 1 with weights 0, below X all 0
     - 0.79 LSB
     - 0.86 LSB
   * - Worst INL, zero products as X=0
     - 0.069 LSB
     -
   * - Worst INL, zero products as X=1 and weight 0
     - 0.79 LSB
     -
   * - Worst INL difference between the two, at code 0
     - 0.79 LSB
     -

The case holds. The loss is about 60% of the second review's estimate
(0.08 LSB a row), because the node between RA and RD charges only to about
0.36 V within the pulse. The offset alone is above the 0.5 LSB INL budget, and
a weight sweep with X all 1 on its own end points shows only 0.069 LSB. The
study is not a signed-off block, and the figure of the drawn column will come
from column_inl on the extracted netlist.

The read stack of cim_bitcell is now drawn with no contact between its gates
(finding C2), which leaves 0.054 um2 of diffusion on the middle node against
0.204 um2 in the kit's default figures. The same study run with these drawn
junctions (study "Zero products with the input on", section 4) gives 0.023 LSB
a row and 0.375 LSB for X all 1 with weights 0, which is also its worst INL
with the zero products made as X=1.

3 Bitcell checks
================

The bitcell is checked by four test files and by signoff. The tests in
tests/test_sizes.py compare the netlisted W and L of every device with
design/sizes.toml. They refuse a sizes file with a missing device, a negative
width or a garbled line, a width below the kit minimum, and a kit name other
than ihp-sg13g2 (tested with the made-up name nokit). The tests in
tests/test_floorplan.py compare the floorplan's bounding box with the box of
the GDS and check that the GDS holds no nBuLay shape. The test in
tests/test_schematic_sim.py runs the schematic netlist in ngspice at tt and
27 C and checks that the cell holds both states with WWL low and that the read
stack conducts (25 to 50 uA) only when Q is 1. The test in
tests/test_stack_diffusion.py compares the area and perimeter of the read
stack's middle node in the schematic netlist with those of the same node in
the netlist that ``signoff extract`` writes, within 10%. The drc, lvs and pex
rows of cim_bitcell and the bitcell_area row are judged by
``signoff run signoff/cim.toml``.

The measurements behind the bitcell benches have tests of their own.
tests/test_butterfly.py holds the largest square to hand-worked cases (linear
inverters with a knee at 400 mV, 199 mV and 201 mV give squares of exactly
that side, and two steps at 500 mV and 400 mV give those two eyes), with the
curves exchanged and reversed, a pair with one crossing, a pair with one eye
closed, and garbled, short and missing files. tests/test_noise_injection.py
edits a hand-written netlist in the RC form of ``signoff extract`` (storage
nets in NET__N pieces), the schematic, and the netlist that ``signoff
extract`` writes during the test, and refuses netlists with no latch, five
latch devices, no ``.ends`` or no cell. tests/test_bitcell_benches.py compares
the write trip at sf 27 C with a transient write 20 mV on each side of it, the
leakage at ff 85 C with the current returned through VSS, and the schematic
runs of ``python -m copcolumnsizer simulate`` with signoff's figures for the
extracted cell at tt 27 C (within 1%). It also gives each side of the write
trip and each state of the leakage the worse figure in turn, and fails a
write that never crosses. tests/test_worst.py picks the worst corner of unequal
figures given in both orders for both senses of row, and tests/test_sizer.py
holds each sizing constraint just within and just past its limit, picks the
best trial from trials given in both orders, repeats a seeded run, and ends a
search in which no design meets the hold SNM row with that row named.
tests/test_column_inl.py holds the INL post script to a straight line, to one
code 1.01 and 0.99 LSB off, to the worse of the two zero kinds given in both
orders, and to a missing code, a garbled line and a D(16) of zero or below. It
also runs every column_inl vector as its own deck and gets the deck's INL
within 0.01 LSB, and compares the energy with the hand calculation of section
5. tests/test_column.py checks the column's ports, its 16 repeated rows, the
periphery sizes and the [column] table.

4 Bitcell benches
=================

The four bitcell benches run on the extracted cell at the five corners and at
27 and 85 C. The hold SNM is the smaller eye of the butterfly, taken as the
largest square by the 45 degree rotation of "A Robust Low Power Static Random
Access Memory Cell Design", section 3.2.1. The same margin is found a second
way, with two series noise sources in the latch as in Seevinck, List and
Lohstroh, "Static-noise margin analysis of MOS SRAM cells", raised by bisection
until the cell flips. The write trip lowers the bitline on the side that holds
1 with WWL high, for both stored states, and the lower trip is reported. The
retention voltage follows Qin et al., "SRAM Leakage Suppression by Minimizing
Standby Supply Voltage", and is the lowest supply at which both hold eyes are
at least 1 mV wide, found to 5 mV.

The range of each figure over the ten corner and temperature pairs is listed in
the following table, from ``signoff run signoff/cim.toml`` in the CI run of the
cell sizer's landing (``.ci/run`` on a fresh clone, 8 cores), with the sizes
that ``make size`` wrote (PU 0.15/0.13, PD and PG 0.30/0.13, RD 0.30/0.69, RA
0.30/0.22).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Worst
     - Best
     - Row
   * - Hold SNM
     - 437.9 mV (ff, 85 C)
     - 511.9 mV (ss, 27 C)
     - at least 200 mV, met
   * - Butterfly against noise sources
     - 0.060% (fs, 85 C)
     - 0.005% (ff, 27 C)
     - at most 10%, met
   * - Write trip
     - 369.6 mV (sf, 27 C)
     - 501.6 mV (fs, 85 C)
     - at least 240 mV, met
   * - Leakage, worse state
     - 4493 pA (ff, 85 C)
     - 38.6 pA (ss, 27 C)
     - at most 100 pA (stretch), missed at 8 of 10 points
   * - Retention voltage
     - 139.8 mV (fs, 27 C)
     - 66.1 mV (ff, 27 C)
     - at most 600 mV (stretch), met

The fault wide_pullup, which widens PU to 1.0 um, was caught in the same run
with a write trip of 105.7 mV at sf and 85 C.

The stored 1 leaks more, because RD is then on and RA carries the current
from RBL. The read stack's leakage against its length was run on the schematic
netlist, with the floorplan's drawn junctions, by ``make size`` (RD and RA both
at each length, W = 0.30 um, the rest as sized). The results, from
``build/sizing/report.md`` of the run in doc/sizing.rst, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stack L
     - Cell, tt 27 C
     - Cell, ff 85 C
     - From RBL, ff 85 C
   * - 0.13 um
     - 31.6 pA
     - 2204 pA
     - 498 pA
   * - 0.50 um
     - 180.9 pA
     - 7522 pA
     - 5329 pA
   * - 1.00 um
     - 301.3 pA
     - 8162 pA
     - 5406 pA

The stack leaks more as it grows longer, as finding R5 states. A stack at
L = 0.13 um draws about 61 uA at tt, outside the read window of the column
(doc/sizing.rst), so the 100 pA stretch row stays missed. The locked pending
list has no row for a stretch row, and signoff prints the miss on every run.

5 Column schematic
==================

This section and section 6 give the starting column, the planning table of
architecture section 1.4 with a 120 ps pulse, as it stood before the column
sizer. Section 7 gives the sized column.

cim_column holds 16 bitcells on one RBL, a NAND2 and inverter RWL driver a row,
a 2 um PMOS precharge device, a 25 um transmission gate (12.5 um of NMOS and
12.5 um of PMOS, 10 fingers each) from RBL to VOUT, a 1.78 um by 47.6 um
cap_cmim (about 131 fF) on VOUT, a static write driver that holds both
bitlines at VDD while WE is low, and a sense inverter from RBL to DOUT. Every
element is a kit device, and the sizes are the [column] table of
design/sizes.toml. The column has no layout yet, so signoff judges its rows on
the schematic items.

The column_inl and column_snm figures at the worst point over the ten corner
and temperature pairs are listed in the following table, from
``signoff run signoff/cim.toml`` with these sizes and a 120 ps pulse.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Worst
     - Row
   * - INL, worse of the two zero kinds
     - 0.572 LSB (sf, 85 C)
     - at most 1 LSB, met on the schematic
   * - INL, zero products as X=0
     - 0.272 LSB (ff, 27 C)
     - budget 0.5 LSB
   * - Least RBL during the pulse, code 16
     - 625.1 mV (fs, 27 C)
     - at least 600 mV (own row), met on the schematic
   * - LSB
     - 16.3 mV (ss, 85 C) to 30.7 mV (ff, 27 C)
     -
   * - Energy of one evaluation, code 16
     - 0.315 pJ (ff, 27 C)
     - at most 1 pJ (stretch), met
   * - Read SNM, all 16 RWL high
     - 437.9 mV (ff, 85 C)
     - at least 200 mV, met on the schematic
   * - Read SNM, butterfly against noise sources
     - 0.060% (fs, 85 C)
     - at most 10%, met on the schematic

The zero products made as X=1 keep the INL above the 0.5 LSB budget of
architecture section 1.4 at six of the ten pairs, although within the 1 LSB
row. That trade between C_S, the pulse and the switch belongs to the column
sizer.

The energy at tt 27 C (0.294 pJ) was compared with a hand calculation in
tests/test_column_inl.py. The 16 stacks take 16 x 35.2 uA x 120 ps from RBL and
C_S, which the precharge puts back for 81 fJ. Each RWL driver charges its RWL
(3.4 fF) and its NAND output (6.3 fF) once an evaluation, from the kit's oxide,
overlap and junction parameters, for 223 fJ over 16 rows. The sum, 304 fJ, lies
within 4% of the simulation, so the RWL drivers, not C_S, set the energy.

One column_inl run at tt 27 C took 35.1 CPU-s for its 33 evaluations, of which
0.6 CPU-s went to loading the models and the first operating point, so one
schematic evaluation costs 1.06 CPU-s. The 2200 column evaluations of
architecture section 4 then come to about 39 CPU-minutes on the schematic.

6 Mismatch and row spread
=========================

column_mc runs one mismatch sample a run, VOUT at codes 0, 8 and 9 with the
kit's mismatch sections, and signoff gives sample n the seed n. The mean step
from code 8 to code 9 and the sigma of VOUT(0) - VOUT(8) over 40 samples are
listed in the following table for each corner and temperature, from
``signoff run signoff/cim.toml`` on the schematic column of these sizes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - Mean step (mV)
     - Sigma of out8 (mV)
     - Ratio
   * - tt, 27 C
     - 24.635
     - 2.443
     - 10.08
   * - tt, 85 C
     - 21.104
     - 2.047
     - 10.31
   * - ss, 27 C
     - 18.903
     - 2.131
     - 8.87
   * - ss, 85 C
     - 16.218
     - 1.804
     - 8.99
   * - ff, 27 C
     - 30.743
     - 2.727
     - 11.27
   * - ff, 85 C
     - 26.229
     - 2.278
     - 11.51
   * - sf, 27 C
     - 21.387
     - 2.202
     - 9.71
   * - sf, 85 C
     - 18.422
     - 1.856
     - 9.93
   * - fs, 27 C
     - 27.682
     - 2.659
     - 10.41
   * - fs, 85 C
     - 23.608
     - 2.222
     - 10.63

The least ratio is 8.87 at ss 27 C, against the goal's 3. The goal
step8_over_sigma reads the main items of the mc rows, which wait for the
column layout, so signoff reports it as open and the ratio above was taken
from the schematic items that it printed. ``make mc500`` on the starting column
repeated tt and ss at 27 C with 500 samples. It gave ratios of 10.74 and 9.40,
and a per-stack run of one read stack with its RWL driver predicts the sigma of
out8 within 5% at both corners. The read stack with its driver varies by
3.1% (tt) and 3.6% (ss) a product, below the 4.2% and 5.6% of the planning
runs in architecture section 1.4.

column_rows runs each row alone against X all 0. On the schematic the 16 rows
are one cell, so the spread is 0% at every point. The patch of the faults
half_width_pulldown and half_width_pulldown_rows gives RD of row 5 a width of
0.15 um as a per-row table in design/sizes.toml. That row then steps 15.56 mV
against 25.58 mV for the others at tt 27 C, 0.61 of a unit. signoff catches
it on row_step_spread/schematic at 36.1% to 39.3% (39.3% at ss 27 C).

One row at 1 - d of a unit moves the end-point INL by at most 15d/(16 - d)
LSB, 0.375 LSB for d = 0.39, so half_width_pulldown cannot fail the 1 LSB
column_inl row. signoff does not run it while column_inl fails clean for want
of the column layout. ``copcolumnsizer simulate column_inl`` on the patched
sizes gave the figures in the following table, with the clean worst for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Clean
     - Half-width row 5
   * - INL, worse of the two zero kinds
     - 0.572 LSB (sf, 85 C)
     - 0.650 LSB (ff, 85 C)
   * - INL, zero products as X=0
     - 0.272 LSB (ff, 27 C)
     - 0.325 LSB (ff, 27 C)

The fault stays a listed miss in signoff/pending.

One column_mc sample (three evaluations in one ngspice run) took 4.6 CPU-s
with 8 runs sharing the 8 cores, and the whole signoff run, with 400
column_mc samples, 10 column_rows runs and the three faults, took 5 minutes 27
seconds on 8 cores.

7 Sized column
==============

The column sizer (doc/sizing.rst) chose 245 fF of MIM, 147.0 fF behind the
switch and 98.0 fF on RBL, a 150 ps pulse, a 10.5 um switch in each device,
narrower RWL drivers and a 3.0 um precharge device. The figures of the sized
column at the worst point over the ten corner and temperature pairs are listed
in the following table, from ``signoff run signoff/cim.toml`` on the schematic
items.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Worst
     - Row or budget
   * - INL, worse of the two zero kinds
     - 0.395 LSB (sf, 85 C)
     - at most 1 LSB, budget 0.5 LSB
   * - INL, zero products as X=0
     - 0.218 LSB (fs, 27 C)
     - budget 0.5 LSB
   * - Least RBL during the pulse, code 16
     - 722.2 mV (ff, 27 C)
     - at least 600 mV (own row)
   * - LSB
     - 16.1 mV (ss, 85 C) to 28.3 mV (ff, 27 C)
     -
   * - Energy of one evaluation, code 16
     - 0.336 pJ (ff, 27 C)
     - at most 1 pJ (stretch)
   * - Step over sigma of out8, 40 samples
     - 10.29 (ss, 27 C)
     - at least 3 (goal)
   * - Row spread, half-width row 5
     - 36.4% to 39.6%
     - at most 20%, so the fault is caught

The INL of both zero kinds now lies within the 0.5 LSB budget at every point.
``make mc500`` on the sized column gave step over sigma ratios of 11.92 (tt)
and 10.95 (ss) over 500 samples, and the per-stack run predicted the sigma of
out8 within 5% at both corners (doc/mismatch.rst). On the patched sizes of
half_width_pulldown, ``copcolumnsizer simulate column_inl`` gave 0.487 LSB at
ff 85 C, which stays a listed miss.

The sized column's read-SNM bench first found the row-0 latch at its
metastable point at ss 27 C, because the operating point fell back to gmin
stepping. The bench now also starts the RWLs, the driver nodes, VOUT and the
bitlines, and tests/test_column.py runs it at ss 27 C.

8 Row layout
============

Each row of the column is a bitcell beside its RWL driver, and every second
row is mirrored about its horizontal edge (architecture, section 1.5). The
bitcell meets its neighbours with the VSS rail at the bottom edge, the VDD rail
and the NWell at the top edge, the WWL and X tracks on Metal3 across the whole
width, the bitlines on Metal2 along the whole height, and the RWL pin on the
read-stack edge. Every other shape keeps half of its layer's own space from
the edge. The driver (finding D2) has its own NWell, ntap and ptap, takes
PULSE on Metal2 and X from the row's track, and meets the bitcell's RWL pin.

The outlines and the sign-off of the three drawn cells are listed in the
following table, from ``signoff run signoff/cim.toml`` in the CI run at the
commit that drew the WWL and X landings on one square Metal2 island
(``.ci/run`` on a fresh clone, 8 cores, 529 s). The wiring is the extracted
coupling capacitance of each cell.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 38

   * - Cell
     - Outline
     - LU.b
     - drc, lvs, pex
   * - cim_bitcell
     - 3.480 um by 3.205 um, 11.153 um2
     - 2.422 um
     - clean, 8 devices and 7 ports, 4.344 fF
   * - cim_rwl_driver
     - 3.735 um by 3.205 um, 11.971 um2
     - 2.550 um
     - clean, 6 devices and 5 ports, 3.134 fF
   * - cim_tile
     - 14.430 um by 6.410 um, 92.496 um2
     - 2.422 um
     - clean, 56 devices and 14 ports, 27.40 fF

The bitcell grew from 3.225 um by 3.055 um (9.852 um2). The RWL pin's poly
contact moved to the far side of the read stack, the NWell keeps 0.31 um from
the left edge, and the write strip moved up so that the WWL contact's landing
keeps the metal space above the VSS rail. The column pitch is 7.215 um. The
bitcell's rows were measured again on the new extraction in the same run and
all pass: the hold SNM is 437.9 mV at ff 85 C, its agreement 0.060% at fs
85 C, the write trip 369.6 mV at sf 27 C and the area 11.153 um2 against the
12 um2 row. The stretch rows stand as before, with the leakage at 4493 pA at
ff 85 C (missed) and the retention voltage at 139.8 mV at fs 27 C.

The 2x2 tile judges the shared VDD edge and the edge between the first
column's driver and the second column's bitcell. The shared VSS edge was
judged outside CI, on scratch stacks placed by instance from the same cells:
three rows by two columns at the commit that added the tile, and four rows by
two columns at the commit of the table above. The kit's decks found both clean
through signoff's drc check. The three-row stack failed pSD.b and Gat.b, and
the four-row stack pSD.b, NW.b, Gat.b and M1.b, when the third row was moved
0.1 um down. The column layout, which abuts 16 rows, will judge that edge in
CI.

The LU.b figure is measured by the project's script, which takes the largest
distance from any point of N+ Activ outside an NWell to the nearest substrate
tie. On the tile it is the upper left corner of the first write strip, 2.36 um
across and 0.545 um above the upper left corner of the same cell's ptap,
sqrt(2.36^2 + 0.545^2) = 2.422 um, which tests/test_tile.py holds to the
script's figure within 5 nm.

A row whose RD is narrower than RA draws RD on a neck of diffusion. The
review's "0.07 um for Gat.d, then 0.11 um of wide diffusion next to RA" failed
the kit's Act.c (0.23 um drain and source extension) at the two ledges beside
RA's gate, so the wide diffusion below RA is 0.23 um long and the middle node
0.30 um. RD starts lower, so the variant keeps the outline of the common cell.
The variant of the half-width fault (RD 0.15/0.69 under RA 0.30/0.22) was built
once as a bitcell on a scratch configuration, whose drc, lvs and pex passed.
Its extracted netlist gives RD a width of 0.15 um and the middle node 0.0795
um2 and 1.20 um (0.03975 um2 and 0.60 um on each of its two terminals), equal to
the floorplan's figures. tests/test_stack_diffusion.py repeats that
extraction and compares W and the middle node, and tests/test_floorplan.py
holds the variant's junctions to the hand figures and refuses an RA under
0.3 um, an RD wider than RA and an RD below the kit's least width.

The fault cut_poly_space moves RA's gate 10 nm towards RD's in the floorplan,
and signoff caught it in the same run on the bitcell's Gat.b (three markers).
tests/test_tile.py checks the tile's placement, refuses a driver of another
height, one whose tracks or rails do not line up with the bitcell's and one
whose RWL misses the pin, and checks that each RWL joins one bitcell and one
driver in the tile's schematic. tests/test_rwl_driver.py holds the driver's
GDS to its floorplan and its devices to the [column] table.

9 Column layout
===============

The column places the 16 rows of section 8 over the periphery strip, all by
instance at the 7.215 um pitch (architecture, section 1.5). The Metal4 VSS and
VDD straps run over the bitcells and are tied to the merged rails at every row
edge by a stack of Via1, a Metal2 pad, Via2, a Metal3 pad and Via3. At a VSS
edge the Metal3 pad stays between the two rows' WWL tracks, and the top row's
VSS rail grows into a 0.295 um cap strip so that its stack lands as on a shared
edge. The periphery ties its own rails and the shared edge with row 0.

The drawn column is listed in the following table, from the ``signoff run
signoff/cim.toml`` in ``make test`` on the working tree of this issue (8
cores, 16 minutes 48 seconds for the whole ``make test``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Figure
   * - cim_column outline
     - 7.215 um by 59.425 um (428.75 um2): periphery 7.850 um, 16 rows of
       3.205 um, cap strip 0.295 um
   * - cim_periphery outline
     - 7.215 um by 7.850 um (56.64 um2), LU.b 7.304 um
   * - VOUT plate
     - 5.77 um by 16.78 um, 147.03 fF against 146.99 fF of the [column]
       table (1.78 um by 53.4 um), +0.03%
   * - RBL plate
     - 5.77 um by 11.16 um, 97.94 fF against 97.99 fF (1.78 um by
       35.58 um), -0.04%
   * - Bottom plate
     - 6.97 um by 30.22 um, 0.6 um around the MIMs, 1.08 um below the VOUT
       MIM for the Via4 to the VSS strap
   * - drc, lvs, pex
     - clean; 241 devices and 42 ports; 165.0 fF of coupling capacitance
   * - LU.b, wide metal
     - 7.304 um (in the periphery); Mn.e on Metal5 0.240 um between the
       bottom plate and the RBL island

The project's wide-metal script measures the space between the bottom plate
and the RBL island as 0.240 um at (3.320, 33.415) um on the drawn column, and
tests/test_column_layout.py holds that figure to the floorplan's 0.24 um and
its place to the middle of the gap over the island within 1 nm. While that script was written, the kit's KLayout deck passed two wide
Metal5 plates 0.23 um apart (a scratch case run through the kit's run_drc.py),
because its Mn.e check pairs the layer with its own wide part, and KLayout's
two-layer separation drops an edge of the second input that lies on a shape
of the first. Two wide lines are therefore never paired by the deck. The
project's script also checks the wide lines against each other, and
tests/test_wide_space.py holds a pair of wide plates at 0.23 um (fail) and
0.24 um (pass). The plates of abutted columns (0.245 um) and the RBL island
(0.24 um) are such pairs, so on them the project's script is the only check
of Mn.e.

One evaluation of the extracted column was timed with plain ngspice runs of
the column_inl deck that signoff wrote at ff 27 C, one evaluation against
five (the code-16 run with its recharge left out), both ways of extraction
and two time steps. The CPU time of one evaluation is listed in the following
table, as user and system time of ngspice from one run after another on the
8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Extraction
     - 5 ps step
     - 10 ps step
   * - "rc" (1137 resistors, 3318 capacitors)
     - 9.8 CPU-s
     - 6.5 CPU-s
   * - "c" (coupling capacitance only)
     - 1.1 CPU-s
     - 1.3 CPU-s

The "rc" extraction misses the 1.5 CPU-s budget of architecture section 4 at
both steps, and the 10 ps step gave the same VOUT and least RBL as 20 ps, so a
longer step does not bring it within the budget. cim_column is therefore
extracted with "c" (finding D3), at the 5 ps step, which meets the budget. The
whole column_inl run at ff 27 C (34 evaluations) gave the figures listed in the
following table, from ``signoff sim`` of each extraction.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Extraction
     - Run
     - INL
     - Least RBL
     - LSB
     - Energy
   * - "rc"
     - 191.6 s
     - 0.402 LSB
     - 808.1 mV
     - 23.90 mV
     - 0.317 pJ
   * - "c"
     - 38.8 s
     - 0.305 LSB
     - 765.9 mV
     - 25.47 mV
     - 0.328 pJ

With "rc" the LSB is 6% smaller and the INL of the zero products made as X = 0
rises from 0.135 LSB to 0.402 LSB. The difference is the wire and poly
resistance that "c" leaves out. Which of the resistances carry it was not
examined, and the signed-off column figures below come from the "c"
extraction.

The "rc" extraction was also run once outside CI at every corner and
temperature (``signoff sim`` of column_inl with cim_column set to "rc" in a
scratch configuration). Its worst figures are listed in the following table
beside those of the schematic (``signoff sim --schematic``) and of the
signed-off "c" extraction (``make test`` on this issue's working tree, 8
cores, 16 minutes 48 seconds), all on the same sizes.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - Schematic
     - "c"
     - "rc"
   * - column_inl
     - 0.396 LSB (sf 85 C)
     - 0.376 LSB (sf 85 C)
     - 0.444 LSB (fs 27 C)
   * - rbl_headroom
     - 721.4 mV (ff 27 C)
     - 765.9 mV (ff 27 C)
     - 808.1 mV (ff 27 C)
   * - rwl_pulse_edges
     - 6.39 (ss 85 C)
     - 5.43 (ss 85 C)
     - 4.76 (ss 85 C), missed
   * - energy_per_evaluation
     - 0.336 pJ (ff 27 C)
     - 0.328 pJ (ff 27 C)
     - 0.317 pJ (ff 27 C)

The RWL pulse holds five of its own edges on the schematic and the "c"
extraction at every corner, but not on the "rc" extraction at ss 85 C, where
row 0's RWL is 204 ps wide at half VDD with a 40 ps falling edge and the
slowest row's ratio is 4.76. The own row rwl_pulse_edges judges the "c"
extraction in CI, so this miss is not gated. The driver's inverter (0.4 um
and 0.6 um) is sized by the column sizer on the schematic, and the issue that
sizes the column against its layout takes the extracted RWL load into that
sizing.

The column's rows are judged on the "c" extraction in CI. Their worst figures
are listed in the following table beside the schematic's, the extracted ones
from the ``make test`` run above, and the schematic ones from the CI run at
the commit that took the tile's rows and columns from its floorplan (read
SNM, its agreement and step8_over_sigma) or from ``signoff sim --schematic``
on this issue's working tree (the others).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - read_snm
     - at least 200 mV
     - 437.9 mV (ff 85 C)
     - 437.9 mV (ff 85 C)
   * - read_snm_agreement
     - at most 10%
     - 0.060% (fs 85 C)
     - 0.060% (fs 85 C)
   * - column_inl
     - at most 1 LSB
     - 0.396 LSB (sf 85 C)
     - 0.376 LSB (sf 85 C)
   * - row_step_spread
     - at most 20%
     - 0% (every corner)
     - 0.042% (fs 27 C)
   * - step8_over_sigma
     - at least 3
     - 10.29 (ss 27 C)
     - 12.94 (ss 27 C)
   * - rbl_headroom (own)
     - at least 600 mV
     - 721.4 mV (ff 27 C)
     - 765.9 mV (ff 27 C)
   * - rwl_pulse_edges (own)
     - at least 5
     - 6.39 (ss 85 C)
     - 5.43 (ss 85 C)

The extraction gives RBL 21.5 fF of wiring (7.8 fF of it to WBLB, whose Metal2
line runs beside RBL's, 3.6 fF to VSS and 3.4 fF to VOUT) and VOUT 8.2 fF, and
each RWL 0.7 fF. That wiring lowers the LSB at ff 27 C from 28.30 mV to
25.47 mV, so RBL falls less at code 16 and rbl_headroom rises by 44 mV, and
the mean step at code 8 falls from 18.57 mV to 16.72 mV at ss 27 C. The read
SNM is a DC figure of the latch, whose devices are the same in both netlists,
so it does not move. The rows of the extracted column differ from each other
by their wiring alone, which gives the 0.042% spread. The sigma of the code-8
output fell from 1.80 mV to 1.29 mV at ss 27 C; the 40 samples of each are
drawn against differently numbered devices, and a 40-sample sigma has a
standard error of about 11%, so that part of the move was not examined
further. Why the RWL edges are slower on the extraction than the 0.7 fF of RWL
wiring alone would give was not examined either.

The fault rbl_short_to_vss (a Via1 from RBL onto the VSS rails between rows 1
and 2) is caught by LVS. half_width_pulldown_rows is caught on
row_step_spread at 36.1% to 39.1%, and half_width_pulldown stays a listed miss
at 0.455 LSB (ff 85 C) against 0.376 LSB without it. tests/test_column_extracted.py
applies the half-width patch to a copy, draws and extracts its column with
``signoff extract``, and finds RD 0.15 um wide in row 5 and 0.30 um in the
other 15 rows. wide_pullup widens PU to 1.0 um, which makes the bitcell 60 nm
narrower, and the periphery then draws its precharge as one finger (a strip
of 9.315 um instead of 7.850 um), so the fault's column builds and signoff
catches it on write_trip as before.

10 Column sized against its layout
==================================

The column sizer now sizes the column that the layout draws (doc/sizing.rst,
sections 3 to 7). The ``[column]`` table gives C_S in fF and the column
floorplan draws the plates from it; the sizer takes the column area and the
MIM bound (462.5 fF over the rows at the sized split) from that floorplan,
searches only designs that the floorplans can draw, and loads every trial
bench with the wiring that signoff extracted from the column as sized before
(``design/wiring.toml``: RBL 21.52 fF, VOUT 8.23 fF, each RWL about 0.69 fF,
and RBL's 7.76 fF to WBLB). It also holds the own row rwl_pulse_edges, which
the earlier sizer did not know.

With the re-sized column, half_width_pulldown gives column_inl 0.489 LSB at
ff 85 C against 0.407 LSB without it, still a listed miss, and
half_width_pulldown_rows is caught at a row_step_spread of 38.6% (ss 27 C).
The patch now keeps RD's committed length (0.67 um) at half width; with the
earlier 0.69 um the variant cell no longer matched the common cell's outline
and the fault's build failed in the first CI run of the re-sized column.

The re-sized column has 92.5 fF behind the switch and 92.5 fF on RBL (185 fF
against 245 fF), a 145 ps pulse, a 9 um switch and slightly narrower RWL
drivers. After extraction it meets every row at every corner and temperature
with 0.312 pJ an evaluation against 0.328 pJ for the extracted column as sized
before; its margins are smaller on rbl_headroom (698.3 mV), rwl_pulse_edges
(5.25 at ss 85 C) and step8_over_sigma (9.41 at ss 27 C). The figures and the
runs that made them are in doc/sizing.rst, section 6.

Three things seen while doing this are left open:

- The sizer's screen runs the INL codes at ff 27 C, ss 85 C and sf 85 C, but
  two finalists of this run had their worst INL at fs 27 C (random search's
  least screened design at 0.797 LSB, which therefore missed on the full
  check, and TPE's first finalist at 0.486 LSB). The screen was not changed.
- The wiring as the trial benches add it (couplings to WBL, WBLB and VOUT,
  the rest to ground) is harder on the RWL than the extraction: the column as
  sized before gave 5.21 edges at ss 85 C with the wiring on the schematic
  against 5.43 extracted, and the re-sized column 5.01 against 5.25. The
  difference was not examined. The least RBL came out 11.5 mV lower after
  extraction than the sizer predicted (698.3 mV against 709.8 mV).
- The chosen design sits on the RWL ratio (5.01 with the sizer's loads, 0.2%
  inside the row), so the RWL drivers set the energy that the search reached.
  The sizer's space is a box inside what the driver floorplan draws, and it
  keeps the inverter's PMOS at 0.6 um or less, while the floorplan would draw
  it up to 1.79 um less the NAND2 NMOS (0.79 um beside the chosen 1.0 um). A
  space shaped to the floorplan's limit was not tried.

11 Array
========

The array cim_array16x8 places the column as drawn eight times at the
7.215 um pitch, by instance (architecture, section 1.3). X, WWL, PULSE,
PRE_N, SAMPLE and SAMPLE_N cross each column side on 36 Metal3 tracks, the
rails on 18 Metal1 rails, and the wells merge, so the columns share these nets
by abutment. tests/test_array.py holds the metal that meets the left side of
the drawn column to the metal that meets its right side on Metal1 to
TopMetal1. The figures of the array are listed in the following table, from
the CI run of commit 7003865 on a fresh clone (8 cores, 970 s).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Figure
   * - cim_array16x8 outline
     - 57.720 um by 59.345 um (3425.4 um2)
   * - drc
     - no violation, every column-to-column edge included
   * - lvs
     - 1928 devices and 70 ports match
   * - pex
     - 1270 fF of wiring ("c")
   * - LU.b, wide metal
     - 7.011 um; Mn.e on Metal5 0.240 um (the RBL island of each column),
       the bottom plates of neighbouring columns 0.245 um apart

The bench array_pattern writes and reads back a checkerboard and a march on the
extracted array in 16 cycles, then makes one compute read (README, section
10). Every cell holds 1 at the start, and two compute evaluations before the
cycles give each column's VOUT(0) and LSB. The figures of the six runs are
listed in the following table, from the same CI run. The count error is the
largest distance of (VOUT(0) - VOUT) / LSB from the stored count over the eight
columns, and the access time the longest from PULSE to DOUT at half VDD over
the reads of 1.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - errors
     - Count error
     - Read access time
   * - tt 27 C
     - 0
     - 0.115 LSB
     - 2.507 ns
   * - tt 85 C
     - 0
     - 0.096 LSB
     - 2.896 ns
   * - sf 27 C
     - 0
     - 0.087 LSB
     - 2.579 ns
   * - sf 85 C
     - 0
     - 0.076 LSB
     - 2.953 ns
   * - fs 27 C
     - 0
     - 0.189 LSB
     - 2.464 ns
   * - fs 85 C
     - 0
     - 0.132 LSB
     - 2.866 ns

The 5 ns read pulse holds 1.7 times the longest access time (sf 85 C). A
first deck precharged for 0.6 ns before the compute read. A read of 1 leaves
RBL at 0 V, and the compute read on the schematic at tt 27 C then came out
2.5 LSB high in the two columns that had just read 1 and up to 0.52 LSB high
in the other six, whose C_S still held the full-scale drop. The precharge before every
compute evaluation is therefore 4 ns long, after which the same run gave a
count error of 0.147 LSB.

The deck runs at a 10 ps step. The sf 27 C deck that signoff wrote was run once
more with plain ngspice at 10 ps and at 5 ps, one thread each. The count error
was 0.0871 and 0.0875 LSB, the access time 2.5787 and 2.5783 ns and the VOUT
of the compute read moved by at most 0.5 mV, so the coarser step was kept. The
10 ps run took 324.6 CPU-s and the 5 ps run 587.2 CPU-s. The six runs of CI
therefore cost about 32 CPU-minutes, and each ran about 5 minutes 20 seconds of
wall time in the CI run above, in parallel with the other benches.

The post script that counts errors is tested on written logs in
tests/test_array_pattern.py (one flipped bit with the rows in either order, a
read whose DOUT is high before the pulse, a count just either side of half an
LSB, missing, repeated and garbled lines).
The same file runs cycle 11 (the read of row 13) as a deck of its own on one
extracted column at tt 27 C and holds it to the array's log of that run
(tests/fixtures/array_pattern_tt_27.txt). In column 4 both read 1, with an
access time of 2.502 ns on the lone column against 2.507 ns in the array.

Three limits of the test are left open:

- The 16 cycles write and read back eight of the 16 rows. Rows 4 to 11 keep
  the background that the .ic lines set, and only the two compute evaluations
  and the compute read see them, as part of a count.
- No planted fault in CI makes pattern_errors fail. A fault that narrowed
  every precharge device from 2.6 um to 0.6 um (two fingers of 0.3 um, the
  least that the periphery draws) was run once as a [[fault]] entry, in a
  ``make test`` on the working tree after commit dad4e20 (8 cores). The column
  benches start precharged and cannot see it. The pattern test caught it at
  fs 27 C and fs 85 C, where the compute read was 0.597 and 0.623 LSB off in
  the two columns that had just read 1, and missed it at tt and sf (0.20 to
  0.39 LSB). signoff ran the six pattern runs of the fault one corner after
  another, and the faults step took 2224 s against 306 s without it (48.6
  minutes for the whole ``make test``), so the entry was taken out again.
- The array is extracted with "c", as the column is, so the resistance of the
  shared supply straps across eight columns is not in these figures.

12 Column signed off on its RC extraction
=========================================

cim_column is now listed with parasitics "rc" and judged on that extraction at
every corner and temperature, and every simulation of ``signoff run
signoff/cim.toml`` runs with ngspice's KLU solver (``[spice] options =
"klu"``). This section covers findings E1 and E2 and the runner's thread
finding of the plan's design review, section 5, and closes finding D3.

Resistance of the read-current paths
------------------------------------

The wiring command reads the column's "rc" extraction and solves each net's
resistor network for the transfer resistance between every two rows, the
voltage at one row's node for a unit current drawn at another's with the port
(VSS, VDD) or the RBL plate held (README, section 7). The largest of each net
and the pair of rows that shares it are listed in the following table, before
the mend (the layout of commit c37fec3, extracted with "rc" by ``signoff
extract`` in a scratch configuration) and after it (``design/wiring.toml``,
written by ``make wiring`` from signoff's extraction of this issue's layout).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Before the mend
     - After the mend
   * - vss_shared_ohm
     - 68.04 ohm (rows 13 and 14)
     - 3.08 ohm (rows 1 and 2)
   * - vdd_shared_ohm
     - 70.79 ohm (rows 14 and 15)
     - 2.77 ohm (rows 0 and 1)
   * - rbl_shared_ohm
     - 41.39 ohm (rows 14 and 15)
     - 3.43 ohm (rows 0 and 1)
   * - VSS port to each RD source
     - 17.8 ohm (row 0), 74.1 to 87.6 ohm (rows 1 to 15)
     - 19.8 to 24.1 ohm
   * - VDD port to each driver's PMOS source
     - 74.8 to 87.8 ohm
     - 19.5 to 20.2 ohm
   * - RBL plate to each RA drain
     - 56.1 to 67.9 ohm
     - 28.2 to 29.7 ohm
   * - PULSE port to each driver's gates
     - 24.0 to 45.1 ohm
     - 24.0 to 45.1 ohm

Before the mend, 29.5 ohm of VSS lay between the port, labelled in the
periphery, and the 0.30 um Metal4 strap, and each mirrored pair of rows met the
strap through one Via1, Via2 and Via3 cut. The port-to-node figures after the
mend are mostly each row's own contact and Via1 to its rail or line, which no
other row shares. PULSE was not part of the mend.

The layout (README, section 9) now holds three Metal4 straps: VSS 2.03 um
wide over the bitcell's left part, RBL 1.60 um wide over its Metal2 line and
VDD 2.865 um wide over the driver, 0.24 um apart. A pair of rows meets its VSS
strap through 10 Via1, 30 Via2 and 15 Via3 cuts, and its VDD strap through 8
Via1 (11 at the first VDD edge), 25 Via2 and 35 Via3; RBL's Metal2 line meets
its strap at every VDD edge through 6 Via2 and 20 Via3 (3 and 8 at the first,
where the periphery's VDD leg crosses), and the strap meets its plate through
24 Via4 and four TopVia1. The VDD and VSS
ports are labelled on their straps at the edge between rows 7 and 8. The kit's
DRC and LVS and the project's LU.b and wide-metal scripts pass on the column and
on the array.

The VSS figure was compared with a hand sum of its path in
tests/test_column_layout.py: rows 1 and 2 share the strap from the port down to
their edge (19.23 um of a 2.03 um strap at 88 mohm a square, 0.83 ohm) and that
edge's cuts in parallel at 9 ohm a cut (0.90, 0.30 and 0.60 ohm), 2.63 ohm in
all against the solved 3.08 ohm. The hand sum leaves out the spreading in the
rail, the landings and the Metal3 bands, so it lies 14% below.

The architecture asks the targets to hold at 20 ohm a cut as well, the
high-resistance variant of the kit's Magic technology. ``signoff extract``
offers no extraction style, so this was not extracted. The same hand sum at
20 ohm a cut and 103 mohm a square gives 4.98 ohm for VSS before the spreading,
so the VSS figure would likely lie a little above 5 ohm there; the crossings
study (architecture, section 6) extracts the hrhc style and will give it.

The wider RBL strap and its ties added capacitance to RBL: the extraction gives
RBL 66.8 fF of wiring against 21.5 fF before (23.3 fF of it to VDD and 23.0 fF to
VSS, where the RBL strap and its pads lie beside and over the supply straps and
bands), and VOUT 6.6 fF. The LSB at ff 27 C fell from 30.17 mV to 25.16 mV on
"c" and the least RBL rose accordingly; the array's read access time at tt
27 C rose from 2.507 ns to 3.276 ns.

Integral nonlinearity at ff 27 C
--------------------------------

column_inl at ff 27 C gave the figures listed in the following table
(``signoff sim`` of column_inl at ff with cim_column set to "c" or "rc" in a
scratch configuration with KLU, on a checkout of commit c37fec3 for "before"
and on this issue's working tree for "after").

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Before, "c"
     - Before, "rc"
     - After, "c"
     - After, "rc"
   * - INL, worse zero kind
     - 0.344 LSB
     - 0.441 LSB
     - 0.311 LSB
     - 0.316 LSB
   * - INL, zero products as X = 0
     - 0.171 LSB
     - 0.441 LSB
     - 0.117 LSB
     - 0.125 LSB
   * - INL, zero products as X = 1
     - 0.344 LSB
     - 0.435 LSB
     - 0.311 LSB
     - 0.316 LSB
   * - LSB
     - 30.17 mV
     - 28.27 mV
     - 25.16 mV
     - 25.00 mV
   * - Least RBL, code 16
     - 698.3 mV
     - 750.0 mV
     - 792.9 mV
     - 789.2 mV

After the mend the "rc" INL lies 0.005 LSB (worse kind) and 0.008 LSB (zero
products as X = 0) above the "c" INL, against 0.097 and 0.270 LSB before.

Rows on the "rc" extraction
---------------------------

The worst figure of each column row on the "rc" extraction is listed in the
following table, from the CI run of commit b8d4a93 (the same figures as
``signoff run signoff/cim.toml --only spec`` on the working tree before it,
8 cores, 604 s for the spec check), beside the "c"
figures of the same column before the mend (doc/sizing.rst, section 6, and for
pattern_errors section 11). The "rc" figures before the mend come from
``signoff sim`` of column_inl with cim_column set to "rc" in a scratch
configuration on commit c37fec3.

.. list-table::
   :header-rows: 1
   :widths: 25 18 19 19 19

   * - Row
     - Limit
     - "c", before the mend
     - "rc", before the mend
     - "rc", signed off
   * - column_inl
     - at most 1 LSB
     - 0.407 LSB (sf 85 C)
     - 0.488 LSB (fs 27 C)
     - 0.405 LSB (sf 85 C)
   * - read_snm
     - at least 200 mV
     - 437.9 mV (ff 85 C)
     - not run
     - 439.2 mV (ff 85 C)
   * - read_snm_agreement
     - at most 10%
     - 0.061% (fs 85 C)
     - not run
     - 0.344% (fs 27 C)
   * - row_step_spread
     - at most 20%
     - 0.037% (tt 27 C)
     - not run
     - 0.111% (sf 27 C)
   * - step8_over_sigma (goal)
     - at least 3
     - 9.41 (ss 27 C)
     - not run
     - 9.36 (ss 27 C)
   * - rbl_headroom (own)
     - at least 600 mV
     - 698.3 mV (ff 27 C)
     - 750.0 mV (ff 27 C)
     - 789.2 mV (ff 27 C)
   * - rwl_pulse_edges (own)
     - at least 5
     - 5.25 (ss 85 C)
     - 4.65 (ss 85 C), missed
     - 5.09 (ss 85 C)
   * - pattern_errors
     - at most 0
     - 0
     - not run
     - 0 (access time 3.864 ns at sf 85 C)

Every row is met on "rc" without re-sizing the column, so the column sizer was
not run again and doc/sizing.rst keeps its three-way table on "c". The RWL row
holds 1.9% inside its limit at ss 85 C. The sizer's trial benches now place
the shared VSS and VDD resistances and PULSE's largest resistance to a driver
of ``design/wiring.toml`` in series with those ports (README, section 7), but no
sizer run has used them yet, so ``make size``'s CPU time before and after was
not measured.

Solvers
-------

Each bench was run once with KLU and once with ngspice's default Sparse
solver at tt, 27 and 85 C, on this issue's working tree (``signoff sim``
of the bench in two scratch copies of signoff/cim.toml, with and without
``[spice] options``; column_mc with two samples, since ``--samples`` takes 0 or
at least 2). Every figure that the benches print at tt 27 C, and every line of
the column_inl deck (33 VOUT and least-RBL values, 16 RWL widths and edges, and
the supply charge), came out the same to the printed digits with both solvers;
only bitcell_leakage differed, in its eighth digit (175.97178614 against
175.97178329 pA). No figure differed by 0.1% or more, so the column is signed
off with KLU. The figures and the CPU time of each pair of runs (both
temperatures, from ``/usr/bin/time`` of signoff, the runs of one solver side by
side on 8 cores) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 42 18 18

   * - Bench
     - Figures at tt 27 C, both solvers
     - KLU, CPU-s
     - Sparse, CPU-s
   * - column_inl
     - inl_lsb 0.30651, lsb_mv 20.5332, rbl_least_mv 858.471, energy_pj
       0.295102, rwl_width_ps 172.886
     - 106.7
     - 377.0
   * - column_rows
     - spread_pct 0.0803308, mean_step_mv 21.0069
     - 53.1
     - 182.0
   * - column_mc, samples 1 and 2
     - out8_mv 165.335, step8_mv 21.054 (sample 1)
     - 25.9
     - 70.7
   * - column_snm
     - read_snm_mv 487.037, disagreement_pct 0.205701
     - 55.0
     - 214.9
   * - bitcell_snm
     - hold_snm_mv 485.896, disagreement_pct 0.0286056
     - 2.4
     - 2.3
   * - bitcell_write
     - write_trip_mv 421.619
     - 1.6
     - 1.7
   * - bitcell_leakage
     - leakage_pa 175.97178614 and 175.97178329
     - 1.2
     - 1.3
   * - bitcell_retention
     - drv_mv 70.7031
     - 5.4
     - 5.3
   * - array_pattern
     - errors 0, count_error_lsb 0.089467, access_ns 3.27573
     - 570.7
     - 681.9

One "rc" evaluation of the column therefore costs about 1.6 CPU-s with KLU
(106.7 CPU-s for the 66 evaluations of column_inl at two temperatures, models
and operating points included) and 5.7 CPU-s with Sparse, within the 2.5 CPU-s
budget of the architecture, section 4, only with KLU. The array stays on "c",
and one pattern run took 285 CPU-s with KLU and 341 CPU-s with Sparse.

Threads
-------

The runner writes the kit's .spiceinit into each run folder with ``set
num_threads=1`` appended, and tests/test_simulate.py runs a deck through it and
reads ``num_threads`` back from ngspice as 1. The runs that signoff starts were
seen at one thread each (``ps`` during the spec run above).

Faults
------

The faults were judged in the CI run of commit b8d4a93 (``.ci/run`` on a fresh
clone, 8 cores, 1496 s), which ended SIGNOFF OPEN with every row of the column
met on "rc". half_width_pulldown_rows is caught on row_step_spread at 35.5% to
38.5% (ss 27 C), and half_width_pulldown stays a listed miss at 0.469 LSB (fs
85 C) against 0.405 LSB without it. rbl_short_to_vss fails LVS on cim_column
and on the array, cut_poly_space fails DRC (Gat.b) on the bitcell, the tile,
the column and the array, and wide_pullup fails write_trip at 105.7 mV (sf
85 C). The first CI run of this issue (commit e0bcfaa) could not build the
wide_pullup column: its 4.0 um rows put row 0's Metal3 gap beyond the reach
that the ties took from the 3.205 um row, so the floorplan found no Metal3 at
the first VSS edge. The gap's reach now follows the row height, and
tests/test_column_layout.py draws the column of the fault's sizes. A
``signoff run --only faults`` outside CI also runs the clean design's rows one
corner after another, which the whole run does not, so it is not the way to
time the faults.

The CI run of commit b8d4a93 took 1496 s on 8 cores, against 1050 s for commit
c37fec3 with the column on "c": its spec check took 670 s and its faults check
602 s, the half-width fault's ten column_inl runs one after another being the
longest part (579 s).

13 Hand-over views: LEF and Verilog
===================================

The bitcell, the column and the array are handed over as LEF abstracts and
behavioural Verilog (README, section 11). This section covers finding E4 and
the Verilog part of finding E3 of the plan's design review, section 5.

LEF abstracts
-------------

A plain ``lef write`` of the built cim_bitcell.gds gave SIZE 3.480 BY 3.205,
obstructions and no PIN, as finding E4 states, because Magic reads the labels
on text purpose as plain text. ``make lef`` runs ``port makeall`` first and
sets each port's direction and use, and the project's script then keeps each
pin on the metal of its label. Magic's own output puts every layer of a pin's
net under the PIN, GatPoly included (WWL of the bitcell on GatPoly, Metal1,
Metal2 and Metal3), which would invite a router onto poly. The abstracts are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 26 10 22 22

   * - Cell
     - Size
     - Pins
     - Magic's LEF
     - Committed LEF
   * - cim_bitcell
     - 3.480 by 3.205 um
     - 7
     - 3.5 kB
     - 2.4 kB
   * - cim_column
     - 7.215 by 59.345 um
     - 42
     - 79.4 kB
     - 16.1 kB
   * - cim_array16x8
     - 57.720 by 59.345 um
     - 70
     - 587.6 kB
     - 83.1 kB

Most of Magic's array abstract is obstruction on GatPoly (3408 rectangles)
and Metal1 (3216) where no pin lies, so a layer without a pin is obstructed
by one rectangle over its shapes, as the kit's SRAM macros do on Metal1. On
the column and the array this covers GatPoly, Metal1, Metal5 and TopMetal1,
and on the bitcell GatPoly.

VOUT's pin is the 0.38 um square Metal3 landing of its via stack, 1.78 um
above the column's lower edge, with SAMPLE's Metal3 track 0.585 um below it
across the whole pitch and VOUT's own Metal4 landing over it. In the array
the eight landings share one Metal3 band 7.215 um apart, so a router reaches
each VOUT only by a via to Metal4 beside its landing. The abstract is true of
the layout, and a VOUT pin at the column's edge is left to the macro tile.

lef and rebuilt passed for the three cells in the CI run of commit 9268764
(``.ci/run`` on a fresh clone, 8 cores), with 7, 42 and 70 pins and no metal
outside a PIN or an obstruction.

Verilog models
--------------

The core modules cim_column and cim_array16x8 have exactly the ports of the
transistor blocks, and cim_column_count and cim_array16x8_count add COUNT.
``make verilog`` runs 204 checks on the column models and 203 on the array
models, all passing. Four changes of the column model were each run once
against both testbenches and not kept: a read with two rows on that gave a
value, a write that ignored WE, a count that did not add to the precharged
charge, and a count taken however soon SAMPLE fell after the pulse. The column testbench caught
the last three (10, 1 and 1 failed checks). It missed the first, because its
two-row read came from a read whose pulse was already broken, and the array
testbench caught it. The two-row reads now read rows that hold 1 and 1 and
rows that hold 1 and 0 from a clean precharge, and both fail on that change.

Models against the extracted column
-----------------------------------

The bench column_verilog writes the fixed vector list into the "rc"
extraction of the column through its write port, and compares every count and
every read with cim_column_count run on the same inputs under iverilog. The
own row verilog_mismatches holds it at tt 27 C in CI. The bench was also run
once at each corner of the read-timing Liberty with ``signoff sim``, with the
figures listed in the following table. The count margin is the least distance
of a transistor count from half an LSB, which was least on the checkerboard
with X all 1 (8 products and 8 zero products with the input on) at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 16 16 16

   * - Corner
     - Mismatches
     - Count margin
     - LSB
     - Worst count
     - Read access
   * - tt 27 C
     - 0
     - 0.203 LSB
     - 20.61 mV
     - 8.297
     - 3.280 ns
   * - ss 85 C
     - 0
     - 0.169 LSB
     - 14.25 mV
     - 8.331
     - 4.856 ns
   * - ff 27 C
     - 0
     - 0.211 LSB
     - 25.02 mV
     - 8.289
     - 2.620 ns
   * - sf 85 C
     - 0
     - 0.203 LSB
     - 15.80 mV
     - 8.297
     - 3.868 ns
   * - fs 27 C
     - 0
     - 0.167 LSB
     - 22.69 mV
     - 8.333
     - 3.227 ns

The first runs held PULSE for 5 ns on a read, as array_pattern does, and gave
the models an access time of 4.0 ns. At ss 85 C every read of 1 then left DOUT
at 0.66 V when it was sampled 4.9 ns after PULSE rose (access time 4.856 ns),
so the bench counted eight wrong reads. The figures above were made with a
6 ns read pulse and an access time of 5.5 ns in the models. array_pattern keeps
its 5 ns read pulse, which the pattern_errors row judges only at tt, sf and
fs, and which the models take as too short a read. One run of the bench with
the 5 ns read pulse took 231 CPU-s at tt 27 C.

In the CI run of commit 9268764 verilog_mismatches was 0 at tt 27 C, with the
figures of the table above. The fault verilog_drops_row15 leaves row 15 out
of the model's count, and the row caught it with four mismatches (X all 1 on
the ones and on the checkerboard, X on the checkerboard's ones, and row 15
alone). signoff starts the bench's one run after every other spec run, so it
ran alone for 282 s at the end of the spec check, which took 959 s against
670 s in the CI run of commit b8d4a93. The whole CI run took 1744 s on 8
cores.

The Verilog's precharge, settle and access times are those that the benches
run. The least WWL width of a write is not a parameter of the models yet, and
the least times themselves are characterised with the Liberty.

14 Read timing and the datasheet
================================

The column is handed over with a read-timing Liberty a corner and a datasheet
(README, sections 11.3 to 11.5). This section covers the Liberty part of
finding E3 of the plan's design review, section 5, and two findings of the
characterisation.

Characterisation
----------------

``make liberty`` extracts the column with ``signoff extract
signoff/cim_read.toml cim_column`` and characterises it at the five corners of
signoff/cim_read.limits.toml. That extraction holds 1532 resistors against
1482 in the main sign-off's extraction of the same layout, because signoff runs
Magic's extresist with its network simplification for a configuration of kind
models and without it for kind analog. The Liberty is characterised on the
former, which the arcs check and the constraint test simulate.

The run on commit ddde703's layout (``/usr/bin/time make liberty`` in the working
tree, 8 cores, nothing else running after its first quarter hour) made 1638
ngspice runs in 340.2 CPU-minutes by the runner's count (20341 s user and 98 s
system by the kernel's) and took 45 min of wall time. Most of it goes to the
bisections: each of the 16 setup entries of a corner takes 10 to 13
evaluations or reads, and the evaluations, 3.6 ns at a relative tolerance of
1e-5, cost about 15 CPU-s each. Every stated value is one whose own run held,
so the constraint test, which runs the same deck at that value, repeats it
exactly. In the first full run (discarded for the finding below) one entry,
X rising to PRE_N at tt with 10 and 100 ps slews, was the bisection's last
passing point rounded up to 435 ps, and its own run gave 0.103 LSB: close to
the tolerance the evaluation moves by a few thousandths of an LSB from one
time step to the next.

The figures of each corner are listed in the following table, the arcs at a
PULSE or PRE_N slew of 50 ps and 2 fF on DOUT, and each setup as the range of
its 2 by 2 table over the slews.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt 27 C
     - ss 85 C
     - ff 27 C
     - sf 85 C
     - fs 27 C
   * - Read delay, PULSE to DOUT
     - 3.424 ns
     - 5.060 ns
     - 2.702 ns
     - 4.007 ns
     - 3.368 ns
   * - DOUT rise transition
     - 450 ps
     - 643 ps
     - 371 ps
     - 538 ps
     - 436 ps
   * - Precharge delay, PRE_N to DOUT
     - 374 ps
     - 496 ps
     - 276 ps
     - 357 ps
     - 386 ps
   * - Setup of X to PULSE, X rising
     - -51 to 11 ps
     - -68 to -1 ps
     - -37 to 14 ps
     - -54 to 6 ps
     - -47 to 8 ps
   * - Setup of X to PULSE, X falling
     - -2.90 to -2.83 ns
     - -4.31 to -4.24 ns
     - -2.33 to -2.27 ns
     - -3.45 to -3.39 ns
     - -2.85 to -2.79 ns
   * - Setup of X to PRE_N, X rising
     - 440 to 460 ps
     - 625 to 660 ps
     - 330 to 355 ps
     - 470 to 485 ps
     - 470 to 490 ps
   * - Setup of X to PRE_N, X falling
     - 600 to 630 ps
     - 870 to 900 ps
     - 435 to 460 ps
     - 630 to 650 ps
     - 620 to 650 ps
   * - Least PULSE width of a read
     - 3.197 ns
     - 4.750 ns
     - 2.529 ns
     - 3.784 ns
     - 3.137 ns
   * - Least WWL width of a write
     - 66 ps
     - 81 ps
     - 56 ps
     - 76 ps
     - 59 ps
   * - Capacitance of PULSE
     - 54.60 fF
     - 53.48 fF
     - 55.95 fF
     - 54.40 fF
     - 54.96 fF

The other inputs hold 4.5 to 4.7 fF (X), 4.0 to 5.0 fF (WWL), 7.8 to 8.2 fF
(DIN), 6.2 to 6.6 fF (WE), 4.9 to 5.1 fF (PRE_N), 10.3 to 10.6 fF (SAMPLE) and
11.3 to 12.0 fF (SAMPLE_N) over the corners. Row 15, at the far end of RBL
from the sense inverter, was the slowest of the 16 rows at tt, and all 16 lay
within 0.80% of each other. The setup of X to PULSE is negative for a rising X
(the selected row's RWL may start up to about 50 ps after PULSE before DOUT
moves by 1% of its delay) and a few nanoseconds negative for a falling X,
because a row holding 1 must stay selected for nearly a whole read time before
it pulls RBL far enough to turn DOUT over. Both describe a memory read only. An
evaluation needs X settled before the precharge ends, which the setup to PRE_N
states.

X edges after the precharge
---------------------------

X crosses over RBL on every row, so each X edge couples charge onto RBL and,
through the closed switch, onto C_S. The first setup deck of the characteriser
moved every X of an evaluation of code 16 (every row storing 1) after the
precharge had ended, and the evaluation then moved by about 1 LSB whatever the
lead over PULSE. The runs, on the "rc" extraction of this layout at tt 27 C
with the precharge ending 360 ps before PULSE, are listed in the following
table, with the departure from the same evaluation with X settled before the
operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - X edge
     - 300 ps before PULSE
     - 150 ps
     - 50 ps
     - 20 ps
   * - every X rising, charge lost
     - 1.064 LSB
     - 1.052 LSB
     - 1.014 LSB
     - 1.036 LSB
   * - every X falling, charge added
     - 1.213 LSB
     - 1.213 LSB
     - 1.213 LSB
     - 1.213 LSB

With the precharge held on until 200 ps or 265 ps after every X rose, the
evaluation lost 0.396 and 0.279 LSB: the precharge restores the coupled charge
with a time constant of about 185 ps, and once PRE_N is high the charge stays.
At the LSB of 20.1 mV each row's X edge leaves about 1.3 mV. column_inl,
column_mc and column_rows hold X at its level through the whole evaluation,
and array_pattern and column_verilog set X 3.9 ns before the precharge ends,
so no signed-off figure carries this charge. An accelerator that changed X
after the precharge would move code 16 by up to 1.2 LSB, against the 1 LSB row.

The Liberty therefore gives X a setup to PRE_N rising as well as to PULSE,
with ``when : "SAMPLE & !SAMPLE_N"``: an evaluation of code 16 with every X
moving at the setup lies within 0.1 LSB of the one with X settled, which keeps
the nearest-LSB count of column_verilog (least margin 0.167 LSB). The Verilog
models give X on COUNT when X changes less than X_SETUP_PS (1000 ps, above
the 900 ps of the slowest corner) before PRE_N rises, or while PRE_N is
high with the switch closed, and the column testbench holds three new cases
(X settled exactly X_SETUP_PS before, 1 ps short of it, and X changing between
the precharge and the pulse and in the settle). Removing the rule from the
model fails those three checks.

A write of every row at the operating point
-------------------------------------------

The first evaluation deck wrote 1 into all 16 rows by holding WWL and WE high
at the operating point. At ss 85 C and sf 85 C the operating point then held
every latch at 0 with WBL at 0.07 V and WBLB at 0.44 V: through their pass
gates the 16 latches overcome the write driver's 1.0 um PMOS at DC, so the
operating point has two solutions and ngspice found the unwritten one. The
deck now sets the latches by ``.ic``, and every Liberty file was characterised
again. The protocol writes one row at a time, and the WWL width is
characterised on one row.

Sign-off of the Liberty
-----------------------

``signoff run signoff/cim_read.toml`` on the working tree with these files
(8 cores, 406 s) ended SIGNOFF PASS: lock, liberty (36 items), logic (5),
arcs (65) and faults (1) passed, and reference, spec, rebuilt and goals had
nothing to judge. OpenSTA and Yosys read every file without a warning, and the
core model agreed with the transistors at every vector and corner. The arcs
check met every delay and transition within its 5% or 2 ps, the grid points
to within 5 ps and the points between grid points to within 1.2% (the read
transition at ss 85 C, 37.5 ps and 15 fF: 1078 ps in the table against 1091 ps
in ngspice). Its capacitance items compare the pins that the vectors move,
each within its factor of 1.35 (DIN 8.01 fF stated at rest with WE low, 8.88 fF
in the walk, where WE is high). The pins that the vectors never move (X_0 to
X_14, WWL_0 to WWL_14, WE, SAMPLE and SAMPLE_N) are noted as not simulated, and
signoff simulates none of the constraints, since the cell has no Liberty
function that it reads.

The specify block of the core model (README, section 11.2) holds the typical
file's read and precharge delays, which the liberty check's specify item
requires of a written Verilog model that has arcs in its Liberty.

Constraint test
---------------

``make constraints`` on the same files (8 cores, 466 s wall, 61 CPU-minutes,
220 runs) passed all 90 checks: 16 setup entries, the read pulse and the write
pulse at each corner, each as stated and 30% short. The closest checks are
those of the setups of X to PULSE with a rising X that lie near zero. At ss
85 C with 10 ps on PULSE and 100 ps on X the stated -1 ps leaves DOUT at
1.0097 of its delay, and 2 ps short (two steps of the 1 ps resolution, since
30% of 1 ps is no step the characteriser resolves) at 1.0100, past the limit
by less than 0.005% of the delay. The setups of X to PRE_N sit within 0.093 to
0.100 LSB as stated and 0.201 to 0.272 LSB short, and every short read pulse
left DOUT low.

The fault long_read_pulse (``signoff/faults/long_read_pulse.patch``, in
signoff/cim_read.toml) states the least read pulse at tt half as long again,
4.7955 ns for 3.197 ns. The constraint test at tt then reads a 1 on time 30%
short of it and fails with "constraints failed: tt PULSE width of a read",
which the faults check required (203 s of the run above).
