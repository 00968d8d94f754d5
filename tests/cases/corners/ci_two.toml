# Two grid corners among the CI corners, one under its own grid name and one under another name

[[corner]]
name = "tt_1v98_80c"
process = "tt"
vdd = 1.98
temp = 80

[[corner]]
name = "slow_low_passives"
process = "ss"
vdd = 1.62
temp = 80
res = "low"
cap = "low"
