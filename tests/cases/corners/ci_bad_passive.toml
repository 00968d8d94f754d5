# A passive corner of another kit's naming

[[corner]]
name = "odd"
process = "ss"
vdd = 1.8
temp = 27
res = "wcs"
cap = "wcs"
