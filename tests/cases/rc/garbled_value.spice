* A resistor whose value is not a number
.subckt garbled A B
R0 A B 1x0
.ends
