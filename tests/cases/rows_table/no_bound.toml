# rows_table case: a row with neither bound
[[spec]]
name = "loop"
figure = "loop.abeta"
