* Two short resistors: one just under the 1-ohm bound, one just over
.subckt short A VSS
R0 A n1 0.99
R1 n1 t1 100
R2 t1 n2 1.01
R3 n2 t2 100
C0 n2 VSS 1f
X0 t1 t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
