# Read driver at half the access device's width, as the half-width fault gives one row.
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
w = 0.15
l = 0.69

[RA]
w = 0.30
l = 0.22
