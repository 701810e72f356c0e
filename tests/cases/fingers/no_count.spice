* kit devices that do not use the count
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=4 mult=4
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=@W@ L=@L@ m=4 mult=4
