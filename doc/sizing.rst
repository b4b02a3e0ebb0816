======
Sizing
======

1 Cell sizer
============

``copcolumnsizer size-cell`` (``make size``) sizes the bitcell from the corners
and rows of ``signoff/cim.limits.toml``. Optuna's TPE sampler (multivariate,
seed 1, 150 trials) searches W and L of PU, PD, PG, RD and RA on a 10 nm grid.
The floorplan draws PD and PG on one diffusion strip and RD and RA on another,
so each pair shares one width, and the search has eight parameters. Their
ranges are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - From (um)
     - To (um)
   * - PU width, PU length
     - 0.15, 0.13
     - 0.45, 0.25
   * - PD and PG width
     - 0.30
     - 0.50
   * - PD length, PG length
     - 0.13
     - 0.25
   * - RD and RA width
     - 0.30
     - 0.50
   * - RD length, RA length
     - 0.13
     - 0.80

Each trial writes the schematic netlist and takes the area from
``copcolumnsizer/floorplan.py``. It then runs the read-current deck at tt and
ff at 27 C, and only a design whose read current lies in its window runs the
four bench decks of the bitcell (``bitcell_snm``, ``bitcell_write``,
``bitcell_leakage`` and ``bitcell_retention``) at the five corners and at 27
and 85 C, through the project's batch runner. A design whose area exceeds the
least area met so far is stopped before any simulation.

A design meets every row when all of the following hold at its worst corner:

- hold SNM and write trip at least 25% beyond their limits (250 mV and 300 mV),
- hold SNM agreement within its 10% limit and area within 12 um2,
- read current within 10% of 36 uA at tt 27 C and at most 53.3 uA at ff 27 C.

The read window is the planning column's (architecture section 1.4). A 0.30 by
0.50 um stack drew 36 uA at tt 27 C and gave a unit step near 25 mV with the
25 um switch and a 140 ps pulse. Its 42.1 uA at ff 27 C gave the largest LSB
(29.6 mV), so a full scale of 0.6 V at ff allows 42.1 x 600 / (16 x 29.6) =
53.3 uA. The samplers minimise the area plus 10 um2 for each whole limit that a
measured figure misses, and ties in area go to the read current nearest its
target. The leakage and retention rows are stretch rows and are reported but
not constrained.

Optuna seldom places several parameters on their lower bounds at once, while
the area falls in steps at the floorplan's rule values. The best TPE design is
therefore moved one parameter at a time to its lower bound, or halfway there,
and each move is kept while every row still holds.

2 Results
=========

The figures below come from one run of ``make size`` on a fresh clone of the
repository (an empty HOME, the venv from Python 3.11.2, 8 cores), which took
12 min 26 s of wall time and 87 CPU-minutes. The committed
``design/sizes.toml`` is the output of that run.

The search against a seeded random search over the same space and trial count
(``optuna.samplers.RandomSampler``, seed 1, 150 trials, the same screens) is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Sampler
     - First design meeting every row
     - ngspice runs to it
     - Best area
   * - TPE
     - trial 9
     - 158
     - 10.507 um2
   * - Random
     - trial 9
     - 158
     - 10.503 um2

TPE draws its first 10 trials at random from the same seed, so both searches
found their first design at the same trial. In the remaining 140 trials TPE did
no better than random search, and its best design was 0.004 um2 larger. The
one-parameter pass then tried 13 designs in 1286 ngspice runs and brought the
area from 10.507 um2 to 9.852 um2, the least area in the search space (every
width and the latch lengths at their lower bounds).

The chosen sizes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Device
     - W (um)
     - L (um)
   * - PU
     - 0.15
     - 0.13
   * - PD, PG
     - 0.30
     - 0.13
   * - RD
     - 0.30
     - 0.69
   * - RA
     - 0.30
     - 0.22

The worst figure of each row on the schematic netlist, from the same run, is
listed in the following table. The margin is the distance to the limit in parts
of the limit.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - Row
     - Kind
     - Worst at
     - Figure
     - Margin
   * - hold_snm
     - binding
     - ff 85 C
     - 437.9 mV
     - 119.0%
   * - write_trip
     - binding
     - sf 27 C
     - 369.6 mV
     - 54.0%
   * - hold_snm_agreement
     - acceptance
     - fs 85 C
     - 0.060%
     - 99.4%
   * - bitcell_area
     - binding
     - layout
     - 9.852 um2
     - 17.9%
   * - leakage_per_cell
     - stretch
     - ff 85 C
     - 4500 pA
     - missed
   * - retention_voltage
     - stretch
     - fs 27 C
     - 139.8 mV
     - 76.7%

The read current is 35.2 uA at tt 27 C and 41.5 uA at ff 27 C. The stack is
split unevenly (RA 0.22 um on RBL, RD 0.69 um under it), because only the sum
of the two lengths sets the current and the one-parameter pass shortened RA
first. The short RA also lowers the schematic's leakage at ff 85 C from
7522 pA with two 0.50 um gates to 4500 pA, but the stretch row of 100 pA stays
missed. The
leakage against the stack's length (RD and RA both at each length) is given in
``build/sizing/report.md`` and in the design review, section 4.
