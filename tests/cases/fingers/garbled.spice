* kit devices with a garbled parameter
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult=@N@
