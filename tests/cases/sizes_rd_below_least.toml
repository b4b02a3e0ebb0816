# Read driver 5 nm below the kit's least Activ width of 0.15 um, under a 0.30 um access device.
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
w = 0.145
l = 0.69

[RA]
w = 0.30
l = 0.22
