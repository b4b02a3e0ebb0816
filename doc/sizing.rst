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
the floorplan package ``copcolumnsizer/floorplan``. It then runs the read-current deck at tt and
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

3 Column sizer
==============

``copcolumnsizer size-column`` (run by ``make size`` after the cell sizer)
keeps the bitcell of ``design/sizes.toml`` and searches the ``[column]``
table with optuna's TPE sampler (multivariate, seed 1, 80 trials). Its nine
parameters are listed in the following table. Both switch devices take the
switch width, in fingers of at most 1.25 um, and the MIM plates are as wide as
the cell pitch allows (1.78 um), so their lengths follow from the
capacitance at 1.5 fF/um2 and 0.04 fF/um of edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - From
     - To
     - Step
   * - C_S over both plates
     - 100 fF
     - 300 fF
     - 5 fF
   * - Share of C_S on RBL
     - 0
     - 0.5
     - 0.05
   * - T_pulse
     - 80 ps
     - 240 ps
     - 5 ps
   * - Switch width, NMOS and PMOS each
     - 2 um
     - 16 um
     - 0.5 um
   * - RWL driver NAND2, NMOS and PMOS widths
     - 0.3 um
     - 2 um
     - 0.05 um
   * - RWL driver inverter, NMOS width
     - 0.3 um
     - 2 um
     - 0.05 um
   * - RWL driver inverter, PMOS width
     - 0.6 um
     - 3 um
     - 0.05 um
   * - Precharge width
     - 0.5 um
     - 4 um
     - 0.1 um

A full check of one design (33 vectors at ten corner and temperature pairs)
costs about 6 CPU-minutes, so each trial is screened on five ngspice runs
through the batch runner. tt 27 C and fs 27 C run codes 0 and 16, for the
unit step and the least RBL. ff 27 C, ss 85 C and sf 85 C run codes 0, 1, 8,
15 and 16 with the zero products as X=0 and codes 0, 1, 5, 8 and 15 with them
as X=1, for the INL. ff 27 C also gives the least RBL and the energy of the
code-16 evaluation. In the starting column sf 85 C set the worst INL (0.572
LSB) ahead of ss 85 C (0.557 LSB), and the zero products as X=1 peaked near
code 5 at ff 27 C, which is why those points carry the INL codes.

A design meets every row when all of the following hold at its worst point:

- INL at most 0.5 LSB, the budget of architecture section 1.4 (half the row),
- least RBL during the pulse at code 16 at least 600 mV (the own row rbl_headroom),
- unit step within 10% of 25 mV at tt 27 C,
- row spread at most 20% and step over sigma at least 3 (finalists only).

The samplers minimise the energy plus 1 pJ for each whole limit missed. The two
screened designs of least energy from each sampler then run column_inl at
every corner and temperature, column_mc with 20 samples (seeds 1 to 20) at tt
and ss 27 C, and column_rows at ss 85 C. The best TPE finalist is moved one
parameter at a time by a compass search on the screen (four passes, each
trying every parameter up and down by its stride, then the helpful moves
together), and the design it reaches runs the full check as well. The chosen
design has the least energy, to 0.001 pJ, then the least column area. The
column area counts the 16 cells and the height that MIM plates longer than
the cells add below them. The periphery devices are not placed yet and are
not counted.

4 Column results
================

The figures below come from one run of ``make size`` on a fresh clone of the
repository (an empty HOME, the venv from Python 3.11.2, 8 cores), which took
47 min 28 s of wall time and 353 CPU-minutes, of which the column sizer took
315.5 CPU-minutes. The cell sizer wrote the same bitcell sizes as before, and
the committed ``[column]`` table is the output of that run. An earlier run of
the column search from the same code without the compass search gave the same
trials and finalists.

The search against a seeded random search over the same space and trial count
(``optuna.samplers.RandomSampler``, seed 1, 80 trials, the same screens and
finalist checks) is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Sampler
     - First design meeting every row on the screen
     - ngspice runs to it
     - Least screened energy
     - Finalists meeting every row
   * - TPE
     - trial 19
     - 100
     - 0.4717 pJ
     - 2 of 2
   * - Random
     - trial 25
     - 125
     - 0.4103 pJ
     - 1 of 2

TPE found its first design that met every row six trials earlier, but in 80
trials over nine parameters its best design used 15% more energy than the
best of random search. The compass search from the best TPE finalist tried 72
designs in 360 ngspice runs and brought the energy from 0.4717 pJ to
0.3365 pJ, mostly by narrowing the RWL drivers and lowering C_S. That design
met every row on every corner and was chosen.

The chosen column is listed in the following table. The other keys of the
table (lengths, write driver and sense inverter) are not searched.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - C_S behind the switch
     - 147.0 fF (1.78 um by 53.4 um)
   * - C_S on RBL
     - 98.0 fF (1.78 um by 35.58 um)
   * - T_pulse
     - 150 ps
   * - Switch, NMOS and PMOS each
     - 10.5 um in 9 fingers
   * - RWL driver NAND2, NMOS and PMOS
     - 1.1 um, 0.45 um
   * - RWL driver inverter, NMOS and PMOS
     - 0.4 um, 0.6 um
   * - Precharge
     - 3.0 um

The worst figure of each constraint over the corners and temperatures that
ran it, from the same run, is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 16 18

   * - Constraint
     - Limit
     - Worst at
     - Figure
     - Margin
   * - INL
     - at most 0.5 LSB
     - sf 85 C
     - 0.395 LSB
     - 21.0%
   * - Least RBL, code 16
     - at least 600 mV
     - ff 27 C
     - 722.2 mV
     - 20.4%
   * - Row spread
     - at most 20%
     - ss 85 C
     - 0%
     - 100%
   * - Step over sigma, 20 samples
     - at least 3
     - ss 27 C
     - 10.12
     - 237%
   * - Unit step
     - 22.5 mV to 27.5 mV
     - tt 27 C
     - 23.19 mV
     - 3.1%

The energy of one evaluation at code 16 is 0.3365 pJ at ff 27 C, against
0.315 pJ for the starting column, which missed the 0.5 LSB INL budget at six
of ten points. The 245 fF of MIM does not fit over the 16 cells, so the plates
add 42.74 um of periphery height and the column area, cells and MIM only, is
295.5 um2.
