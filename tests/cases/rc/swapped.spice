* Two fingers of one transistor, the second with drain and source swapped
.subckt swapped D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 S G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.5
.ends
