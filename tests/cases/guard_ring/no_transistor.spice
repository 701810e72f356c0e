* gr_no_transistor guard ring test cell

.subckt gr_no_transistor VSS
.ends gr_no_transistor
