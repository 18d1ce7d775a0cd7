* a card on two lines
.subckt one d g s
X0 d g s s sky130_fd_pr__nfet_01v8
+ w=2 l=4
.ends one
