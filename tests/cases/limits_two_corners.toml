# Bitcell rows of the specification at tt and ff, 27 C only, for short sizer runs
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.2
temp    = 27
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "hold_snm"
figure = "bitcell_snm.hold_snm_mv"
min    = 200
unit   = "mV"

[[spec]]
name   = "write_trip"
figure = "bitcell_write.write_trip_mv"
min    = 240
unit   = "mV"

[[spec]]
name   = "bitcell_area"
figure = "cim_bitcell.area_um2"
max    = 12
unit   = "um2"

[[spec]]
name   = "hold_snm_agreement"
figure = "bitcell_snm.disagreement_pct"
max    = 10
unit   = "%"

[[spec]]
name    = "leakage_per_cell"
figure  = "bitcell_leakage.leakage_pa"
max     = 100
unit    = "pA"
stretch = true

[[spec]]
name    = "retention_voltage"
figure  = "bitcell_retention.drv_mv"
max     = 600
unit    = "mV"
stretch = true
