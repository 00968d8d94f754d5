# Garbled description
kind = "pair_abba"
name = "garbled"
w = "wide"
