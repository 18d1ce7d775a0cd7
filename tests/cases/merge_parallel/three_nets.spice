* a transistor card with a net missing
.subckt one d g s
X0 d g s sky130_fd_pr__nfet_01v8 w=2 l=4
.ends one
