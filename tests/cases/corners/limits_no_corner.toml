# A limits file without corners

kind = "analog"
kit = "sky130"

[[spec]]
name = "gbw"
figure = "ac.gbw_ghz"
min = 2.0
