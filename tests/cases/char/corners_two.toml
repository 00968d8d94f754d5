# The second corner of the core_csv cases
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 80
res = "high"
cap = "high"
