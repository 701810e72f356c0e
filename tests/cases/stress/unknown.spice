* a cell that places a subcircuit the file does not hold
.subckt top A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
Xmissing A B dsm_nothere
.ends top
