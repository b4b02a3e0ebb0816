# Zero products on the column schematic

## 1 Set-up

The column_inl deck was run on the schematic of cim_column at tt, ss and ff and
27 C, with the committed sizes (RA 0.30/0.22 um on RBL, RD 0.30/0.69 um, the
drawn junctions of the uncontacted middle node, C_S of 1.78 um by 47.6 um of
MIM, a 25 um transmission gate and a 120 ps pulse from NAND2 and inverter RWL
drivers). Every code was made with its zero products as X = 0 and as X = 1 on
weight 0, against one VOUT(0) taken with X all 0 and one LSB = D(16)/16. The
run was made by

    build/venv/bin/python study/column_zero_products/run.py

## 2 Results

The INL of every code in LSB is listed in the following table.

| Code | tt X=0 | tt X=1 | ss X=0 | ss X=1 | ff X=0 | ff X=1 |
|---|---|---|---|---|---|---|
| 0 | +0.000 | +0.425 | +0.000 | +0.427 | +0.000 | +0.437 |
| 1 | +0.038 | +0.435 | +0.028 | +0.426 | +0.051 | +0.459 |
| 2 | +0.073 | +0.442 | +0.053 | +0.424 | +0.098 | +0.478 |
| 3 | +0.103 | +0.445 | +0.075 | +0.417 | +0.141 | +0.493 |
| 4 | +0.129 | +0.444 | +0.092 | +0.408 | +0.179 | +0.503 |
| 5 | +0.151 | +0.437 | +0.106 | +0.394 | +0.211 | +0.507 |
| 6 | +0.166 | +0.427 | +0.117 | +0.378 | +0.237 | +0.504 |
| 7 | +0.178 | +0.411 | +0.125 | +0.359 | +0.255 | +0.495 |
| 8 | +0.184 | +0.391 | +0.129 | +0.336 | +0.267 | +0.479 |
| 9 | +0.186 | +0.366 | +0.129 | +0.310 | +0.272 | +0.456 |
| 10 | +0.182 | +0.336 | +0.126 | +0.281 | +0.269 | +0.426 |
| 11 | +0.173 | +0.301 | +0.119 | +0.247 | +0.257 | +0.387 |
| 12 | +0.157 | +0.258 | +0.107 | +0.209 | +0.235 | +0.336 |
| 13 | +0.133 | +0.209 | +0.090 | +0.166 | +0.200 | +0.273 |
| 14 | +0.100 | +0.150 | +0.067 | +0.118 | +0.151 | +0.195 |
| 15 | +0.056 | +0.081 | +0.037 | +0.062 | +0.085 | +0.104 |
| 16 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |

The summary of each corner is listed in the following table.

| Corner | LSB | Worst INL, X = 0 | Worst INL, X = 1 | X all 1 on weights 0 | Loss a row |
|---|---|---|---|---|---|
| tt | 24.64 mV | 0.186 LSB | 0.445 LSB | 0.425 LSB | 0.0266 LSB |
| ss | 18.94 mV | 0.129 LSB | 0.427 LSB | 0.427 LSB | 0.0267 LSB |
| ff | 30.65 mV | 0.272 LSB | 0.507 LSB | 0.437 LSB | 0.0273 LSB |

## 3 Discussion

The zero products made as X = 1 on weight 0 hold the column's worst INL at every
corner, because each such row charges the node between RA and RD from RBL. The
offset is nearly the same in LSB at all three corners (0.425 to 0.437 LSB for X
all 1), so it scales with the unit step. With the zero products as X = 0 the
curve bows by up to 0.27 LSB at ff, where RBL falls furthest and the stacks
leave saturation soonest.

The loss a row at tt, 0.0266 LSB, is above the 0.022 LSB of the uncontacted
stack in architecture section 1.4. That figure came from 16 bare stacks of
0.30/0.50 um on one lumped 151.6 fF node with ideal RWL pulses. A loss in LSB is
the charge lost by a row over the charge of one product (I_cell T_pulse), so
C_S does not enter it, and both runs use a 120 ps pulse with a stack current
near 36 uA at tt. The difference therefore lies in the lost charge itself. The
stack here is split as RA 0.22 um and RD 0.69 um, and the RWL pulses come from
NAND2 and inverter drivers with finite edges, whose falling edge couples
through RA's gate overlap. Neither cause was separated by a run of its own.
