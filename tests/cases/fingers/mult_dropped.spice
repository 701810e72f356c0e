* kit devices of N fingers with mult= dropped
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=@N@
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=@W@ L=@L@ m=@N@
