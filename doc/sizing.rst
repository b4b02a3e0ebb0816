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
contact) and with the NAND2 NMOS and the wider PMOS together at most 1.79 um.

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
repository at commit bdbfc7d (an empty HOME, the venv from Python 3.11.2,
8 cores), which took 1 h 50 min 10 s of wall time and 804 CPU-minutes
(48003 s user and 254 s system), of which the column sizer took 636.7
CPU-minutes. Other jobs of this issue (a pytest run and a schematic signoff
simulation on two cores) shared the machine during its first hour. The cell
sizer changed only the read stack's split (section 2), and the committed
``[column]`` table is the output of that run, from the wiring of section 5.

The chosen column is listed in the following table beside the column as sized
before (the earlier ``make size`` run on the schematic alone). The other keys
of the table (lengths, write driver and sense inverter) are not searched.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Re-sized
     - As sized before
   * - C_S behind the switch
     - 92.5 fF (5.77 um by 10.54 um)
     - 147.0 fF (5.77 um by 16.78 um)
   * - C_S on RBL
     - 92.5 fF (5.77 um by 10.54 um)
     - 98.0 fF (5.77 um by 11.16 um)
   * - T_pulse
     - 145 ps
     - 150 ps
   * - Switch, NMOS and PMOS each
     - 9.0 um in 8 fingers
     - 10.5 um in 9 fingers
   * - RWL driver NAND2, NMOS and PMOS
     - 1.0 um, 0.5 um
     - 1.1 um, 0.45 um
   * - RWL driver inverter, NMOS and PMOS
     - 0.4 um, 0.55 um
     - 0.4 um, 0.6 um
   * - Precharge
     - 2.6 um
     - 3.0 um
   * - Column outline
     - 7.215 um by 59.345 um (428.2 um2)
     - 7.215 um by 59.425 um (428.8 um2)

The wiring adds about 30 fF to RBL and VOUT together, which lowers the unit
step as C_S would; the search took 60 fF out of C_S (245 fF to 185 fF) and
5 ps out of the pulse, so the step at tt 27 C is 24.63 mV with the wiring
against 23.19 mV before without it. The column floorplan draws at most
462.5 fF over the rows at the new split, so the plates again need no height
below the cells, and the narrower switch and precharge shorten the periphery
strip from 7.850 um to 7.770 um.

The worst figure of each constraint over the corners and temperatures that
ran it, from the same run, is listed in the following table for the chosen
column with the wiring, and for the ``[column]`` table as it stood at the
start of the run (the column as sized before, with the re-sized read stack),
on the schematic without wiring.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Constraint
     - Limit
     - Chosen, with wiring
     - As it stood, no wiring
   * - INL
     - at most 0.5 LSB
     - 0.431 LSB (sf 85 C)
     - 0.396 LSB (sf 85 C)
   * - Least RBL, code 16
     - at least 600 mV
     - 709.8 mV (ff 27 C)
     - 715.0 mV (ff 27 C)
   * - RWL width over its slower edge
     - at least 5
     - 5.01 (ss 85 C)
     - 6.32 (ss 85 C)
   * - Row spread
     - at most 20%
     - 0.029% (ss 85 C)
     - 0% (ss 85 C)
   * - Step over sigma, 20 samples
     - at least 3
     - 9.71 (ss 27 C)
     - 10.10 (ss 27 C)
   * - Unit step
     - 22.5 mV to 27.5 mV
     - 24.63 mV (tt 27 C)
     - 23.45 mV (tt 27 C)

The energy of one evaluation at code 16 is 0.3344 pJ at ff 27 C with the
wiring, against 0.3388 pJ for the column as it stood without it. The RWL ratio
binds: the search narrowed the drivers until the ratio at ss 85 C stood at
5.01 with the wiring, 0.2% inside the own row.

5 Wiring loads
==============

