# Read driver 5 nm wider than the access device.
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
w = 0.305
l = 0.69

[RA]
w = 0.30
l = 0.22
