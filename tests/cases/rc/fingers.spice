* Two fingers of one transistor on the same four nodes
.subckt fingers D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
.ends
