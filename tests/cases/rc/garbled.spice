* A resistor with no value
.subckt garbled A B
R0 A B
.ends
