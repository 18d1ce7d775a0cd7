* thermo_core as extracted, devices renumbered, cut to the pair and its neighbours
.subckt thermo_core vdd vss en_a iptat ibias_ref ibias_osc
X1 tl_n4 rb_bot vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X49 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X100 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X114 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X171 d2_p vcn d2_c vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X193 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
X233 d2_c rb_top vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=4
Cw31 d1_c d2_c 1.47264e-14
.ends
