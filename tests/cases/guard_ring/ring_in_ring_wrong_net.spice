* gr_ring_in_ring_wrong_net guard ring test cell

.subckt gr_ring_in_ring_wrong_net VDD VSS OUT
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends gr_ring_in_ring_wrong_net
