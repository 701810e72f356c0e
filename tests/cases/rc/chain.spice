* Three resistors in a chain from a port to a device terminal, through two bare nodes
.subckt chain A VSS
R0 A n1 100
R1 n1 n2 200
R2 n2 t1 300
X0 t1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
