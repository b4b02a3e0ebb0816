# Every W and L different, so a swapped pair or a lost prefix shows.
[PU]
w = 0.16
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
