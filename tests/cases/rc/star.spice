* A star of three from a bare centre, and a bare node that ends nowhere
.subckt star A VSS
R0 A s 10
R1 t1 s 20
R2 t2 s 40
R3 t2 d 5
X0 t1 t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
