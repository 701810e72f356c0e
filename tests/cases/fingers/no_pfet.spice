* kit devices of N fingers without the pfet
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult=@N@
