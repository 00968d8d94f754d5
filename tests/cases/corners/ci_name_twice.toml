# The name of a CI corner of the limits file, on other conditions

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