``copcolumnsizer wiring`` (``make wiring``, after a signoff run) reads the
column that signoff extracted, ``build/signoff/cim/netlists/cim_column.spice``,
and writes ``design/wiring.toml``, which says that it is generated, by which
command, and the SHA-256 of the netlist that it read. For RBL, VOUT and each
RWL it sums every capacitor with one end on the net and the other end on
another net, over the net's pieces (``NET__N``, which an "rc" extraction
gives); a capacitor between two pieces of one net is no load. It also gives
the part of RBL's total that couples it to WBL, WBLB and VOUT. A net without
any capacitor, a capacitor line that is not a name, two nodes and a value, a
value it cannot read and a netlist without the ``cim_column`` subcircuit each
fail. ``tests/test_wiring.py`` holds the reader to the hand sums of a case
written in Magic's form (``tests/cases/extracted_column.spice``): RBL 18.43 fF
over two pieces, VOUT 8.23 fF, and an RWL in two pieces.

The committed file was written at the start of this issue from signoff's
extraction (``signoff run signoff/cim.toml --only pex``, "c", 1085
capacitors) of the views of commit a24940a, the column as sized before. Its
figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Net
     - Wiring
   * - RBL
     - 21.52 fF, of which 7.76 fF to WBLB, 0.04 fF to WBL and 3.38 fF to VOUT
   * - VOUT
     - 8.23 fF, the 3.38 fF to RBL among them
   * - RWL_0 to RWL_15
     - 0.677 fF to 0.693 fF each

The trial benches add these as capacitors beside the schematic column
(section 3). With them, the column as sized before moves on the screen
from a unit step of 23.19 mV to 21.17 mV at tt 27 C, below the 22.5 mV
bound, from a least RBL of 721.5 mV to 771.2 mV at ff 27 C, and from an RWL
ratio of 6.39 to 5.21 at ss 85 C, while its energy rises from 0.3365 pJ to
0.3520 pJ (one screen each of that column and bitcell, outside ``make
size``). signoff found the
extracted column at 5.43 edges, so the loads as placed here are somewhat
harder on the RWL than the extraction; the remaining difference was not
examined.

The extraction of the re-sized column (signoff's run of drc, lvs and pex on
the committed views of this issue) gives RBL 20.95 fF of wiring (7.76 fF to
WBLB, 0.04 fF to WBL and 2.89 fF to VOUT), VOUT 6.59 fF and each RWL 0.654 fF
to 0.669 fF, against the 21.52 fF, 8.23 fF and 0.677 fF to 0.693 fF that the
sizer read. VOUT changed most, and its plate and strip are the parts that
got shorter (10.54 um of plate against 16.78 um); how the change splits
between them was not examined. ``design/wiring.toml`` keeps the figures that the sizer read, so that
the committed table follows from the committed files.

6 Schematic, extracted and re-sized
===================================

The worst figure of each column row is listed in the following table for
three columns and the runs that made them:

- as sized before, on the schematic: ``signoff sim signoff/cim.toml
  column_inl column_rows column_mc column_snm --schematic`` on a checkout of
  commit a24940a (the column of the earlier ``make size`` run, RD 0.69 um and
  RA 0.22 um, 147.0 fF and 98.0 fF, 150 ps), run in this issue;
- the same column extracted: the CI run of commit a24940a (``.ci/run`` on a
  fresh clone, 8 cores, 1379 s), "c" extraction;
- the re-sized column extracted: ``.ci/run`` on a fresh clone of commit
  96244b0 (8 cores, 770 s), "c" extraction. Its tests failed where they had
  the earlier table's values written in, and the half-width faults did not
  build, so it ended with exit status 2, but its signoff run judged every
  row of the re-sized column. ``signoff run signoff/cim.toml`` on the views
  of commit ac555d8, after those were mended, gave the same figures.

The limits are the specification's, the own rows' of ``signoff/cim.toml`` and
the goal's. step8_over_sigma is the least, over the ten points, of the mean
code-8 step over the sigma of the code-8 output, 40 samples each.

