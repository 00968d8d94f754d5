# Ring around a core 5 nm under the smallest
kind = "guard_ring"
name = "ring_under"
width = 0.625
height = 0.63
