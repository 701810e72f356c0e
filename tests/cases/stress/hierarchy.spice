* two levels of subcircuits below the cell for the stress check

.SUBCKT core IN OUT CLK VSS
* pass device onto an internal node
XM1 IN CLK FN VSS sky130_fd_pr__nfet_01v8_lvt W = 1 L = {0.35 + 0}
+ nf=1
Mn2 FN CLK OUT gnd sky130_fd_pr__nfet_01v8_lvt__model W=1u L=0.35u $ plain MOSFET line
R1 FN OUT 1k
C1 FN 0 1f
.ENDS core

.subckt switch VDD VSS A B CK
Xcore A MID CK VSS core
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* continued across a comment
XMP MID CK
* drain, gate, then source and bulk
+ B VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
.ends switch

.subckt frontend VDD VSS INP OUTP CLK
XSW VDD VSS INP OUTP CLK switch
XM3 OUTP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
.ends frontend
