# A specification row, which belongs in the limits file

[[spec]]
name = "gbw"
figure = "ac.gbw_ghz"
min = 2.0
