* Resistance extraction of nets A and a_1_2 with tile capacitance to VSS
.subckt tiles A B VSS
R0 A A.n1 10
R1 A.n1 A.t0 10
R2 a_1_2.t0 a_1_2.n1 10
R3 a_1_2.n1 a_1_2.t1 10
C0 A.n1 VSS 3f
C1 A VSS 1f
C2 a_1_2.n1 VSS 2f
X0 A.t0 a_1_2.t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 B a_1_2.t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
