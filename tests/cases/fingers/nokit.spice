* a transistor that is not of the kit
XM1 D G S B nokit_nfet W=@W@ L=@L@ m=@N@ mult=@N@
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt W=@W@ L=@L@ m=@N@ mult=@N@
