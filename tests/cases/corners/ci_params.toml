# A corner with parameters, which tuspa grid cannot match

[[corner]]
name = "odd"
process = "tt"
vdd = 1.8
temp = 27
params = { vcm = 1.3 }
