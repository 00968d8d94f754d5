# The conditions of the CI corner tt under another name

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
