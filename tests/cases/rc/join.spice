* Two fingers whose drains meet through 100 ohm, one drain 5 ohm from the port
.subckt join A G VSS
R0 A d0 5
R1 d0 d1 100
X0 d0 G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 d1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
C0 d1 VSS 1f
C1 d0 VSS 2f
.ends