.. list-table::
   :header-rows: 1
   :widths: 20 16 21 21 22

   * - Row
     - Limit
     - As sized before, schematic
     - Same column, extracted
     - Re-sized, extracted
   * - column_inl
     - at most 1 LSB
     - 0.396 LSB (sf 85 C)
     - 0.376 LSB (sf 85 C)
     - 0.407 LSB (sf 85 C)
   * - rbl_headroom (own)
     - at least 600 mV
     - 721.4 mV (ff 27 C)
     - 765.9 mV (ff 27 C)
     - 698.3 mV (ff 27 C)
   * - rwl_pulse_edges (own)
     - at least 5
     - 6.39 (ss 85 C)
     - 5.43 (ss 85 C)
     - 5.25 (ss 85 C)
   * - row_step_spread
     - at most 20%
     - 0% (every point)
     - 0.042% (fs 27 C)
     - 0.037% (tt 27 C)
   * - step8_over_sigma (goal)
     - at least 3
     - 10.19 (ss 27 C)
     - 12.94 (ss 27 C)
     - 9.41 (ss 27 C)
   * - energy_per_evaluation (stretch)
     - at most 1 pJ
     - 0.336 pJ (ff 27 C)
     - 0.328 pJ (ff 27 C)
     - 0.312 pJ (ff 27 C)
   * - read_snm
     - at least 200 mV
     - 437.9 mV (ff 85 C)
     - 437.9 mV (ff 85 C)
     - 437.9 mV (ff 85 C)
   * - read_snm_agreement
     - at most 10%
     - 0.060% (fs 85 C)
     - 0.060% (fs 85 C)
     - 0.061% (fs 85 C)
   * - cim_column area
     - -
     - 428.8 um2
     - 428.8 um2
     - 428.2 um2

Every row is met on the re-sized column after extraction at every corner and
temperature, so none of them stands in ``signoff/pending``. The re-sized
column spends 0.016 pJ (5%) less an evaluation than the same design as
sized before, once both are extracted, and it meets the unit step with the
wiring that the earlier sizing did not see: its mean code-8 step at tt
27 C is 24.41 mV extracted against 23.22 mV for the earlier column on the
schematic. The price is margin on the rows that the smaller C_S and the
narrower drivers move: rbl_headroom falls to 698.3 mV (the larger step lets
RBL fall further at code 16), the RWL ratio to 5.25 edges, and
step8_over_sigma to 9.41 (the smaller C_S gives each read stack's mismatch a
larger share of the output). The sizer's own prediction for the chosen
column with the wiring (section 4) was 0.431 LSB, 709.8 mV and 5.01 edges;
the extraction is milder on each, 0.407 LSB, 698.3 mV and 5.25 edges, the
least RBL being the one figure that came out lower than predicted.


7 Search cost
=============

The cost of each search in the ``make size`` run of section 4 is listed in
the following table. CPU time is ngspice's own, from each run's resource use,
summed over the runs. A design meets every row on the screen when its five
screening runs meet every constraint that they measure; the trial numbers
count from 0. The first-cut search's figures include its one read-current run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 16 16

   * - Sampler
     - First design meeting every row on the screen
     - ngspice runs to it
     - CPU-minutes to it
     - Least screened energy
     - Finalists meeting every row on every corner
     - Least verified energy
   * - TPE
     - trial 17
     - 90
     - 30.2
     - 0.3491 pJ
     - 2 of 2
     - 0.3491 pJ
   * - Random
     - trial 25
     - 130
     - 44.8
     - 0.3322 pJ
     - 1 of 2
     - 0.3602 pJ
   * - TPE from the first cut
     - trial 12
     - 66
     - 22.1
     - 0.3342 pJ
     - 2 of 2
     - 0.3342 pJ

The compass search then started from the best verified finalist, TPE's from
the first cut at 0.3342 pJ, and added 68 designs, 340 ngspice runs and
103.3 CPU-minutes. It found no design of lower energy at the 0.001 pJ
resolution and moved to one of equal energy and less area (0.3344 pJ), which
met every row on every corner and was chosen. In the earlier run the compass
search had brought 0.4717 pJ down to 0.3365 pJ; here the search from the
first cut had already reached the floor that the RWL ratio sets (5.01 at
ss 85 C on the chosen design).

Random search's least screened design (0.3322 pJ, trial 60) missed on the
full check with an INL of 0.797 LSB at fs 27 C, a point that the screen runs
at codes 0 and 16 only. TPE's first finalist also had its worst INL there
(0.486 LSB). Both finalist checks were read again from their logs with the
sizer's own figure functions for this paragraph, since the report counts the
finalists that meet every row without naming a miss.

