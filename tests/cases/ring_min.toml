# Ring around the smallest core
kind = "guard_ring"
name = "ring_min"
width = 0.63
height = 0.63
