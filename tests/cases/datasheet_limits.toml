# Two rows of the specification at tt and ss, 27 and 85 C, for the datasheet's tests
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.2
temp    = 27
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "hold_snm"
about  = "Hold SNM"
figure = "bitcell_snm.hold_snm_mv"
min    = 200
unit   = "mV"
at     = {temp = [27, 85]}

[[spec]]
name    = "leakage_per_cell"
about   = "Leakage per cell"
figure  = "bitcell_leakage.leakage_pa"
max     = 100
unit    = "pA"
stretch = true
at      = {temp = [27, 85]}
