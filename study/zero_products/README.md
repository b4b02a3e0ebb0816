# Zero products with the input on

## 1 Case

A row whose input bit is 1 and whose weight is 0 turns on its read access device (RA) while its read driver (RD) stays off. RBL then charges the node between RA and RD (mid) for the length of the pulse, and that charge is lost from RBL although the product is 0. An INL measured with every zero product made as X=0 cannot see this loss. The study measures it on a schematic of 16 read stacks at tt and 27 C, with the zero products made both ways against one common VOUT(0) and LSB.

## 2 Setup

The deck `zero_products.cir` is written by `make_deck.py`. Its circuit is listed in the following table.

| Item | Value |
|---|---|
| Models | IHP SG13G2, mos_tt and cap_typ, 27 C |
| Read stacks | 16 rows, RA (gate RWL) on RBL, RD (gate 1.2 V for weight 1, 0 V for weight 0) to VSS |
| RA and RD | sg13_lv_nmos, W = 0.30 um, L = 0.50 um, kit default diffusion areas |
| RA and RD, drawn (`zero_products_drawn.cir`) | as above, with the junctions of the drawn stack from the bitcell floorplan: 0.027 um2 and 0.48 um for each of RA's source and RD's drain on the mid node, 0.102 um2 and 1.28 um at RBL and VSS |
| RBL capacitance | one cap_cmim, 10 um by 10 um (151.6 fF from the kit's area and perimeter figures), plus the device junctions on RBL |
| Precharge | sg13_lv_pmos, 2 um by 0.13 um, PRE_N rises at 0.5 ns |
| RWL | pulse sources, 1.2 V, 10 ps edges, T_pulse = 120 ps at half height, starting at 0.8 ns |
| VOUT | v(rbl) at 1.3 ns |

There is no sampling switch and no RWL driver. C_RBL and C_S are lumped into the one capacitor on RBL. T_pulse was set to 120 ps so that the unit step comes to 25.5 mV at tt. The plan's 104 ps gave 22.0 mV on this capacitance in a first run of the same circuit.

Rows 0 to n-1 hold weight 1 and take X=1. The other rows hold weight 0 and take X=0 in the first construction and X=1 in the second. Code 0 of the first construction is X all 0, code 0 of the second is X all 1 with weights all 0, and code 16 is the same vector in both. D(n) = VOUT(0) - VOUT(n) and LSB = D(16)/16 use the VOUT(0) of X all 0 for both constructions.

The mid nodes are started in two ways. In the settled start the operating point is solved with RWL off, which is the level a mid node reaches after a long idle time. In the low start every mid node is held at 0 V for the operating point (`.ic`) and released at time 0. The settled start runs every code in both constructions (33 transients). The low start runs X all 0, X all 1 with weights 0, and code 16 (3 transients).

## 3 Run

The deck was generated and run from a run folder outside the repository that holds a copy of the kit's `.spiceinit`.

```
python3 make_deck.py
cp zero_products.cir $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit RUN_FOLDER/
cd RUN_FOLDER && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b zero_products.cir
```

`python3 make_deck.py --drawn` writes `zero_products_drawn.cir`, which is run the same way. It reads the junctions from the bitcell floorplan of `design/sizes.toml` and the kit's rule values, so it needs `PDK_ROOT`, and it stops if that file draws RA or RD at another size than the study's.

The 36 transients took about 22 s on one thread in the first run, and 27 to 29 s a deck when both decks ran side by side. The deck sets `num_threads=1` itself, because without it the same run used two cores although OMP_NUM_THREADS was 1.

## 4 Results

The figures printed by the run are listed in the following table.

| Figure | Settled start | Low start |
|---|---|---|
| mid before the pulse | 31 mV | 0.08 mV |
| mid after a pulse with X=1, weight 0 | 0.356 V | 0.353 V |
| VOUT(0), X all 0 | 1.2104 V | |
| VOUT(16) | 0.8025 V | |
| LSB | 25.50 mV | 25.50 mV |
| X all 1, weights 0, below X all 0 | 20.2 mV (0.79 LSB) | 22.0 mV (0.86 LSB) |
| Extra loss per row with X=1 and weight 0 | 0.050 LSB (1.26 mV) | 0.054 LSB (1.38 mV) |
| Worst INL, zero products as X=0 | 0.069 LSB | |
| Worst INL, zero products as X=1 and weight 0 | 0.79 LSB (code 0) | |
| Worst INL difference between the two | 0.79 LSB (code 0) | |
| Worst INL, X all 1 on its own end points | 0.069 LSB | |

The INL difference falls linearly from 0.79 LSB at code 0 to 0.048 LSB at code 15, one row's loss for each zero product made with X=1. VOUT(0) sits 10 mV above VDD because the rising PRE_N couples into RBL through the precharge device. This is common to every vector and cancels in D(n).

The stack drawn with no contact between its gates (the layout of cim_bitcell from the repair of its read stack) leaves 0.054 um2 of diffusion on the mid node, against 0.204 um2 in the kit's default figures for two separate devices. Its run (`zero_products_drawn.cir`, same circuit otherwise) printed the figures in the following table.

| Figure | Drawn, settled start | Drawn, low start |
|---|---|---|
| mid after a pulse with X=1, weight 0 | 0.245 V | 0.240 V |
| LSB | 25.44 mV | 25.44 mV |
| X all 1, weights 0, below X all 0 | 9.55 mV (0.375 LSB) | 10.76 mV (0.423 LSB) |
| Extra loss per row with X=1 and weight 0 | 0.023 LSB (0.60 mV) | 0.026 LSB (0.67 mV) |
| Worst INL, zero products as X=0 | 0.068 LSB | |
| Worst INL, zero products as X=1 and weight 0 | 0.375 LSB (code 0) | |

The drawn mid node takes less than half the charge of the kit default, so X all 1 with weights 0 comes to 0.375 LSB, under the 0.5 LSB INL budget in this schematic at tt and 27 C. The kit-default deck was run again beside it and printed the figures of the first table to the digits given there.

## 5 Conclusion

The case holds. Every row with X=1 and weight 0 draws 0.050 LSB of extra charge from RBL (5% of one product, at least 0.19 fC on the 151.6 fF capacitor alone), and X all 1 with weights all 0 sits 0.79 LSB below X all 0. The loss is about 60% of the second review's estimate (0.08 LSB a row, 1.3 LSB in all), because the mid node reaches only about 0.36 V within the pulse. It hardly depends on where the mid node starts, since the settled level is already 31 mV.

Stepping X with all weights 1 sees no zero product with X=1, and stepping the weights with X all 1 takes its own end points and shows 0.069 LSB. Only a common VOUT(0) and LSB with the zero products made both ways shows the 0.79 LSB, which is above the 0.5 LSB INL budget and most of the 1 LSB row. The column_inl bench must therefore make every code n both with the zero products as X=0 and as X=1 with weight 0, with one common VOUT(0) and LSB, and report the worst INL.

## 6 Limits

This is a schematic study at tt and 27 C only, and no part of it is signed off. The capacitor is lumped and nothing sits between RBL and C_S. The first deck's RA and RD carry the kit's default diffusion areas, and the second deck's carry the drawn junctions but none of the wiring capacitance that the extracted cell adds to the mid node (about 3 aF to RBL and VSS). The extracted column in column_inl will give the figure at every corner.
