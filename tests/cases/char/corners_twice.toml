# A corner that the case configuration already names
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
