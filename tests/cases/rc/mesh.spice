* A 3 x 3 mesh of unequal resistors: a port and three device terminals at the corners
.subckt mesh A VSS
R0 A m01 11
R1 m01 t1 13
R2 A m10 17
R3 m01 m11 19
R4 t1 m12 23
R5 m10 m11 29
R6 m11 m12 31
R7 m10 t2 37
R8 m11 m21 41
R9 m12 t3 43
R10 t2 m21 47
R11 m21 t3 53
X0 t1 t2 t3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
