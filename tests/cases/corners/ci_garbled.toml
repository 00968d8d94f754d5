# A corner whose table is not closed

[[corner]
name = "tt_1v62_0c"
process = "tt"
