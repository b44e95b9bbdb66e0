# corners of a crossings file, for the corner table of the record
include = "signoff/biolinlog.toml"

[[corner]]
name    = "ss_hot_3v0"
process = "ss"
vdd     = 3.0
temp    = 85
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold_3v6"
process = "ff"
vdd     = 3.6
temp    = -20
res     = "bcs"
cap     = "bcs"
