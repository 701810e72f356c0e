* dsm_frontend with its input switch split into RC subnodes, for tests/frontend.test

.subckt dsm_frontend VDD VSS INP INN AP AN
X4 AP__t21 G__t1 INP__t1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X5 INP__n5 G__t2 AP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X6 APX G__t2 INP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X7 AN INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
R1 INP INP__t1 3.4
R2 INP INP__n5 3.4
.ends dsm_frontend
