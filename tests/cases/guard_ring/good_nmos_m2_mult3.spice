* gr_good with the NMOS written with m=2 and mult=3

.subckt gr_good VDD VSS
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 m=2 mult=3
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends gr_good