The energy of the best screened design that met every row, against the
ngspice runs spent so far, was read from the trial logs of the same run with
the sizer's own figure functions (the report gives only the end points), and
is listed in the following table at each trial where it fell.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Sampler
     - Trial, runs so far, energy
   * - TPE
     - 17, 90, 0.3841 pJ; 23, 120, 0.3750 pJ; 39, 200, 0.3710 pJ;
       47, 240, 0.3660 pJ; 50, 255, 0.3616 pJ; 51, 260, 0.3615 pJ;
       54, 275, 0.3565 pJ; 55, 280, 0.3531 pJ; 57, 290, 0.3491 pJ;
       68, 345, 0.3487 pJ
   * - Random
     - 25, 130, 0.4141 pJ; 55, 280, 0.3738 pJ; 60, 305, 0.3322 pJ
   * - TPE from the first cut
     - 12, 65, 0.3377 pJ; 65, 330, 0.3371 pJ; 68, 345, 0.3336 pJ

Random search took 305 runs to its least screened energy, and 400 runs in
all. A search that reached the same 0.3322 pJ in a fifth of that, about 61
to 80 runs or 12 to 16 trials, would need three things that these searches
lacked:

- A start that already meets every row near the least energy. The analytic
  first cut (below) was 1.7% above random search's best once TPE had moved
  it to its first design that met every row, at 65 runs, but the cut itself
  missed: its RWL drivers in the middle of their ranges gave 4.94 edges at
  ss 85 C, and its C_S of 235 fF, from planning figures that leave out about
  25 fF of device capacitance on RBL and VOUT, gave a unit step of 21.37 mV.
  A cut that took the drivers from the table as it stood and C_S from one
  calibration screen of that table would have met every row at trial 0.
- Fewer free parameters. The energy follows the capacitance that one
  evaluation charges (C VDD D(16), with D(16) held near 0.4 V by the unit
  step), so it falls with C_S and the pulse together along the unit-step
  line, while the switch, the drivers and the precharge only have to hold
  their constraints. A search of C_S and T_pulse along that line, with the
  rest fixed at a design that holds, would have two parameters instead of
  nine.
- A screen that sees every point where a figure binds. Random search's best
  screened design failed on the full check at fs 27 C, where the screen runs
  no INL codes, so its 0.3322 pJ is not a design that meets every row; the
  least verified energies are 0.3342 pJ (TPE from the first cut) against
  0.3602 pJ (random search).

The change tried in this issue is the first of these, a start from an
analytic first cut of C_S and T_pulse. From architecture section 1.4, the
planning driver's slowest RWL edge (31 ps at ss 85 C) held five times with a
quarter to spare, less its 42 ps stretch of the pulse, gives 151.75 ps, on
the 5 ps grid 150 ps. The read current of the chosen bitcell at tt 27 C
(35.72 uA, one run of the cell sizer's read-current deck) over a 25 mV unit
step for 193.75 ps of RWL gives 276.8 fF in all, less 29.8 fF of wiring and
10.6 fF of a 6 um switch (1.76 fF a um, from the planning LSB of 25.4 mV and
22.0 mV at 10 um and 25 um), so C_S is 235 fF, half of it on RBL (the
planning run of 65 fF on each side of a 6 um switch). The drivers and the
precharge take the middle of their ranges. The cut is the first trial of a
TPE study with the same seed and trial count, and its figures stand beside
the others above: it reached its first design that met every row with 27%
fewer runs than TPE and half those of random search, reached 0.3377 pJ by
then, and gave the least verified energy of the three. It did not reach
random search's least screened energy in its 80 trials.

8 Resistance in the trial benches
=================================

``design/wiring.toml`` now also holds the resistance of the read-current paths
that the wiring command solves from the column's "rc" extraction (README,
section 7): the largest transfer resistance between two rows on VSS, VDD and
RBL, and the resistance from PULSE to each driver. The trial benches place the
shared VSS and VDD resistances and PULSE's largest resistance to a driver in
series with those ports of the schematic column, as fixed elements of the
sizing bench beside the capacitances; ``tests/test_wiring.py`` holds them out
of the decks that signoff runs. RBL's shared resistance lies between its plate
and the stacks inside the schematic column, so the bench has no place for it.

After the layout mend of the column's straps (project design review, section
12) the shared resistances are 3.08 ohm on VSS, 2.77 ohm on VDD and 3.43 ohm on
RBL, and every row of the column is met on its "rc" extraction, so the column
was not sized again and the tables above stand on the "c" extraction. No sizer
run has used the resistances yet.
