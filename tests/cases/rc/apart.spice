* Fingers that differ from the first in length, model, gate node or width, and a MIM capacitor
.subckt apart D G G2 S VSS VDD
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.75
X2 D G S VSS sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 D G2 S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X5 D S sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 D S sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
