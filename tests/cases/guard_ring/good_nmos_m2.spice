* gr_good with the NMOS drawn 1 um wide and written as two fingers of 0.5 um, m=2 mult=2

.subckt gr_good VDD VSS
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 m=2 mult=2
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends gr_good
