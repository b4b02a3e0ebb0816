# PD 5 nm below the kit minimum width of 0.15 um: refused.
[PU]
w = 0.16
l = 0.14

[PD]
w = 0.145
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
