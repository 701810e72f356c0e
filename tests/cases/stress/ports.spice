* an instance with one node too few for its subcircuit
.subckt inner A B C
XM1 A B C 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
.ends inner
.subckt outer A B
X1 A B inner
.ends outer
