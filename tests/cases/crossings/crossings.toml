include = "tests/cases/crossings/bench.toml"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
