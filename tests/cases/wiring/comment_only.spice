* only a comment, written by hand for the wiring tests

