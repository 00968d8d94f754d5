# rows_table case: one row of each kind of limit
[[spec]]
name = "loop"
figure = "loop.abeta"
max = 0.75

[[spec]]
name = "gain"
figure = "dc.gain_enh_db"
min = 6.0
unit = "dB"

[[spec]]
name = "ratio"
figure = "startup.ion_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "area"
figure = "block.area_um2"
max = 2500
stretch = true
