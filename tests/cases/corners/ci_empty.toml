# No added CI corners
