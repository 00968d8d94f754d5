# A process corner that the kit does not have

[[corner]]
name = "odd"
process = "xx"
vdd = 1.8
temp = 27
