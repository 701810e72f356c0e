* gr_good_ring_in_ring guard ring test cell

.subckt gr_good_ring_in_ring VDD VSS OUT
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends gr_good_ring_in_ring
