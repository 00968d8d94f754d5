# A limits file that includes another

include = "signoff/pfbamp_sky130.limits.toml"
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
