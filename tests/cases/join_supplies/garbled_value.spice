* join_supplies case: a resistor value that is no number
.subckt cell A VSS
R1 VSS__a VSS 1k5x
.ends cell
