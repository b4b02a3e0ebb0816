# Read stack at L = 1.0 um, taller than the committed cell.
[PU]
w = 0.15
l = 0.13

[PD]
w = 0.30
l = 0.13

[PG]
w = 0.30
l = 0.13

[RD]
w = 0.30
l = 1.00

[RA]
w = 0.30
l = 1.00
