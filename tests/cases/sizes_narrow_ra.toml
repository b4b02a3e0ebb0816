# Read stack 10 nm under the 0.30 um that holds RA's contact, RD as wide.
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
w = 0.29
l = 0.69

[RA]
w = 0.29
l = 0.22
