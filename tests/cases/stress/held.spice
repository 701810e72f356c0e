* one lvt device behind a resistor, for the run against ngspice
.subckt held D G S B
R1 D N 10
XM1 N G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
.ends held
