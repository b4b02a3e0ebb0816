# copcolumnsizer

copcolumnsizer sizes, draws and signs off an 8T decoupled-read SRAM bitcell
(`cim_bitcell`) and a 16-row compute-in-memory column built from it on IHP
SG13G2 at 1.2 V. The specification is `signoff/cim.limits.toml`, an exact copy
of the locked limits file, and `signoff/pending` lists what is not met or not
built yet.

## 1 Set-up

The two commands below run the main job, which sizes the bitcell and then the
column from the specification, and then build every view and run the tests.

```sh
make size               # design/sizes.toml, build/sizing/report.md and column.md from signoff/cim.limits.toml
make test               # netlist, layout and LEF from the sizes, pytest, the Verilog testbenches, LU.b, signoff run signoff/cim.toml and signoff/cim_read.toml, then the constraint test
```

Both need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`. `make venv`
(run by both) makes `build/venv` with hdl21 7.0.0, numpy, scipy, optuna, matplotlib,
pytest and klayout, all from PyPI by package name. hdl21 7.0.0
needs a Python below 3.13, so the venv is made from the first of `python3.12`
and `python3.11` on `PATH` that runs, whatever `python3` is. `make
VENV_PYTHON=PATH` names another interpreter. CI runs
`.ci/run`, which installs what it uses, builds every view from source, runs
`make test`, prints `signoff/pending`, and prints its own wall time and the
core count.

## 2 Tools

The project needs the tools in the following table on `PATH`.

| Tool | Use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification's rows, faults |
| `klayout` | layout with the kit's SG13_dev PCells (`klayout -zz`) |
| `magic`, `netgen` | run by `signoff` for extraction and LVS; `magic` also writes the LEF abstracts |
| `iverilog`, `vvp` | the Verilog models' testbenches and the column_verilog comparison (Icarus Verilog with `-g2012`) |
| `ngspice` | run by `signoff` for the benches |
| `python3.12` or `python3.11` | the venv (hdl21 7.0.0 needs Python 3.11 or 3.12) |

Only a last `signoff` line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason.

## 3 Flow

The steps and their outputs are listed in the following table. Only the
sources, the generated `design/` tables, the LEF abstracts of `views/lef/`,
the Liberty files of `views/lib/` and the datasheet are committed.

| Step | Command | Input | Output |
|---|---|---|---|
| size | `python -m copcolumnsizer size-cell` (`make size`) | `signoff/cim.limits.toml` | `design/sizes.toml`, `build/sizing/report.md` |
| size | `python -m copcolumnsizer size-column` (`make size`, after size-cell) | `signoff/cim.limits.toml`, the bitcell of `design/sizes.toml`, `design/wiring.toml` | the `[column]` table of `design/sizes.toml`, `build/sizing/column.md` |
| wiring | `python -m copcolumnsizer wiring` (`make wiring`, after a signoff run) | `build/signoff/cim/netlists/cim_column.spice`, the column's "rc" extraction by signoff | `design/wiring.toml` (committed, generated): wiring capacitance, shared resistances and PULSE's resistance to each driver |
| netlist | `python -m copcolumnsizer netlist --cell CELL` (cim_bitcell, cim_rwl_driver, cim_tile, cim_periphery, cim_column, cim_array16x8) | `design/sizes.toml` | `build/netlist/CELL.spice` |
| decks | `python -m copcolumnsizer deck column_inl` (also column_mc, column_rows, array_pattern, column_verilog) | `design/sizes.toml` | `build/benches/column_inl.sp`, `column_mc.sp`, `column_rows.sp`, `array_pattern.sp`, `column_verilog.sp` |
| layout | `klayout -zz -r layout/CELL.py` (cim_bitcell, cim_rwl_driver, cim_tile, cim_periphery, cim_column, then cim_array16x8) | `design/sizes.toml`, and for the array `build/gds/cim_column.gds` | `build/gds/CELL.gds` |
| LU.b | `python -m copcolumnsizer.measure.latchup GDS --top CELL` (`make latchup`, run by `make test`) | every layout | the largest distance from N+ Activ outside an NWell to a substrate tie, failing above 20 um |
| wide metal | `python -m copcolumnsizer.measure.wide_space GDS --top CELL --layers ...` (`make wide-metal`, run by `make test`) | every layout | the least space beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), failing below the rule |
| LEF | `python -m copcolumnsizer lef --cell CELL` (`make lef`, run by `make test`; cim_bitcell, cim_column, cim_array16x8) | `build/gds/CELL.gds`, `build/netlist/CELL.spice` | `build/lef/CELL.lef`, held to the committed `views/lef/CELL.lef` |
| Verilog | `make verilog` (run by `make test`) | `views/verilog/*.v`, `tests/verilog/*_tb.v` | PASS or FAIL of each testbench |
| Liberty | `python -m copcolumnsizer liberty` (`make liberty`, outside CI) | `build/read_timing/cim_column.spice` from `signoff extract signoff/cim_read.toml cim_column`, the vectors of `signoff/cim_read.toml` | `views/lib/cim_column_CORNER.lib` (committed, generated) |
| constraints | `python -m copcolumnsizer constraints` (`make constraints`, run by `make test`) | `views/lib/*.lib`, `build/read_timing/cim_column.spice` | each setup and pulse width as stated and 30% short, PASS or FAIL |
| datasheet | `python -m copcolumnsizer.datasheet` (`make datasheet`, after `make test`) | `build/signoff/cim/`, `build/signoff/cim_read/`, `views/lib/*.lib` | `doc/datasheet.rst` and `doc/datasheet/*.png` (committed, generated) |
| sign-off | `signoff run signoff/cim.toml`, then `signoff run signoff/cim_read.toml` | the built views, the Liberty files | `build/signoff/cim/report.json`, `build/signoff/cim_read/report.json` |
| bench outside sign-off | `python -m copcolumnsizer simulate BENCH --corner NAME --temp T` | `design/sizes.toml` | `build/simulate/BENCH/` |

The netlist is written with Hdl21. The layout scripts place the kit's nmos,
pmos and ptap1 PCells and draw the read stack, the N-well taps and the wiring
from plain shapes, all at the positions that the floorplan package
(`copcolumnsizer/floorplan/`) computes from the sizes and the kit's rule
values, so each floorplan's outline is its cell's bounding box. The package
holds the kit's layers and rule values (`rules.py`), the geometry of boxes,
kit MOS outlines and drawn junctions (`geometry.py`), and a module a cell.
`python -m copcolumnsizer floorplan --cell CELL` prints a cell's outline. The
floorplan also gives the read stack's drawn junctions (as, ad, ps and pd of
RA and RD) to the netlist.

## 4 Bitcell

The bitcell ports are listed in the following table, in the order of the
netlist.

| Port | Direction | Function |
|---|---|---|
| WWL | input | write wordline, active high |
| WBL, WBLB | inout | write bitlines (Metal2) |
| RWL | input | read wordline, carries the input pulse |
| RBL | inout | read bitline, precharged high (Metal2) |
| VDD, VSS | supply | 1.2 V and ground |

The write devices and the latch pull-downs share one diffusion strip along
the bottom, with the pull-ups above it in the NWell and the N-well tap over
them. The read stack (RD gated by Q, RA gated by RWL) is turned so that its
long gates run across the cell on the right. Its two gates sit over one
diffusion at the kit's gate space (Gat.b, 0.18 um) with no contact between
them, so the node between RD and RA stays small. The cell ties its own NWell,
with Activ, Cont and Metal1 and no nBuLay as in the kit's standard cells, and
its own substrate.

The cell is 3.480 um by 3.205 um (11.153 um2) and tiles in the column with
every second row mirrored about its horizontal edge. The edges are listed in
the following table. Every other shape keeps half of its layer's own space
from the edge, which the floorplan checks.

| Edge | Meets the neighbour with |
|---|---|
| bottom | VSS rail on Metal1, drawn to the edge |
| top | VDD rail on Metal1 and the NWell, drawn to the edge |
| left and right | WWL and X on Metal3 tracks across the whole width; WWL is tied down to its poly contact, X only passes through |
| right (read stack) | RWL pin on Metal1, where the driver's output lands |
| bottom and top | WBL, WBLB and RBL on Metal2 |

A row whose RD is narrower than its RA (a per-row table of
`design/sizes.toml`) is drawn with RD on a neck of diffusion centred in the
stack. The neck runs 0.07 um past RD's gate on both sides (Gat.d), and the
wide diffusion then keeps the 0.23 um drain and source extension (Act.c) from
RA's gate, so the middle node is 0.30 um long instead of 0.18 um. RD starts
lower, so the variant keeps the cell's outline. A stack with RA under 0.3 um
(a dogbone), an RD wider than RA or an RD below the kit's least width is
refused.

## 5 Row

Each row of the column holds a bitcell and its read wordline driver
(`cim_rwl_driver`, RWL = X AND PULSE), a NAND2 and an inverter of the
`[column]` table's widths, drawn at the bitcell's row height on its read-stack
side. The driver's NWell is its own, with its own ntap and ptap, because the
read stack's N+ diffusion lies between it and the bitcell's well. PULSE runs
vertically on Metal2, X comes in on the row's Metal3 track and drops to the
NAND's input, and RWL leaves on the edge that faces the bitcell's RWL pin.
The driver is 3.735 um by 3.205 um, so the column pitch is 7.215 um.

`cim_tile` holds two columns of bitcell and driver by two rows, the upper row
mirrored, placed by instance from the same cells, so that DRC and LVS judge
the row-to-row and column-to-column edges before the column exists. Its
ports are X_0, X_1, WWL_0, WWL_1, PULSE_0, PULSE_1, WBL_0, WBL_1, WBLB_0,
WBLB_1, RBL_0, RBL_1, VDD and VSS. The three cells are listed in
`signoff/cim.toml` with their layouts and schematics. `make latchup` measures
LU.b on each (the kit's decks check LU.a only), and `make test` runs it.

The fault cut_poly_space (`signoff/faults/cut_poly_space.patch`) moves RA's
gate 10 nm towards RD's in the floorplan, and signoff must see it fail DRC
(Gat.b).

## 6 Benches

The bitcell's benches are listed in the following table. signoff runs each on
the extracted cell at every corner, at 27 and 85 C. The decks lie in
`benches/`, and the two command benches call `python -m copcolumnsizer bench
NAME` from the venv, which runs its decks through the project's batch runner
(`copcolumnsizer/simulate.py`). The runner gives each run its own folder with
the kit's `.spiceinit` and `set num_threads=1` appended, since
OMP_NUM_THREADS=1 alone did not hold ngspice to one thread.

| Bench | Kind | Prints | Method |
|---|---|---|---|
| bitcell_snm | command | hold_snm_mv, disagreement_pct | butterfly with a source on the inner node, largest square by 45 degree rotation; series noise sources in the latch, bisected to 1 mV |
| bitcell_write | deck | write_trip_mv | WWL high, the bitline on the side that holds 1 swept down from VDD; the lower trip of the two states |
| bitcell_leakage | deck | leakage_pa | current from VDD, WBL, WBLB and RBL in hold, the worse state |
| bitcell_retention | command | drv_mv | lowest supply, to 5 mV, at which both hold eyes stay at least 1 mV wide |

`python -m copcolumnsizer simulate BENCH --corner NAME --temp T` runs the
same deck on the schematic netlist written from `design/sizes.toml` (or on
`--netlist PATH`), with the kit's `.spiceinit` beside it, and prints the same
figures. The corners are read from `signoff/cim.limits.toml`.

The fault wide_pullup (`signoff/faults/wide_pullup.patch`) widens PU to
1.0 um, and signoff must see it fail the write_trip row.

## 7 Sizing

`make size` runs `python -m copcolumnsizer size-cell` and then `python -m
copcolumnsizer size-column`, which together took 1 h 50 min of wall time and
804 CPU-minutes on 8 cores (doc/sizing.rst, section 4). The
cell sizer searches W and L of PU, PD, PG, RD and RA with optuna's TPE
sampler (seed 1, 150 trials, no time limit) and runs each promising trial's
four bench decks and a read-current deck on the schematic netlist at every
corner and temperature of the specification. The floorplan draws PD and
PG on one diffusion strip and RD and RA on another, so each pair shares one
width. The chosen design has the least area among those whose hold SNM and
write trip keep 25% of margin at their worst corner, whose hold SNM agreement
and area rows are met, and whose read current suits the column's planning
target (36 uA within 10% at tt 27 C, at most 53.3 uA at ff 27 C). The best
design is then moved one parameter at a time towards the lower bounds while
every row holds. The same search is also run with a random sampler for
comparison. `doc/sizing.rst` gives the results. A search in which no design
meets every row ends with exit status 1, the nearest design's misses, and no
sizes file.

`make size` then runs `python -m copcolumnsizer size-column`, which keeps the
bitcell and searches the `[column]` table: the MIM capacitance and its share on
RBL, T_pulse, the sampling switch, the four RWL driver widths and the
precharge width (TPE, random search and TPE from an analytic first cut, seed
1, 80 trials each, then a compass search from the best verified finalist).
The `[column]` table gives each C_S in fF (`cs_ff` behind the switch,
`rbl_cs_ff` on RBL, 0 for no plate), and the column floorplan draws the plates
from them; the search covers only designs that the floorplans draw, and each
trial's column area is the drawn column's outline. Each trial runs a few codes
of both zero kinds at tt and ff 27 C, fs 27 C, and ss and sf 85 C, with the
extracted column's wiring of `design/wiring.toml` (RBL, VOUT, each RWL, and
RBL's coupling to WBL, WBLB and VOUT) added beside the schematic column as
fixed loads of the sizing bench, never of the `cim_column` netlist, and the
shared VSS and VDD resistances and PULSE's largest resistance to a driver in
series with those ports of the column. RBL's shared resistance lies between
its plate and the read stacks inside the schematic column, so the sizing bench
has no place for it. The two
designs of least energy from each search that meet every constraint there run
column_inl at every corner and temperature, column_mc with 20 samples at tt
and ss 27 C and column_rows at ss 85 C. The constraints are INL at most 0.5
LSB, the least RBL at least 600 mV, an RWL width of at least five of its
edges, a row spread within 20%, a step over sigma of at least 3 and a unit
step of 25 mV within 10% at tt 27 C. The chosen design has the least energy
an evaluation, then the least column area. It rewrites only the `[column]`
table, and `doc/sizing.rst` gives the results. `make wiring`, after a signoff
run, writes `design/wiring.toml` again from the column that signoff extracted;
`size-column --no-wiring` sizes the schematic column alone.

The wiring command reads the column's "rc" extraction and solves each net's
resistor network (`copcolumnsizer/measure/transfer.py`) for the transfer
resistance between every two rows: the voltage at one row's node for a unit
current drawn at another's, with the port or plate held. It writes the largest
on VSS between the RD sources (`vss_shared_ohm`), on VDD between the RWL
drivers' PMOS sources (`vdd_shared_ohm`) and on RBL between the RA drains with
the RBL plate held (`rbl_shared_ohm`), the pair of rows that shares it, and the
resistance from the PULSE port to each driver's gates. It exits 1, after
writing the file, when a shared resistance is above 5 ohm (architecture,
section 1.6), and fails on an extraction without resistors, a row whose node
it cannot find, two nodes that no resistor joins or a garbled resistor line.

## 8 Column

`cim_column` is written by `copcolumnsizer/circuits/column.py` from the
device tables and the `[column]` table of `design/sizes.toml`, and drawn by
`layout/cim_column.py` from the floorplan `copcolumnsizer/floorplan/cim_column.py`.
Its ports are listed in the following table, in the order of the netlist.

| Port | Direction | Function |
|---|---|---|
| X[15:0] | input | input vector, one bit a row |
| PULSE | input | read pulse. For an evaluation it is T_pulse (`t_pulse_ps` of design/sizes.toml, 145 ps) wide at half VDD at the pin, with edges as fast as the benches' 10 ps. |
| WWL[15:0] | input | write wordlines |
| DIN, WE | input | write data and write enable |
| PRE_N | input | precharge, active low |
| SAMPLE, SAMPLE_N | input | sampling switch control |
| VOUT | output | sampled column output, held on C_S from SAMPLE's fall while PRE_N stays high. A precharge with the switch open leaks onto C_S and moves VOUT, fastest at ff 85 C, so VOUT is read before PRE_N falls. |
| DOUT | output | sensed RBL |
| VDD, VSS | supply | 1.2 V and ground |

Its benches are listed in the following table.

| Bench | Kind | Prints | Method |
|---|---|---|---|
| column_inl | deck with post | inl_lsb, lsb_mv, rbl_least_mv, energy_pj, rwl_width_ps, rwl_edge_ps, rwl_pulse_edges | 33 evaluations in one run (alterparam and reset): every code with its zero products as X = 0 and as X = 1 on weight 0, against VOUT(0) with X all 0; at code 16 each RWL's width at half VDD and its 10 to 90% edges |
| column_snm | command | read_snm_mv, disagreement_pct | the bitcell's two SNM methods on row 0 with all 16 RWL high and rows 1 to 15 holding 1 |
| column_mc | deck | out8_mv, step8_mv | one mismatch sample: out8 = VOUT(0) - VOUT(8), step8 = VOUT(8) - VOUT(9); signoff runs 40 samples at each corner and temperature |
| column_rows | deck with post | spread_pct | each row alone against X all 0; the largest departure of a row's step from the mean of the 16, in percent of the mean |

A row may get its own device sizes as a table such as `[rows.5.RD]` (w and
l) in `design/sizes.toml`. That row then gets a bitcell variant of its own.
The faults half_width_pulldown and half_width_pulldown_rows both put RD of row
5 at half width this way. The first aims at column_inl, which cannot see it
(a listed miss in `signoff/pending`), and the second must fail
row_step_spread.

`make mc500` runs column_mc outside CI with 500 samples at tt and ss, 27 C
(seeds 1 to 500), together with a per-stack mismatch run, and writes
`doc/mismatch.rst`. It took 14 minutes on 8 cores.

The own row `rbl_headroom` in `signoff/cim.toml` holds the least RBL voltage
during the pulse at code 16 to 600 mV, and the own row `rwl_pulse_edges` holds
the least RWL width over its slower edge to five edge times. The study in
`study/column_zero_products/` reports both zero kinds side by side at tt, ss
and ff.

## 9 Column layout

The column is 16 rows of bitcell and RWL driver over a periphery strip, all at
the 7.215 um pitch, and every second row is mirrored about its lower edge. The
periphery (`cim_periphery`, `copcolumnsizer/circuits/periphery.py` and
`copcolumnsizer/floorplan/cim_periphery.py`) holds the sampling switch (NMOS
and PMOS in the `[column]` table's fingers), the precharge, the write driver,
the sense inverter and their taps. PRE_N, SAMPLE, SAMPLE_N and PULSE run on
Metal3 tracks across the strip, and DIN, WE and DOUT leave on Metal2 at its
bottom edge. The layers carry the nets listed in the following table.

| Layer | Nets |
|---|---|
| Metal1 | VDD and VSS rails at the row edges, merged where two rows meet |
| Metal2 | WBL, WBLB and RBL over the bitcells, PULSE over the drivers |
| Metal3 | WWL[i] and X[i], one track each a row; the periphery's tracks |
| Metal4 | three straps: VSS over the bitcell's left part, RBL over its Metal2 line, VDD over the driver |
| Metal5 | the MIM bottom plate (VSS), and one island for each top plate's via stack |
| MIM, TopMetal1 | the VOUT plate next to the periphery and the RBL plate at the far end, each with one strip |

Both plates are 5.77 um wide, with Metal5 0.6 um around them and 0.245 um
between the plates of abutted columns. The floorplan takes each capacitance
in fF from the `[column]` table (`cs_ff` and `rbl_cs_ff`) and draws it at that
width and the length that 1.5 fF/um2 and 0.04 fF/um of edge need, and the
netlist takes the drawn sides, so LVS compares the same w and l. It refuses
plates that do not fit over the 16 rows, and an RBL plate too short for one
Vmim under its strip (below 15.5 fF at the sized split). VOUT's strip runs down to a via stack on the periphery's
VOUT landing, and RBL's plate is tied at its far end through a Metal5 island
0.24 um past the bottom plate, whose Via4 stands 0.84 um or more from the MIM.
The two strips end 1.64 um apart, so no horizontal cut crosses TopMetal1 of two
nets. The bottom plate is only as long as the two MIMs, their enclosure and the
Via4 that ties it to the periphery's VSS strap.

The straps carry the read current that the 16 rows share, so each is wide and
each row edge meets its strap through as many cuts as its landings hold. At a
VSS edge, Via1 cuts stand along the merged rail wherever Metal2 is free, and
their Metal2 landings reach up and down to three Metal3 bands (one on the edge
between the rows' WWL tracks, and one in each row between its WWL and X
tracks), which meet the VSS strap through rows of Via3. At a VDD edge, the
landings under the driver reach a Metal3 region of 2.5 um between the two
rows' X tracks, with Via2 and Via3 arrays, and RBL's Metal2 line meets its
strap through a column of Via2 and a Via3 array on a Metal3 pad of its own.
RBL's strap meets its plate through a Via4 array on the Metal5 island and four
TopVia1. The periphery's narrow VDD strap rises as a leg through row 0 to the
first VDD edge, where a Metal3 band carries it across to the VDD strap, and the
VSS strap narrows beside the leg. The VDD and VSS ports are labelled on Metal4,
on their straps at the edge between rows 7 and 8, above the bottom plate, where
Metal5 rails of an array's supply grid can drop Via4 onto them.
`design/wiring.toml` gives the shared resistances of the extraction.

The column is listed in `signoff/cim.toml` with its layout and extracted with
parasitics "rc", so the benches run on net pieces NET__N, and every simulation
runs with ngspice's KLU solver (`[spice] options = "klu"`), which ran the "rc"
column about four times faster than the default Sparse solver (project design
review, section 12). The fault
rbl_short_to_vss (`signoff/faults/rbl_short_to_vss.patch`) puts a Via1 from
RBL onto the VSS rails at one row edge in the layout script, and signoff must
see it fail LVS. A per-row table such as `[rows.5.RD]` places a bitcell
variant (`cim_bitcell_row5`) in its row, so the half-width faults change what
the layout draws.

## 10 Array

`cim_array16x8` holds eight `cim_column` instances at the column pitch, written
by `copcolumnsizer/circuits/array.py` and drawn by `layout/cim_array16x8.py`,
which places the column as `build/gds/cim_column.gds` holds it (a column GDS of
other sizes or plates is refused). The columns abut without a gap, so X[15:0],
WWL[15:0], PULSE, PRE_N, SAMPLE and SAMPLE_N meet on the Metal3 tracks that
cross each column's sides, and the rails and wells merge. The ports are listed
in the following table, in the order of the netlist.

| Port | Direction | Function |
|---|---|---|
| X[15:0], WWL[15:0] | input | shared by the eight columns |
| PULSE, PRE_N, SAMPLE, SAMPLE_N | input | shared by the eight columns |
| DIN[7:0], WE[7:0] | input | write data and write enable, one a column |
| VOUT[7:0], DOUT[7:0] | output | sampled output and sensed RBL, one a column |
| VDD, VSS | supply | 1.2 V and ground |

PULSE of the array carries the PULSE load of all eight columns, so its driver
must deliver the column's pulse at the array's pin. One sg13g2_buf_16 fed the
nominal pulse is too weak: the rows do not fire.

The shared nets are labelled once, on column 0, and the nets of column k carry
the suffix _k. The array is 57.720 um by 59.345 um (3425.4 um2). It is listed
in `signoff/cim.toml` with its layout, so DRC judges every column-to-column edge
and LVS the whole array, and it is extracted with parasitics "c".
`make latchup` and `make wide-metal` run on it.

The bench array_pattern (`build/benches/array_pattern.sp`, written by
`copcolumnsizer/array_bench.py`, post `python -m copcolumnsizer post
array_pattern`) runs the extracted array at tt, sf and fs, 27 and 85 C. Every
cell holds 1 at the start (`.ic`). Two compute evaluations first give each
column's VOUT(0) (X all 0) and its LSB (X all 1 on the 16 ones). The 16 cycles
are listed in the following table, each one row written or one row read.

| Cycles | Operation | Rows |
|---|---|---|
| 1 to 4 | write the checkerboard, bit (row + column) mod 2 | 12 to 15 |
| 5 to 8 | write the march, a pair of ones two columns further on each row | 0 to 3 |
| 9 to 16 | read back, one X high with a 5 ns PULSE, SAMPLE low | 15, 14, 13, 12, 3, 2, 1, 0 |

A write holds WE and DIN of every column and raises WWL of its row for 1.2 ns.
A read precharges RBL for 1 ns and samples DOUT just before PULSE rises and
0.1 ns before it falls. A read whose DOUT is not at or below 0.2 VDD before the
pulse counts as wrong, because RBL was not precharged. Otherwise a level at or
above 0.8 VDD reads 1 and one at or below 0.2 VDD reads 0, and a level between
the two counts as wrong. A compute read then applies X on rows
0, 1, 4 to 7, 12 and 14 to all eight columns (counts 5, 7, 5, 7, 4, 6, 4 and 6)
after a 4 ns precharge. A count is wrong when (VOUT(0) - VOUT) / LSB lies more
than half an LSB from it. The post script prints errors (wrong bits and wrong
counts, held at 0 by the row pattern_errors), wrong_bits, wrong_counts,
count_error_lsb and access_ns, the longest time from PULSE to DOUT at half VDD
over the reads of 1, and names each miss. A missing, repeated or unreadable
log line fails the run.

## 11 Hand-over views

The bitcell, the column and the array are handed over as LEF abstracts and
behavioural Verilog, and the column also as a read-timing Liberty a corner and
a datasheet, all under `views/` and `doc/`, with pin and port names as the
netlists give them (X_15 to X_0 for the bus X[15:0]).

### 11.1 LEF

`make lef` writes `build/lef/CELL.lef` for cim_bitcell, cim_column and
cim_array16x8 (`python -m copcolumnsizer lef --cell CELL`, in
`copcolumnsizer/abstract.py`). Magic reads the built GDS with the kit's
magicrc, makes a port of every label in the top cell (`port makeall`), gives
each port its direction and use (VDD power, VSS ground) and writes the LEF.
The labels lie on text purpose, which Magic reads as plain text, so without
`port makeall` it writes no pin at all. The script then keeps each pin on the
metal of its label and moves the rest of the pin's net into the obstruction.
A layer that carries no pin is obstructed by one rectangle over all its
shapes. The step fails unless every schematic port has exactly one label and
one PIN. Every macro is CLASS BLOCK. The abstracts are listed in the following
table.

| Cell | Size (um) | Pins | Pin metals |
|---|---|---|---|
| cim_bitcell | 3.480 by 3.205, origin at x = -0.170 | 7 | WWL on Metal3; WBL, WBLB and RBL on Metal2; RWL, VDD and VSS on Metal1 |
| cim_column | 7.215 by 59.345 | 42 | X, WWL, PRE_N, SAMPLE, SAMPLE_N and VOUT on Metal3; PULSE, DIN, WE and DOUT on Metal2; VDD and VSS on Metal4 |
| cim_array16x8 | 57.720 by 59.345 | 70 | as the column, with DIN, WE, VOUT and DOUT of each column |

The abstracts in `views/lef/` are committed, and signoff's rebuilt check fails
when they differ from those just built. After a layout change, `make
lef-commit` copies the new ones there. signoff's lef check judges each against
its layout (size, pins on their own nets, all metal under a PIN or an
obstruction).

### 11.2 Verilog

The models are written by hand in two layers. The core modules have exactly
the ports of the transistor blocks, in the netlists' order, and the count
wrappers add the held count, as listed in the following table.

| Module | File | Ports |
|---|---|---|
| cim_column | `views/verilog/cim_column.v` | those of the column; VOUT is declared and left undriven |
| cim_column_count | `views/verilog/cim_column_count.v` | those of the column and COUNT[4:0] |
| cim_array16x8 | `views/verilog/cim_array16x8.v` | those of the array, eight cim_column instances |
| cim_array16x8_count | `views/verilog/cim_array16x8_count.v` | those of the array and COUNT[7:0][4:0], packed (SystemVerilog, `iverilog -g2012`) |

The column's operations are listed in the following table.

| Operation | Inputs | Result |
|---|---|---|
| write | WWL_i and WE high | row i stores DIN; with WE low nothing is written |
| precharge | PRE_N low | DOUT low; with SAMPLE high the count is cleared |
| evaluation | PULSE high with SAMPLE high, then SAMPLE low | COUNT holds the number of rows with X_i high and a stored 1, from SAMPLE's fall until SAMPLE rises again (VOUT holds it only until PRE_N falls) |
| read | one X_i high, PULSE high with SAMPLE low | DOUT gives the bit of row i ACCESS_PS after PULSE rises |

The least times of the protocol are parameters of every module, listed in the
following table. They are the times that the transistor benches run.
ACCESS_PS covers the longest PULSE-to-DOUT delay in the tables of the Liberty
files, 5958 ps at ss with a 200 ps PULSE slew and 20 fF on DOUT, and
X_SETUP_PS covers the longest setup of X to PRE_N of the Liberty files
(section 11.3).

| Parameter | Value | Meaning |
|---|---|---|
| ACCESS_PS | 6000 | PULSE rise to DOUT on a read of 1 at every PULSE slew and DOUT load of the Liberty tables, and the least read pulse |
| PRECHARGE_PS | 1000 | least PRE_N low time before a read |
| PRECHARGE_SAMPLE_PS | 4000 | least PRE_N low time with SAMPLE high before an evaluation |
| SETTLE_PS | 200 | least time from PULSE's fall to SAMPLE's fall |
| SKEW_PS | 50 | SAMPLE and SAMPLE_N edges closer than this are one switch edge |
| X_SETUP_PS | 1000 | least time from X's last change to PRE_N's rise before an evaluation |

An input that breaks the protocol gives X, never a value, as listed in the
following table. The model recovers at the next precharge, except that a
lost supply also loses every stored bit.

| Break | X on |
|---|---|
| two or more X high on a read | DOUT |
| a read pulse shorter than ACCESS_PS on a stored 1 | DOUT, until the next precharge |
| WWL high at any time during PULSE | COUNT or DOUT of that pulse |
| PULSE high while PRE_N is low, or a second pulse without a precharge | COUNT or DOUT of that pulse |
| X, PRE_N or the switch changing while PULSE is high | COUNT or DOUT of that pulse |
| X changing less than X_SETUP_PS before PRE_N rises, or while PRE_N is high, with the switch closed | COUNT of that evaluation |
| a precharge shorter than its least time | DOUT, and COUNT after an evaluation |
| SAMPLE falling less than SETTLE_PS after PULSE | COUNT |
| SAMPLE and SAMPLE_N equal for longer than SKEW_PS | COUNT |
| DIN or WE unknown during a write | that row's bit, and COUNT or DOUT wherever it is used |
| an unknown X_i | COUNT or DOUT of that pulse |
| VDD not 1 or VSS not 0 | DOUT and COUNT, and every stored bit |

`make verilog` (run by `make test`) runs the testbenches
`tests/verilog/cim_column_tb.v` and `tests/verilog/cim_array16x8_tb.v` under
iverilog, and fails on any failed check. The column's testbench makes every
code 0 to 16, each row alone as weight and as input, a checkerboard, a march
(up reading 0 and writing 1, down reading 1 and writing 0), writes with WE low,
and each break of the table above. The array's testbench writes and reads a
checkerboard and a march, gives each column its own count, writes a row with
WE high in four columns only, and reads two rows at once.

The bench column_verilog (`build/benches/column_verilog.sp`, written by
`copcolumnsizer/verilog_bench.py`, post `python -m copcolumnsizer post
column_verilog`) compares the models with the extracted column. It writes 16
ones through the column's write port into cells that start at 0 (`.ic`), makes
32 evaluations (X all 0 and all 1 for VOUT(0) and the LSB, codes 2 to 15, and
each row alone), writes a checkerboard (row i holds i mod 2) and makes three
evaluations on it, writes rows 3 and 4 with WE low and the other bit on DIN,
and reads every row with a 6.5 ns PULSE. The post script replays the same input
changes on cim_column_count under iverilog, each at the middle of its edge.
The transistor count is the whole number of LSBs nearest to (VOUT(0) - VOUT),
a half rounding up, with LSB = (VOUT(0) - VOUT(16)) / 16, and it must equal
COUNT and the stored count; each read's DOUT must equal the model's and the
stored bit, with the levels of array_pattern. The bench prints mismatches,
count_mismatches, dout_mismatches, count_margin_lsb (the least distance of a
transistor count from half an LSB), lsb_mv and access_ns. The own row
`verilog_mismatches` in `signoff/cim.toml` holds mismatches at 0 at tt 27 C.

The core model also carries a `specify` block with the typical Liberty's
delays from PULSE and PRE_N to DOUT, for back-annotation. Icarus Verilog
leaves it out without `-gspecify`, so the models' own timing is that of the
parameters above.

### 11.3 Liberty

The column's read timing is handed over as one Liberty file a corner of
`signoff/cim_read.limits.toml` (tt 27 C, ss 85 C, ff 27 C, sf 85 C and fs
27 C, all at 1.2 V), `views/lib/cim_column_CORNER.lib`. `make liberty`, which
CI does not run, extracts the column with `signoff extract
signoff/cim_read.toml cim_column` (parasitics "rc", `build/read_timing/`) and
characterises that netlist with `python -m copcolumnsizer liberty`
(`copcolumnsizer/characterise.py`), one ngspice run a folder and a thread under
`build/liberty/CORNER/`. The files are generated, name their command, and are
committed. The entries of each file are listed in the following table.

| Entry | Pins | Definition |
|---|---|---|
| read arc (rising_edge, when !SAMPLE & SAMPLE_N) | PULSE to DOUT | delay from PULSE at half VDD to DOUT at half VDD, and DOUT's 20 to 80% transition, against PULSE's slew (10 to 200 ps) and DOUT's load (1 to 20 fF), on the slowest of the 16 rows |
| precharge arc (combinational, positive unate) | PRE_N to DOUT | the same, as PRE_N falls after a read of 1 |
| capacitance | every input | charge from the pin's source over the swing, the mean of a rise and a fall with the column at rest (precharge on, switch open, WE low, every latch at 0) |
| setup_rising to PULSE | X_i | a read of 1 in row 15 whose DOUT crosses half VDD at most 1% later than with X settled (rise), and a read of 0 in row 15 that row 14, holding 1 and deselected at the setup, leaves at or below 0.2 VDD (fall), against PULSE's and X's slews (10 and 100 ps) |
| setup_rising to PRE_N (when SAMPLE & !SAMPLE_N) | X_i | an evaluation of code 16 with every X moving at the setup before the precharge ends lies within 0.1 LSB of the one with X settled, for X rising and X falling, against PRE_N's and X's slews |
| min_pulse_width (when !SAMPLE & SAMPLE_N) | PULSE | the shortest PULSE with which a read of 1 crosses half VDD at most 1% later than with a long pulse and ends at or above 0.8 VDD (50 ps edges, 2 fF) |
| min_pulse_width | WWL_i | the shortest WWL pulse with which a write of either bit into row 15 leaves its latch at least 0.8 VDD apart (10 ps edges) |

X crosses RBL on every row, so an X edge after the precharge has ended leaves
its coupled charge on RBL and C_S, and an evaluation then needs X settled
before PRE_N rises, not only before PULSE. The Verilog models follow the same
rule through X_SETUP_PS.

The read and precharge arcs are characterised on the walk that signoff's
arcs check simulates again: the vectors and `step_ns` of `signoff/cim_read.toml`,
inputs driven by straight ramps from ideal sources, resistors below 0.05 ohm
raised to 0.05 ohm, and the check's transient options. The characteriser reads
the vectors from that file, so the two cannot drift apart. Every bisection
ends at 1 ps (read setup to PULSE rising, pulse widths), 5 ps (setup to PRE_N)
or 10 ps (read setup to PULSE falling). Each stated value is the bisection's
end rounded up to that step and raised a step at a time until its own run
holds, because close to a limit the figures move by a few tenths of a
picosecond or of a millivolt from one time step to the next.

`signoff run signoff/cim_read.toml` (run by `make test`) judges the files with
signoff's liberty, logic and arcs checks against the same extraction: OpenSTA
and Yosys read each file without a warning, the core model `cim_column` of
`views/verilog/cim_column.v` agrees with the transistors on the vectors, and
each delay and transition table is simulated again at one grid point and one
point between points. VOUT is declared open (`bias = {VOUT = "open"}`), since
it is the analog output.

### 11.4 Constraint test

signoff does not simulate the constraints of a cell whose function it cannot
read. `make constraints` (run by `make test`, `python -m copcolumnsizer
constraints`, in `copcolumnsizer/constraints.py`) runs every entry of both
setup tables and both pulse widths of each committed Liberty file on
`build/read_timing/cim_column.spice`, at the stated value and 30% short of it
(less lead for a setup of either sign, a narrower pulse), with the definitions
of the table above. Where 30% is less than two steps of the characteriser's
resolution for that figure (a setup of X to PULSE within about 7 ps of zero)
the short case is two steps short. Each must work as stated and fail short;
for the WWL width both bits must be written as stated and at least one lost
short. The stated value is one whose own run held in the characterisation, and
the test runs the same deck. It prints one line a check and exits 1 when any
check fails. The fault long_read_pulse of `signoff/cim_read.toml` states the
least read pulse at tt half as long again, and the test at tt must refuse it.

### 11.5 Datasheet

`doc/datasheet.rst` is the column's datasheet: the block and its operation,
ports, operating conditions, every row of the specification with its
signed-off worst figure, the read timing a corner, and plots of the butterfly
curves, the INL against code, the Monte Carlo spread at code 8 and the read
access time a corner. `make datasheet` writes it and its plots in
`doc/datasheet/` from the report and `spec/values.csv` of one run of `make
test` (`build/signoff/cim/`, `build/signoff/cim_read/`) and the committed
Liberty files, and fails on a missing figure or report section.
