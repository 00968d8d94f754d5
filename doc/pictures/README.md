# Layout pictures

The pictures in this folder show the layout of TUSPA cells as built for SKY130. Each one is a PNG of a single cell
with every hierarchy level drawn, in the kit's own KLayout layer colours on a white background. Labels are left out.

| picture | cell | cell size (um) | image (px) |
| --- | --- | --- | --- |
| pair_abba.png | ABBA input pair, 5 rows, 20 fingers of 6/0.25 um a device | 10.10 x 40.14 | 800 x 800 |
| mirror_cascode.png | NMOS tail mirror, ratio 1:2 | 25.08 x 6.42 | 800 x 259 |
| res_array.png | resistor array of 6 strips, 2 of them dummies | 11.54 x 10.64 | 800 x 743 |
| guard_ring.png | guard ring around an empty core | 6.07 x 4.07 | 800 x 560 |
| amp_core.png | amplifier core: header, resistor array, pair and tail | 56.90 x 105.755 | 800 x 800 |
| amp_pfb.png | amp_core with R2 ending on the outputs | 56.90 x 105.755 | 800 x 800 |
| amp_open.png | amp_core with R2 left open | 56.90 x 105.755 | 800 x 800 |
| bias_cgm.png | constant-gm bias: PMOS mirror, switches and start-up, MN1 and MN2, R0 | 51.31 x 63.68 | 800 x 800 |
| pfbamp.png | amp_pfb over bias_cgm | 56.90 x 172.435 | 800 x 800 |

The PNG files are generated. They were made by doc/pictures/render.py with `make pictures` at commit 15dcc46, from
the GDS files that `make views` built at that commit. Commit them again whenever a layout changes.

## Remaking the pictures

You can remake every picture with

```
make pictures
```

which builds the views first and then renders each cell named in `PICTURES` from `build/gds/$(KIT)/` into this
folder. To render other cells, name them on the command line, for example `make pictures PICTURES="pair_abba"`.

The script needs the KLayout Python module (`$PYTHON_EXE`) and `$PDK_ROOT`, where it finds the kit's layer file. You
can also run it on any GDS file yourself:

```
$PYTHON_EXE doc/pictures/render.py --cell pair_abba --out doc/pictures/pair_abba.png --width 800 build/gds/sky130/pair_abba.gds
```

The image is as wide as `--width` (800 px unless given). Its height follows the cell's shape, held between an eighth of
the width and the width, and the cell is centred with a border of 5 % of its longer side. The script refuses with a
message and a non-zero exit when the file is missing or unreadable, the cell is missing, or the cell has nothing to
draw. It prints each file that it wrote with its size.
