# rows_table case: the chooser's T at two corners
[[row]]
name = "tt"
t = 0.6714

[[row]]
name = "slow"
t = 0.6695
