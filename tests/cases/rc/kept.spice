* The same chain whose middle nodes hold a capacitor and a device terminal
.subckt kept A VSS
R0 A n1 100
R1 n1 n2 200
R2 n2 t1 300
C0 n1 VSS 1f
X0 t1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
