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

Since the bitcell was made tileable (rails, wells and Metal3 tracks to its
edges), it is 11.15 um2 with every width and latch length at its least, and
each of them alone at the top of the earlier ranges (PU 0.45 by 0.25 um,
both strips 0.50 um, PD and PG 0.25 um long) takes it to 11.7 to 11.85 um2.
Only 35 of 2000 random points of the earlier ranges then fit the 12 um2 row,
and a ``make size`` run of this issue found no design in 150 trials of either
sampler. The widths and latch lengths therefore go a quarter of the way up
their earlier ranges, where every corner of the space draws within 12 um2
while RD and RA together stay at 1 um or less (a test draws them). The stack
lengths keep their ranges, since only a stack far longer than the read window
allows lengthens the cell, and the area screen stops such a design before any
run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - From (um)
     - To (um)
   * - PU width, PU length
     - 0.15, 0.13
     - 0.22, 0.16
   * - PD and PG width
     - 0.30
     - 0.35
   * - PD length, PG length
     - 0.13
     - 0.16
   * - RD and RA width
     - 0.30
     - 0.35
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

The figures below come from the ``make size`` run of section 4 (a fresh clone
of the repository at commit bdbfc7d, an empty HOME, the venv from
Python 3.11.2, 8 cores). The committed ``design/sizes.toml`` is the output of
that run. The run before it, on the earlier ranges, found no design.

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
     - trial 5
     - 152
     - 11.185 um2
   * - Random
     - trial 5
     - 152
     - 11.317 um2

TPE draws its first 10 trials at random from the same seed, so both searches
found their first design at the same trial. TPE's best design was 0.132 um2
smaller than random search's. The one-parameter pass then tried 9 designs in
718 ngspice runs and brought the area from 11.185 um2 to 11.153 um2, the least
area in the search space (every width and the latch lengths at their lower
bounds). An earlier run of the cell sizer, before the bitcell was made
tileable, chose 9.852 um2 with the same widths and latch lengths.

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
     - 0.67
   * - RA
     - 0.30
     - 0.24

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
     - 0.0605%
     - 99.4%
   * - bitcell_area
     - binding
     - layout
     - 11.153 um2
     - 7.1%
   * - leakage_per_cell
     - stretch
     - ff 85 C
     - 4878 pA
     - missed
   * - retention_voltage
     - stretch
     - fs 27 C
     - 139.8 mV
     - 76.7%

The read current is 35.7 uA at tt 27 C and 42.1 uA at ff 27 C. The stack is
split unevenly (RA 0.24 um on RBL, RD 0.67 um under it), because only the sum
of the two lengths sets the current, and the earlier choice was RA 0.22 um
and RD 0.69 um with the same sum. The schematic's leakage at ff 85 C is
4878 pA (4500 pA with the earlier split), and the stretch row of 100 pA stays
missed. The leakage against the stack's length (RD and RA both at each
length) is given in ``build/sizing/report.md`` and in the design review,
section 4.

3 Column sizer
==============

``copcolumnsizer size-column`` (run by ``make size`` after the cell sizer)
keeps the bitcell of ``design/sizes.toml`` and searches the ``[column]``
table. The table gives each C_S in fF, ``cs_ff`` behind the switch and
``rbl_cs_ff`` on RBL (0 for no plate), and the column floorplan turns each
into a plate as wide as the column pitch allows (5.77 um at the 7.215 um
pitch) and as long as the kit's 1.5 fF/um2 and 0.04 fF/um of edge need, on the
10 nm grid. The netlister takes that width and length from the floorplan, so
LVS compares the drawn plates. Both switch devices take the switch width, in
fingers of at most 1.25 um. The nine parameters are listed in the following
table.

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
     - 12.5 um
     - 0.5 um
   * - RWL driver NAND2, NMOS width
     - 0.95 um
     - 1.15 um
     - 0.05 um
   * - RWL driver NAND2, PMOS width
     - 0.3 um
     - 0.6 um
     - 0.05 um
   * - RWL driver inverter, NMOS width
     - 0.3 um
     - 0.45 um
     - 0.05 um
   * - RWL driver inverter, PMOS width
     - 0.3 um
     - 0.6 um
     - 0.05 um
   * - Precharge width
     - 0.6 um
     - 4 um
     - 0.1 um

