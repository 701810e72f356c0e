* Capacitance between nets from the plain extraction, names as Magic makes them
.subckt wiring A B VSS
C0 A a_1_2# 2f
C1 a_1_2# VSS 1f
.ends
