* Labelled net N with three nodes and an unlabelled net a_1_2
.subckt plain A VSS
R1 N.t0 N.t1 10
R2 N.t1 N.n2 10
R3 a_1_2.t0 a_1_2.t1 10
C0 N.t0 VSS 2f
C1 N.t1 VSS 3f
C2 N.n2 a_1_2.t0 0.5f
C3 N.t0 a_1_2.t1 0.5f
X0 N.n2 a_1_2.t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 a_1_2.t1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
