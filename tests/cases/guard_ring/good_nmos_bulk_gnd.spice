* gr_good with the NMOS bulk on GND

.subckt gr_good VDD VSS GND
XMN ND NG NS GND sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends gr_good
