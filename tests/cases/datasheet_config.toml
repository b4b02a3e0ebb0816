# The configuration's own row beside datasheet_limits.toml
include = "tests/cases/datasheet_limits.toml"
name    = "cim"

[[spec]]
name    = "verilog_mismatches"
about   = "Evaluations and reads where the Verilog differs from the column"
figure  = "column_verilog.mismatches"
max     = 0
unit    = "vectors"
corners = ["tt"]
reason  = "the Verilog models are compared with the transistors at the typical corner"
at      = {temp = 27}
