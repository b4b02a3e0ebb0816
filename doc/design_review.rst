=============
Design review
=============

1 Findings
==========

The column sums 16 one-bit products as the charge that its read stacks draw
from RBL during one pulse of width T_pulse, and its output is judged by the
end-point INL. The plan of the bitcell and the column was examined before any
design work in "Design review of the plan", section 1, which gives findings R1
to R7. A second review added case S1 on zero products, and a schematic run of
that case was made for this landing (section 2).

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

The test or run that covers each finding and its status in this landing are
listed in the following table. Items not built yet are rows of
signoff/pending, which signoff does not judge.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Finding
     - Covered by
     - Status
   * - R1
     - column_inl at ff and ss, printing the least RBL voltage
     - Open. The column and its bench are not built yet and are listed as
       unbuilt:cell:cim_column and unbuilt:bench:column_inl.
   * - R2
     - The faults half_width_pulldown (listed miss) and
       half_width_pulldown_rows
     - Open. Both faults come with the column and are listed as
       unbuilt:fault:half_width_pulldown and
       unbuilt:fault:half_width_pulldown_rows.
   * - R3
     - bitcell_write
     - Open. The bench is not built yet (unbuilt:bench:bitcell_write) and
       will be built in the issue "Bitcell benches after extraction".
   * - R4
     - The fault wide_pullup
     - Open. It is listed as unbuilt:fault:wide_pullup and will come with the
       same issue.
   * - R5
     - bitcell_leakage, and the sizer report of leakage against stack L
     - Open. The bench is listed as unbuilt:bench:bitcell_leakage and will
       come with the same issue.
   * - R6
     - The signoff run in .ci/run, which ends SIGNOFF OPEN and not FAIL
     - Fixed in this landing.
   * - R7
     - The wall time and core count printed by .ci/run
     - Measured on every landing. The figure is given in each landing's
       closing note.
   * - S1
     - column_inl, with the zero products made both ways
     - Not built yet. It is listed as unbuilt:bench:column_inl.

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

3 Bitcell checks in this landing
================================

The bitcell is checked in this landing by two test files and by signoff. The
tests in tests/test_sizes.py compare the netlisted W and L of every device
with design/sizes.toml. They refuse a sizes file with a missing device, a
negative width or a garbled line, a width below the kit minimum, and a kit
name other than ihp-sg13g2 (tested with the made-up name nokit). The tests in
tests/test_floorplan.py compare the floorplan's bounding box with the box of
the GDS. The test in tests/test_schematic_sim.py runs the schematic netlist in
ngspice at tt and 27 C and checks that the cell holds both states with WWL low
and that the read stack conducts (25 to 50 uA) only when Q is 1. The drc, lvs and pex rows of cim_bitcell and the bitcell_area row
are judged by ``signoff run signoff/cim.toml``.
