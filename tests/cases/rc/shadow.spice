* A bare four-way node whose elimination makes the pairs A-D and B-C
* The path A-B-D shadows the new resistor A-D.
.subckt shadow A VSS
R0 A x 1000
R1 B x 1
R2 C x 1000
R3 D x 1
R4 A B 1
R5 B D 1
X0 B C D VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
