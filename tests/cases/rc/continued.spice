* A device line continued with '+' and an inline comment after a capacitor
.subckt continued A B VSS
X0 A B VSS
+ VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
C0 A VSS 0.5f $ **FLOATING
C1 B VSS 0
.ends
