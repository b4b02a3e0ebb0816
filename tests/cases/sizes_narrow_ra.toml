# Read stack with RA under the contact width.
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
w = 0.20
l = 0.69

[RA]
w = 0.20
l = 0.22
