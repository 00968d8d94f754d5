# A limits file whose kit is not quoted

kind = "analog"
kit = sky130
