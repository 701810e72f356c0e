* two lvt devices on separate drains for the stress check
.subckt two D1 D2 G S
XM1 D1 G S S sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XM2 D2 G S S sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
.ends two
