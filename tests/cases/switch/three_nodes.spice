* dsm_frontend with an input switch short of a node, for tests/frontend.test

.subckt dsm_frontend VDD VSS INP INN AP AN
XSIP AP GP INP sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=6 mult=6
.ends dsm_frontend
