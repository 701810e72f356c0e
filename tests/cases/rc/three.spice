* Three fingers on the same nodes, one swapped, with unequal areas
.subckt three D G S VSS
X7 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.1 as=0.2 ps=1.2 w=2 l=0.5
X12 S G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=1.3 as=0.4 ps=1.4 w=2 l=0.5
X9 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=1.5 as=0.6 ps=1.6 w=2 l=0.5
.ends
