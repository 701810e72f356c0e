* gr_good cut short inside its subcircuit

.subckt gr_good VDD VSS
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=
