* gr_good with its PMOS one subcircuit down and a capacitor array two down

.subckt gr_good VDD VSS
XMN ND NG NS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XLOAD PD PG PS VDD load
XCAPS ND PD capacitors
.ends gr_good

.subckt load drain gate source well
XM drain gate source well sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends load

.subckt capacitors top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends capacitors
