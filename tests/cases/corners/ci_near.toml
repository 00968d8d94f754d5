# CI corners next to grid corners, each off by one condition, so none of them matches

[[corner]]
name = "tt_near_supply"
process = "tt"
vdd = 1.621
temp = 27

[[corner]]
name = "ss_near_temperature"
process = "ss"
vdd = 1.98
temp = 81
res = "high"
cap = "high"

[[corner]]
name = "ff_typical_cap"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