Every point of the space can be drawn, and a test draws every corner of it.
The earlier space (switch to 16 um, precharge from 0.5 um, driver widths to
2 um and 3 um) was searched on the schematic alone, and only 1 of 400 random
points of it can be drawn: the periphery draws at most 10 switch fingers
beside a one-finger precharge and no precharge finger below 0.3 um, and the
RWL driver fits the row height only with its NAND2 NMOS at least 0.5 um wider
than the inverter's NMOS (the X contact sits above the inverter's gate
contact) and with the NAND2 NMOS and the wider PMOS together at most 1.75 um.

Each trial first builds the column floorplan, whose outline gives the column
area (bitcell and driver pitch, the periphery strip, 16 rows and the cap
strip) and which refuses plates that do not fit over the rows. Such a trial
fails without a run. At the sized split the column draws at most 462.9 fF
over its rows, found by halving on the floorplan, so the search's 300 fF
always fits and no plate adds height below the cells. The least plate on RBL
is 15.5 fF: shorter than that, its TopMetal1 strip leaves no room for a Vmim
inside Mim.d. A share of C_S that would give RBL less goes behind the switch.

A full check of one design (33 vectors at ten corner and temperature pairs)
costs about 6 CPU-minutes, so each trial is screened on five ngspice runs
through the batch runner. tt 27 C and fs 27 C run codes 0 and 16, for the
unit step and the least RBL. ff 27 C, ss 85 C and sf 85 C run codes 0, 1, 8,
15 and 16 with the zero products as X=0 and codes 0, 1, 5, 8 and 15 with them
as X=1, for the INL. ff 27 C also gives the least RBL and the energy of the
code-16 evaluation, and ff 27 C and ss 85 C measure the width and edges of
every RWL on their code-16 evaluation. In the starting column sf 85 C set the
worst INL (0.572 LSB) ahead of ss 85 C (0.557 LSB), and the zero products as
X=1 peaked near code 5 at ff 27 C, which is why those points carry the INL
codes; the extracted column had its least RWL ratio at ss 85 C.

Every trial bench carries the extracted column's wiring from
``design/wiring.toml`` (section 5) beside the schematic column: a capacitor
from RBL to each of WBL, WBLB and VOUT for their coupling, and the rest of
the totals of RBL, VOUT and each RWL to ground. The capacitors name the nets
inside the column instance (``xdut.rbl``), so they are loads of the sizing
bench only and never elements of the ``cim_column`` netlist, whose decks for
signoff carry none.

A design meets every row when all of the following hold at its worst point:

- INL at most 0.5 LSB, the budget of architecture section 1.4 (half the row),
- least RBL during the pulse at code 16 at least 600 mV (the own row rbl_headroom),
- RWL width at half VDD at least five of its slower 10 to 90% edges (the own
  row rwl_pulse_edges),
- unit step within 10% of 25 mV at tt 27 C,
- row spread at most 20% and step over sigma at least 3 (finalists only).

Three searches of 80 trials each run side by side through one batch runner
of one ngspice a core: optuna's TPE (multivariate, seed 1), its random
sampler (seed 1), and TPE (seed 1) whose first trial is the analytic first
cut of section 7. Each minimises the energy plus 1 pJ for each whole limit
missed. The two screened designs of least energy from each search then run
column_inl at every corner and temperature, column_mc with 20 samples (seeds
1 to 20) at tt and ss 27 C, and column_rows at ss 85 C, all with the wiring.
The best of these finalists is moved one parameter at a time by a compass
search on the screen (four passes, each trying every parameter up and down by
its stride, then the helpful moves together), and the design it reaches runs
the full check as well. The chosen design has the least energy, to 0.001 pJ,
then the least column area, among the finalists and that design. Before the
searches, the ``[column]`` table as it stood runs the same full check on the
schematic without wiring, which gives the first column of section 6.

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
