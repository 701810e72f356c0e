* Two resistors in parallel between a port and a device terminal
.subckt parallel A VSS
R0 A t1 100
R1 t1 A 300
X0 t1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
