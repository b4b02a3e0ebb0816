# PU at 0.155 um, under 0.3 um and off the 10 nm grid, gets no contacts from the PCell: refused.
[PU]
w = 0.155
l = 0.14

[PD]
w = 0.41
l = 0.13

[PG]
w = 0.32
l = 0.15

[RD]
w = 0.33
l = 0.52

[RA]
w = 0.35
l = 0.61
