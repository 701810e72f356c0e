* A resistor network that joins two ports: a short in the layout
.subckt joined A B C
R0 A n1 10
R1 n1 B 10
R2 C n2 5
.ends
