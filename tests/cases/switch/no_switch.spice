* dsm_frontend without its input switches, for tests/frontend.test

.subckt dsm_frontend VDD VSS INP INN AP AN
XSIP AP__t1 GP SP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=6 mult=6
XSIN AN GN INN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=6 mult=6
XBP2 BP GP INP__t2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1
.ends dsm_frontend
