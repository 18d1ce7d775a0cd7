* thermo_core cut off before its .ends
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
X49 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X100 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
