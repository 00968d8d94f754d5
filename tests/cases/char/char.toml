# Configuration of the core_csv cases: tt here, slow from the included file
include = ["tests/cases/char/corners_$grid.toml"]

[vars]
grid = "two"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "char_a_dc"
figure = "char.a_dc"
min = 1

[[spec]]
name = "char_a_dc_mc"
figure = "char.a_dc"
min = 1
samples = 2

[[spec]]
name = "other_mc"
figure = "other.figure"
max = 1
samples = 5
