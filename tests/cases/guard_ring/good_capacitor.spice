* gr_good with a MiM capacitor, which the rule skips

.subckt gr_good VDD VSS
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XMP PD PG PS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XC1 ND PD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends gr_good
