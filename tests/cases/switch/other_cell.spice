* a cell other than dsm_frontend, for tests/frontend.test

.subckt dsm_ota1 VDD VSS INP INN AP
XSIP AP GP INP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=6 mult=6
.ends dsm_ota1
