# A corner without its supply

[[corner]]
name = "hot"
process = "tt"
temp = 80
